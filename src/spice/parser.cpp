#include "spice/parser.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <map>
#include <optional>
#include <set>

#include "spice/cache.hpp"

namespace udl {

namespace {

struct Line {
    std::string_view text;
    int number = 0;
};

// ngspice redraws progress with \r, so both \n and \r end a line
std::vector<Line> split_lines(std::string_view text)
{
    std::vector<Line> lines;
    int number = 1;
    std::size_t start = 0;
    for (std::size_t i = 0; i <= text.size(); ++i) {
        if (i == text.size() || text[i] == '\n' || text[i] == '\r') {
            if (i > start)
                lines.push_back({text.substr(start, i - start), number});
            if (i < text.size() && text[i] == '\n')
                ++number;
            start = i + 1;
        }
    }
    return lines;
}

std::string_view trim(std::string_view text)
{
    while (!text.empty() && (text.front() == ' ' || text.front() == '\t'))
        text.remove_prefix(1);
    while (!text.empty() && (text.back() == ' ' || text.back() == '\t'))
        text.remove_suffix(1);
    return text;
}

bool starts_with_nocase(std::string_view text, std::string_view prefix)
{
    if (text.size() < prefix.size())
        return false;
    for (std::size_t i = 0; i < prefix.size(); ++i)
        if (std::tolower(static_cast<unsigned char>(text[i])) != std::tolower(static_cast<unsigned char>(prefix[i])))
            return false;
    return true;
}

bool is_error_line(std::string_view line)
{
    line = trim(line);
    return starts_with_nocase(line, "error") || starts_with_nocase(line, "doanalyses") ||
           starts_with_nocase(line, "warning: singular");
}

// ngspice's last fallback for an op, a transient that stops after a fixed time rather than at a dc solution
bool is_transient_op(std::string_view line)
{
    return starts_with_nocase(trim(line), "note: transient op started");
}

const std::string transient_op_message = "the op did not converge, and ngspice fell back to its transient op";

std::vector<std::string_view> words(std::string_view text)
{
    std::vector<std::string_view> result;
    std::size_t i = 0;
    while (i < text.size()) {
        while (i < text.size() && (text[i] == ' ' || text[i] == '\t'))
            ++i;
        std::size_t start = i;
        while (i < text.size() && text[i] != ' ' && text[i] != '\t')
            ++i;
        if (i > start)
            result.push_back(text.substr(start, i - start));
    }
    return result;
}

std::optional<double> finite_number(std::string_view text)
{
    double value = 0;
    auto [end, status] = std::from_chars(text.data(), text.data() + text.size(), value);
    if (text.empty() || status != std::errc() || end != text.data() + text.size() || !std::isfinite(value))
        return std::nullopt;
    return value;
}

bool tags_match(const std::map<std::string, std::string>& wanted, const std::map<std::string, std::string>& tags)
{
    for (const auto& [key, value] : wanted) {
        auto found = tags.find(key);
        if (found == tags.end() || found->second != value)
            return false;
    }
    return true;
}

std::string row_label(const ExpectedRow& row)
{
    if (!row.label.empty())
        return row.label;
    std::string text;
    for (const auto& [key, value] : row.tags)
        if (key != "cell" && key != "corner")
            text += (text.empty() ? "" : " ") + key + "=" + value;
    return text;
}

struct Problem {
    std::string where;
    std::string message;
};

struct ParsedRow {
    Row row;
    std::vector<std::string> faults;
    std::set<std::string> bad_values;
    std::string text;
};

ParsedRow parse_row(const Line& line, std::string_view body)
{
    ParsedRow parsed;
    parsed.row.line = line.number;
    parsed.text = std::string(trim(line.text));
    for (auto word : words(body)) {
        auto equals = word.find('=');
        if (equals == std::string_view::npos || equals == 0) {
            parsed.faults.push_back("unparsed field \"" + std::string(word) + "\" at line " +
                                    std::to_string(line.number));
            continue;
        }
        std::string key(word.substr(0, equals));
        std::string_view value = word.substr(equals + 1);
        if (parsed.row.tags.count(key) || parsed.row.values.count(key)) {
            parsed.faults.push_back(key + " given twice at line " + std::to_string(line.number));
            continue;
        }
        if (is_tag(key)) {
            parsed.row.tags[key] = std::string(value);
            continue;
        }
        if (auto number = finite_number(value)) {
            parsed.row.values[key] = *number;
            continue;
        }
        parsed.bad_values.insert(key);
        parsed.faults.push_back(key + " is not a finite number (\"" + std::string(value) + "\") at line " +
                                    std::to_string(line.number));
    }
    return parsed;
}

std::map<std::string, std::string> begin_tags(std::string_view body)
{
    std::map<std::string, std::string> tags;
    for (auto word : words(body)) {
        auto equals = word.find('=');
        if (equals != std::string_view::npos && equals > 0)
            tags[std::string(word.substr(0, equals))] = std::string(word.substr(equals + 1));
    }
    return tags;
}

std::string begin_label(const Job& job, std::string_view body)
{
    auto tags = begin_tags(body);
    for (const auto& expected : job.expected)
        if (tags_match(expected.tags, tags))
            return row_label(expected);
    std::string text;
    for (const auto& [key, value] : tags)
        if (key != "cell" && key != "corner")
            text += (text.empty() ? "" : " ") + key + "=" + value;
    return text.empty() ? std::string(trim(body)) : text;
}

}

bool is_tag(std::string_view key)
{
    for (const char* tag : {"cell", "corner", "temp", "state", "pin", "side", "edge", "point", "device"})
        if (key == tag)
            return true;
    return false;
}

JobResult parse_output(const Job& job, std::string_view out, std::string_view err, int exit_status)
{
    JobResult result;
    result.output = pack_output(out, err);
    result.exit_status = exit_status;

    const std::string before_blocks = "before any block";
    std::vector<Problem> error_lines;
    std::vector<ParsedRow> rows;
    std::vector<std::string> blocks;

    // scan stdout
    for (const auto& line : split_lines(out)) {
        std::string_view text = trim(line.text);
        if (text.substr(0, 7) == "@begin " || text == "@begin") {
            blocks.push_back(begin_label(job, text.substr(6)));
            continue;
        }
        if (text.substr(0, 5) == "@row " || text == "@row") {
            rows.push_back(parse_row(line, text.substr(4)));
            continue;
        }
        if (is_error_line(text))
            error_lines.push_back({blocks.empty() ? before_blocks : blocks.back(), std::string(text)});
        if (is_transient_op(text))
            error_lines.push_back({blocks.empty() ? before_blocks : blocks.back(), transient_op_message});
    }

    // rows against the expected list
    std::vector<Problem> row_problems;
    std::vector<bool> bad(job.expected.size(), false);
    std::vector<int> matches(job.expected.size(), 0);
    for (const auto& parsed : rows) {
        std::optional<std::size_t> found;
        for (std::size_t i = 0; i < job.expected.size() && !found; ++i)
            if (tags_match(job.expected[i].tags, parsed.row.tags))
                found = i;
        if (!found) {
            row_problems.push_back({"line " + std::to_string(parsed.row.line),
                                    "row matches no expected row: " + parsed.text});
            continue;
        }
        const ExpectedRow& expected = job.expected[*found];
        ++matches[*found];
        const std::size_t known = row_problems.size();
        for (const auto& fault : parsed.faults)
            row_problems.push_back({row_label(expected), fault});
        for (const auto& name : expected.values)
            if (!parsed.row.values.count(name) && !parsed.bad_values.count(name))
                row_problems.push_back({row_label(expected), name + " missing at line " +
                                                                 std::to_string(parsed.row.line)});
        auto steps = parsed.row.values.find("steps");
        if (job.max_steps > 0 && steps != parsed.row.values.end() && steps->second > job.max_steps)
            row_problems.push_back({row_label(expected), "transient took " +
                                                             std::to_string(std::lround(steps->second)) +
                                                             " steps, over the limit of " +
                                                             std::to_string(job.max_steps)});
        if (row_problems.size() > known)
            bad[*found] = true;
    }
    for (std::size_t i = 0; i < job.expected.size(); ++i) {
        if (matches[i] != 1)
            bad[i] = true;
        if (matches[i] == 0)
            row_problems.push_back({row_label(job.expected[i]), "row missing"});
        else if (matches[i] > 1)
            row_problems.push_back({row_label(job.expected[i]),
                                    "row present " + std::to_string(matches[i]) + " times"});
    }

    // stderr errors go to the block of the first bad row, because stderr carries no block markers
    std::string first_bad_state;
    auto first_bad = std::find(bad.begin(), bad.end(), true);
    if (first_bad != bad.end())
        first_bad_state = row_label(job.expected[first_bad - bad.begin()]);
    std::string stderr_block = before_blocks;
    if (!blocks.empty())
        stderr_block = !first_bad_state.empty() ? first_bad_state
                       : blocks.size() == 1     ? blocks.front()
                                                : "unknown block";
    std::string last_err;
    for (const auto& line : split_lines(err)) {
        if (is_error_line(line.text))
            error_lines.push_back({stderr_block, std::string(trim(line.text))});
        if (is_transient_op(line.text))
            error_lines.push_back({stderr_block, transient_op_message});
        if (!trim(line.text).empty())
            last_err = std::string(trim(line.text));
    }

    std::vector<Problem> problems = error_lines;
    if (exit_status != 0)
        problems.push_back({stderr_block, "ngspice exit status " + std::to_string(exit_status) +
                                              (last_err.empty() ? "" : " after \"" + last_err + "\"")});
    problems.insert(problems.end(), row_problems.begin(), row_problems.end());

    if (problems.empty()) {
        result.ok = true;
        for (auto& parsed : rows)
            result.rows.push_back(std::move(parsed.row));
        return result;
    }

    const Problem& first = problems.front();
    result.error = job.kind + " " + job.cell + " " + job.corner;
    if (!first.where.empty())
        result.error += " " + first.where;
    result.error += ": " + first.message;
    if (problems.size() > 1)
        result.error += " (" + std::to_string(problems.size() - 1) + " more problem" +
                        (problems.size() > 2 ? "s" : "") + ")";
    return result;
}

std::vector<RowOutcome> parse_rows(const Job& job, std::string_view out, std::string_view err, int exit_status)
{
    const std::size_t count = job.expected.size();
    std::vector<RowOutcome> outcomes(count);
    std::vector<std::vector<std::string>> errors(count), faults(count);
    std::vector<std::string> shared;
    std::vector<int> matches(count, 0);

    auto expected_of = [&](const std::map<std::string, std::string>& tags) -> std::optional<std::size_t> {
        for (std::size_t i = 0; i < count; ++i)
            if (tags_match(job.expected[i].tags, tags))
                return i;
        return std::nullopt;
    };

    // stdout, block by block
    std::optional<std::size_t> block;
    std::string outside = "before any block";
    for (const auto& line : split_lines(out)) {
        std::string_view text = trim(line.text);
        if (text.substr(0, 7) == "@begin " || text == "@begin") {
            block = expected_of(begin_tags(text.substr(6)));
            outside = "in block \"" + std::string(text) + "\"";
            continue;
        }
        if (text.substr(0, 5) == "@row " || text == "@row") {
            ParsedRow parsed = parse_row(line, text.substr(4));
            auto found = expected_of(parsed.row.tags);
            if (!found) {
                shared.push_back("line " + std::to_string(line.number) + ": row matches no expected row: " +
                                 parsed.text);
                continue;
            }
            const ExpectedRow& expected = job.expected[*found];
            auto& own = faults[*found];
            own.insert(own.end(), parsed.faults.begin(), parsed.faults.end());
            for (const auto& name : expected.values)
                if (!parsed.row.values.count(name) && !parsed.bad_values.count(name))
                    own.push_back(name + " missing at line " + std::to_string(line.number));
            auto steps = parsed.row.values.find("steps");
            if (job.max_steps > 0 && steps != parsed.row.values.end() && steps->second > job.max_steps)
                own.push_back("transient took " + std::to_string(std::lround(steps->second)) +
                              " steps, over the limit of " + std::to_string(job.max_steps));
            if (++matches[*found] == 1)
                outcomes[*found].row = std::move(parsed.row);
            continue;
        }
        std::string problem = is_error_line(text)      ? std::string(text)
                              : is_transient_op(text) ? transient_op_message
                                                      : std::string();
        if (problem.empty())
            continue;
        if (block)
            errors[*block].push_back(problem);
        else
            shared.push_back(outside + ": " + problem);
    }
    for (std::size_t i = 0; i < count; ++i) {
        if (matches[i] == 0)
            faults[i].push_back("row missing");
        else if (matches[i] > 1)
            faults[i].push_back("row present " + std::to_string(matches[i]) + " times");
    }

    // stderr and the exit status
    std::string last_err;
    for (const auto& line : split_lines(err)) {
        std::string_view text = trim(line.text);
        if (is_error_line(text))
            shared.push_back("stderr: " + std::string(text));
        if (is_transient_op(text))
            shared.push_back("stderr: " + transient_op_message);
        if (!text.empty())
            last_err = std::string(text);
    }
    if (exit_status != 0)
        shared.push_back("ngspice exit status " + std::to_string(exit_status) +
                         (last_err.empty() ? "" : " after \"" + last_err + "\""));

    bool any_own = false;
    for (std::size_t i = 0; i < count; ++i)
        any_own = any_own || !errors[i].empty() || !faults[i].empty();

    for (std::size_t i = 0; i < count; ++i) {
        bool own = !errors[i].empty() || !faults[i].empty();
        std::vector<std::string> problems = errors[i];
        if (own || !any_own)
            problems.insert(problems.end(), shared.begin(), shared.end());
        problems.insert(problems.end(), faults[i].begin(), faults[i].end());
        RowOutcome& outcome = outcomes[i];
        if (problems.empty()) {
            outcome.ok = true;
            continue;
        }
        outcome.row = Row();
        outcome.error = job.kind + " " + job.cell + " " + job.corner + " " + row_label(job.expected[i]) + ": " +
                        problems.front();
        if (problems.size() > 1)
            outcome.error += " (" + std::to_string(problems.size() - 1) + " more problem" +
                             (problems.size() > 2 ? "s" : "") + ")";
    }
    return outcomes;
}

}
