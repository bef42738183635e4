#include "check/sta.hpp"
#include "check/stage.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <regex>
#include <set>
#include <sstream>

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <fmt/format.h>

#include "common/command.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "logic/logic.hpp"

extern char** environ;

namespace udl {

namespace fs = std::filesystem;

namespace {

const std::string own_order = "own";
const std::string kit_order = "kit-first";

std::vector<std::string> lines_of(std::string_view text)
{
    std::vector<std::string> lines;
    std::istringstream in{std::string(text)};
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;)
        words.push_back(word);
    return words;
}

bool starts_with(std::string_view text, std::string_view prefix)
{
    return text.substr(0, prefix.size()) == prefix;
}

std::string escaped(const std::string& name)
{
    std::string text;
    for (char c : name) {
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            text += '\\';
        text += c;
    }
    return text;
}

// whole text as a finite number
bool number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && end == text.c_str() + text.size() && std::isfinite(value);
}

std::string picowatts(double watts)
{
    return std::isfinite(watts) ? fmt::format("{:.4f} pW", watts * 1e12) : "-";
}

std::string percent(double written, double measured)
{
    if (!std::isfinite(written) || !std::isfinite(measured) || measured == 0)
        return "-";
    return fmt::format("{:+.5f}%", 100 * (written - measured) / measured);
}

// a Tcl list element
std::string braced(const fs::path& file)
{
    std::string text = fs::absolute(file).string();
    if (text.find_first_of("{}\n\\") != std::string::npos)
        throw Error(text + ": the path holds a brace, backslash or line end, which OpenSTA's case file cannot carry");
    return "{" + text + "}";
}

struct Expected {
    double power = std::nan("");
    std::string error;
};

struct ReadNetlist {
    const StaNetlist* source = nullptr;
    VerilogNetlist netlist;
    std::string error;
    std::map<std::string, Expected> expected;      // by vector
};

}

bool sta_within(double total, double expected)
{
    if (!std::isfinite(total) || !std::isfinite(expected) || !(expected > 0))
        return false;
    return std::fabs(total - expected) <= sta_relative * expected;
}

ProgramRun run_program(const std::string& program, const std::vector<std::string>& arguments,
                       const std::vector<std::string>& environment, const fs::path& folder, const fs::path& log)
{
    std::vector<std::string> words = split_command(program);
    if (words.empty())
        throw Error("no program given to run in " + folder.string());
    words.insert(words.end(), arguments.begin(), arguments.end());

    ProgramRun run;
    run.log = log;
    for (const std::string& word : words)
        run.command += (run.command.empty() ? "" : " ") + word;

    // the given variables replace inherited ones of the same name
    std::vector<std::string> variables;
    for (char** entry = environ; *entry; ++entry) {
        std::string_view text(*entry);
        bool replaced = std::any_of(environment.begin(), environment.end(), [&](const std::string& given) {
            return starts_with(text, given.substr(0, given.find('=') + 1));
        });
        if (!replaced)
            variables.emplace_back(text);
    }
    variables.insert(variables.end(), environment.begin(), environment.end());

    std::vector<char*> argv, envp;
    for (std::string& word : words)
        argv.push_back(word.data());
    argv.push_back(nullptr);
    for (std::string& variable : variables)
        envp.push_back(variable.data());
    envp.push_back(nullptr);
    const std::string directory = folder.string();

    int log_fd = ::open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    int null_fd = ::open("/dev/null", O_RDONLY | O_CLOEXEC);
    int report[2] = {-1, -1};
    if (log_fd < 0 || null_fd < 0 || ::pipe2(report, O_CLOEXEC) != 0) {
        std::string reason = std::strerror(errno);
        for (int fd : {log_fd, null_fd, report[0], report[1]})
            if (fd >= 0)
                ::close(fd);
        throw Error("cannot run '" + run.command + "': " + log.string() + ": " + reason);
    }

    // the child sends errno down the pipe when chdir or exec fails, and exec closes the pipe otherwise
    pid_t pid = ::fork();
    if (pid == 0) {
        int failure = 0;
        if (::chdir(directory.c_str()) != 0 || ::dup2(null_fd, 0) < 0 || ::dup2(log_fd, 1) < 0 ||
            ::dup2(log_fd, 2) < 0)
            failure = errno;
        else {
            ::execvpe(argv[0], argv.data(), envp.data());
            failure = errno;
        }
        auto ignored = ::write(report[1], &failure, sizeof failure);
        (void)ignored;
        ::_exit(127);
    }
    ::close(log_fd);
    ::close(null_fd);
    ::close(report[1]);
    if (pid < 0) {
        ::close(report[0]);
        throw Error("cannot fork for '" + run.command + "': " + std::strerror(errno));
    }

    int failure = 0;
    ssize_t count = 0;
    do
        count = ::read(report[0], &failure, sizeof failure);
    while (count < 0 && errno == EINTR);
    ::close(report[0]);

    int status = 0;
    while (::waitpid(pid, &status, 0) < 0)
        if (errno != EINTR)
            throw Error("cannot wait for '" + run.command + "': " + std::strerror(errno));
    if (count == static_cast<ssize_t>(sizeof failure))
        throw Error("cannot start '" + run.command + "' in " + directory + ": " + std::strerror(failure));

    if (WIFSIGNALED(status)) {
        run.signal = WTERMSIG(status);
        run.status = 128 + run.signal;
    } else {
        run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    }
    return run;
}

std::vector<std::string> sta_log_faults(std::string_view log, const std::string& file, const std::string& kit_library)
{
    // the kit's cells have no pg_pin, and ours have no timing group yet
    std::regex power_pin, timing_group;
    if (!kit_library.empty()) {
        std::string kit = escaped(kit_library);
        power_pin = std::regex("Warning 1110: cell udleaksheet_[A-Za-z0-9_]+/([A-Za-z0-9_]+) port (VDD|VSS) "
                               "not found in cell " + kit + "/\\1\\.");
        timing_group = std::regex("Warning 1111: cell " + kit + "/([A-Za-z0-9_]+) [A-Za-z0-9_]+ -> [A-Za-z0-9_]+ "
                                  "timing group [a-z_ ]+ not found in cell udleaksheet_[A-Za-z0-9_]+/\\1\\.");
    }

    std::vector<std::string> faults;
    std::vector<std::string> lines = lines_of(log);
    for (std::size_t index = 0; index < lines.size(); ++index) {
        std::string text = trim(lines[index]);
        if (!starts_with(text, "Warning") && !starts_with(text, "Error"))
            continue;
        if (!kit_library.empty() && (std::regex_match(text, power_pin) || std::regex_match(text, timing_group)))
            continue;
        faults.push_back(at(file, static_cast<int>(index + 1)) + ": " + text);
    }
    return faults;
}

LeakageTotals read_leakage_totals(std::string_view log, const std::string& file)
{
    LeakageTotals result;
    std::string current;
    int opened = 0;
    bool header = false;
    bool total = false;
    auto fault = [&](const std::string& key, const std::string& text) {
        result.faults.emplace(key, text);
        result.totals.erase(key);
    };

    std::vector<std::string> lines = lines_of(log);
    for (std::size_t index = 0; index < lines.size(); ++index) {
        int number_of_line = static_cast<int>(index + 1);
        std::string place = at(file, number_of_line);
        std::string text = trim(lines[index]);
        std::vector<std::string> words = words_of(text);
        if (starts_with(text, "@report ")) {
            if (!current.empty())
                fault(current, at(file, opened) + ": report_power of " + current + " has no @end line");
            current = trim(text.substr(8));
            opened = number_of_line;
            header = total = false;
            if (result.totals.count(current) || result.faults.count(current))
                fault(current, place + ": a second report of " + current);
        } else if (starts_with(text, "@end ")) {
            std::string key = trim(text.substr(5));
            if (key != current)
                fault(key, place + ": @end of " + key + " without its @report line");
            else if (!total && !result.faults.count(current))
                fault(current, at(file, opened) + ": report_power of " + current + " printed no Total line");
            current.clear();
        } else if (text == "@done") {
            result.done = true;
        } else if (!current.empty() && !words.empty() && words[0] == "Group") {
            header = words.size() >= 5 && words[1] == "Internal" && words[2] == "Switching" && words[3] == "Leakage";
            if (!header)
                fault(current, place + ": report_power of " + current +
                                   " has no Internal, Switching, Leakage heading: '" + text + "'");
        } else if (!current.empty() && !words.empty() && words[0] == "Total") {
            double value = 0;
            if (total)
                fault(current, place + ": a second Total line in the report of " + current);
            else if (!header)
                fault(current, place + ": Total line of " + current + " before the column heading");
            else if (words.size() < 5 || !number(words[3], value))
                fault(current, place + ": cannot read the leakage total of " + current + " in '" + text + "'");
            else if (!result.faults.count(current))
                result.totals[current] = value;
            total = true;
        }
    }
    if (!current.empty())
        fault(current, at(file, opened) + ": report_power of " + current + " has no @end line");
    return result;
}

double expected_leakage(const std::vector<InstanceState>& states, const std::map<std::string, CellLogic>& logic,
                        const std::map<std::string, const StagedCell*>& cells)
{
    double sum = 0;
    for (const InstanceState& state : states) {
        auto cell_logic = logic.find(state.cell);
        auto staged = cells.find(state.cell);
        if (cell_logic == logic.end() || staged == cells.end())
            throw Error("instance " + state.instance + ": cell " + state.cell + " is not staged");
        std::string when = when_string(state.state, cell_logic->second.inputs);
        const DatasheetRow* found = nullptr;
        for (const DatasheetRow& row : staged->second->datasheet)
            if (row.state == when && row.source == "total")
                found = &row;
        if (!found || !std::isfinite(found->power))
            throw Error("instance " + state.instance + ": the datasheet of " + state.cell +
                        " has no total power for state " + when);
        sum += found->power;
    }
    return sum;
}

const Item* sta_worst(const std::vector<Item>& items, const std::string& order)
{
    const Item* worst = nullptr;
    double largest = -1;
    for (const Item& item : items) {
        if (item.check != "sta" || item.what != "leakage" || !item.judged || !starts_with(item.state, order + " "))
            continue;
        if (!std::isfinite(item.written) || !std::isfinite(item.measured) || !(item.measured > 0))
            continue;
        double error = std::fabs(item.written - item.measured) / item.measured;
        if (error > largest) {
            largest = error;
            worst = &item;
        }
    }
    return worst;
}

Report sta_check(const StaInput& input)
{
    Report report;
    const std::string& corner = input.corner;
    std::vector<InputVector> vectors = read_vectors(input.vectors);
    if (vectors.empty())
        throw Error(input.vectors.string() + ": no vector");

    std::map<std::string, CellLogic> logic;
    std::map<std::string, const StagedCell*> staged;
    for (const StagedCell* cell : input.cells) {
        logic.emplace(cell->cell, cell_logic(cell->library));
        staged.emplace(cell->cell, cell);
    }

    // expected sums from our own evaluation
    std::vector<ReadNetlist> netlists;
    std::set<std::string> used;
    for (const StaNetlist& source : input.netlists) {
        ReadNetlist& read = netlists.emplace_back();
        read.source = &source;
        read.error = source.error;
        if (read.error.empty()) {
            try {
                read.netlist = read_verilog(source.file);
            } catch (const Error& error) {
                read.error = error.what();
            }
        }
        if (!read.error.empty())
            continue;
        for (const Instance& instance : read.netlist.instances)
            used.insert(instance.cell);
        for (const InputVector& vector : vectors) {
            Expected& expected = read.expected[vector.name];
            try {
                std::vector<InstanceState> states = evaluate(read.netlist, logic, vector_inputs(vector, read.netlist));
                expected.power = expected_leakage(states, logic, staged);
            } catch (const Error& error) {
                expected.error = error.what();
            }
        }
    }

    for (const StagedCell* cell : input.cells) {
        if (used.count(cell->cell))
            continue;
        Item& item = add_item(report, "sta", "", corner, "instances of " + cell->cell, "count", "");
        item.written = item.measured = item.bound = std::nan("");
        item.message = "sta at " + corner + ": staged cell " + cell->cell + " is in no netlist, so OpenSTA never read it";
    }

    // OpenSTA's case file
    std::string cases;
    for (const ReadNetlist& read : netlists) {
        if (!read.error.empty())
            continue;
        cases += "netlist " + read.source->label + " " + read.netlist.module + " " + braced(read.source->file) + "\n";
        for (const InputVector& vector : vectors) {
            std::map<std::string, bool> levels;
            try {
                levels = vector_inputs(vector, read.netlist);
            } catch (const Error&) {
                continue;      // its item already fails
            }
            cases += "case " + vector.name;
            for (const std::string& port : read.netlist.inputs)
                if (levels.count(port))
                    cases += " " + port + (levels.at(port) ? " 1" : " 0");
            cases += "\n";
        }
    }
    fs::path case_file = input.work / "cases.txt";
    write_text(case_file, cases);

    struct Order {
        std::string name;
        std::vector<fs::path> liberty;
        std::string kit_library;
        fs::path log;
        std::string failure;           // why the whole run cannot be trusted
        LeakageTotals totals;
    };
    std::vector<Order> orders;
    orders.reserve(2);
    Order& own = orders.emplace_back();
    own.name = own_order;
    for (const StagedCell* cell : input.cells)
        own.liberty.push_back(fs::absolute(cell->lib));
    if (!input.kit_liberty.empty()) {
        Order& kit = orders.emplace_back();
        kit.name = kit_order;
        kit.kit_library = input.kit_library;
        kit.liberty.push_back(fs::absolute(input.kit_liberty));
        kit.liberty.insert(kit.liberty.end(), orders.front().liberty.begin(), orders.front().liberty.end());
    }

    // OpenSTA that cannot start, crashes or leaves a log that cannot be read gives no verdict
    for (Order& order : orders) {
        order.log = input.work / ("sta_" + order.name + ".log");
        std::string files;
        for (const fs::path& file : order.liberty)
            files += file.string() + "\n";
        ProgramRun run = run_program(input.sta, {"-no_init", "-exit", fs::absolute(input.script).string()},
                                     {"UDL_LIBERTY=" + files, "UDL_CASES=" + fs::absolute(case_file).string()},
                                     input.work, order.log);
        if (run.signal)
            throw Error(fmt::format("'{}' was killed by signal {}, see {}", run.command, run.signal,
                                    order.log.string()));
        std::string text = read_file(order.log, "OpenSTA log");
        std::vector<std::string> faults = sta_log_faults(text, order.log.string(), order.kit_library);
        order.totals = read_leakage_totals(text, order.log.string());
        if (run.status != 0)
            order.failure = fmt::format("'{}' exited with status {}, see {}", run.command, run.status,
                                        order.log.string());
        else if (!faults.empty())
            order.failure = faults.front() +
                            (faults.size() > 1 ? fmt::format(" (and {} more lines)", faults.size() - 1) : "") +
                            ", so report_power cannot be trusted";
        else if (!order.totals.done)
            throw Error(order.log.string() + ": the log ends before the @done line, though '" + run.command +
                        "' exited with 0");
        else if (!order.totals.faults.empty())
            throw Error(order.totals.faults.begin()->second +
                        (order.totals.faults.size() > 1
                             ? fmt::format(" (and {} more reports)", order.totals.faults.size() - 1)
                             : ""));
    }

    // a run that cannot be trusted fails once, and its reports stay unjudged
    for (const Order& order : orders) {
        if (!order.failure.empty()) {
            Item& item = add_item(report, "sta", "", corner, order.name, "run", "");
            item.written = item.measured = item.bound = std::nan("");
            item.message = "sta " + order.name + " at " + corner + ": " + order.failure;
        }
        for (const ReadNetlist& read : netlists)
            if (!read.error.empty()) {
                Item& item = add_item(report, "sta", "", corner, order.name + " " + read.source->label, "netlist", "");
                item.written = item.measured = item.bound = std::nan("");
                item.message = "sta " + order.name + " " + read.source->label + " at " + corner + ": " + read.error;
            }
    }

    // items by order, netlist and vector
    for (const Order& order : orders)
        for (const ReadNetlist& read : netlists) {
            if (!read.error.empty())
                continue;
            for (const InputVector& vector : vectors) {
                std::string key = read.source->label + " " + vector.name;
                Item& item = add_item(report, "sta", "", corner, order.name + " " + key, "leakage");
                std::string label = "sta " + order.name + " " + key + " at " + corner;
                const Expected& expected = read.expected.at(vector.name);
                item.measured = expected.power;
                item.bound = sta_relative * expected.power;
                auto total = order.totals.totals.find(key);
                item.written = total != order.totals.totals.end() ? total->second : std::nan("");
                if (!expected.error.empty()) {
                    item.message = label + ": " + expected.error;
                } else if (!order.failure.empty()) {
                    item.judged = false;
                    item.message = label + ": not judged, the run failed";
                } else if (order.totals.faults.count(key)) {
                    item.message = label + ": " + order.totals.faults.at(key);
                } else if (total == order.totals.totals.end()) {
                    item.message = label + ": no report_power in " + order.log.string();
                } else {
                    item.pass = sta_within(item.written, item.measured);
                    item.message = label + ": OpenSTA " + picowatts(item.written) + " against " +
                                   picowatts(item.measured) + " expected, " + percent(item.written, item.measured) +
                                   (item.pass ? "" : fmt::format(", over {:.0f}%", 100 * sta_relative));
                }
            }
        }

    // report text
    std::string text = fmt::format("sta {}: OpenSTA report_power leakage against the datasheet, bound {:.0f}%\n",
                                   corner, 100 * sta_relative);
    for (const ReadNetlist& read : netlists)
        text += read.error.empty()
                    ? fmt::format("netlist {}: {}, {} instances\n", read.source->label, read.source->file.string(),
                                  read.netlist.instances.size())
                    : fmt::format("netlist {}: not read, {}\n", read.source->label, read.error);
    text += fmt::format("vectors: {}, {}\n", input.vectors.string(), vectors.size());
    for (const Order& order : orders)
        text += fmt::format("{}: {}, {}\n", order.name,
                            order.name == own_order ? "the staged Liberty alone" : "the kit's Liberty, then the staged",
                            order.failure.empty() ? "log " + order.log.string() : order.failure);
    if (input.kit_liberty.empty())
        text += fmt::format("{}: not run, {} has no kit Liberty ({})\n", kit_order, corner,
                            input.no_kit_reason.empty() ? "no reason given" : input.no_kit_reason);

    std::vector<std::vector<std::string>> rows{{"netlist", "vector", "expected"}};
    for (const Order& order : orders)
        for (const char* column : {"OpenSTA", "error", "verdict"})
            rows[0].push_back(column == std::string("OpenSTA") ? order.name : column);
    for (const ReadNetlist& read : netlists) {
        if (!read.error.empty())
            continue;
        for (const InputVector& vector : vectors) {
            std::vector<std::string> row{read.source->label, vector.name,
                                         picowatts(read.expected.at(vector.name).power)};
            for (const Order& order : orders)
                for (const Item& item : report.items)
                    if (item.what == "leakage" && item.state == order.name + " " + read.source->label + " " + vector.name) {
                        row.push_back(picowatts(item.written));
                        row.push_back(percent(item.written, item.measured));
                        row.push_back(!item.judged ? "-" : item.pass ? "pass" : "FAIL");
                    }
            rows.push_back(row);
        }
    }
    std::vector<std::size_t> widths(rows[0].size(), 0);
    for (const auto& row : rows)
        for (std::size_t column = 0; column < row.size(); ++column)
            widths[column] = std::max(widths[column], row[column].size());
    text += "\n";
    for (const auto& row : rows) {
        std::string line;
        for (std::size_t column = 0; column < row.size(); ++column) {
            std::string padding(widths[column] - row[column].size(), ' ');
            bool figure = column == 2 || (column > 2 && (column - 3) % 3 != 2);
            line += (column ? "  " : "") + (figure ? padding + row[column] : row[column] + padding);
        }
        text += line.substr(0, line.find_last_not_of(' ') + 1) + "\n";
    }
    text += "\n";
    for (const Order& order : orders) {
        const Item* worst = sta_worst(report.items, order.name);
        text += worst ? fmt::format("worst error {}: {}, {} at {}\n", order.name,
                                    picowatts(std::fabs(worst->written - worst->measured)),
                                    percent(worst->written, worst->measured), worst->state.substr(order.name.size() + 1))
                      : fmt::format("worst error {}: none, no report was judged\n", order.name);
    }
    for (const Item& item : report.items)
        if (item.failed())
            text += "FAIL " + item.message + "\n";
    report.texts.emplace_back("sta_" + corner + ".txt", text);
    return report;
}

namespace {

class StaStage : public Stage {
public:
    std::string name() const override { return "sta"; }
    Role role() const override { return Role::gate; }
    std::vector<std::string> programs(const Config& config) const override { return {config.yosys, config.sta}; }
    std::vector<JobGroup> jobs(const StageContext&) const override { return {}; }

    Report judge(const StageContext& context, const std::vector<JobResult>&) const override
    {
        if (context.cells.empty())
            return {};
        const std::string& corner = context.corner.name;
        const fs::path scripts = "sta";
        const fs::path& work = context.work;
        fs::remove_all(work);
        fs::create_directories(work);

        StaInput input;
        input.corner = corner;
        input.cells = context.cells;
        input.vectors = scripts / "vectors.txt";
        input.script = scripts / "power.tcl";
        input.sta = context.sta;
        input.kit_liberty = context.kit_liberty;
        input.kit_library = context.kit_library ? context.kit_library->name() : "";
        input.no_kit_reason = context.corner.no_kit_reference;
        input.work = work;
        input.netlists.reserve(2);

        std::vector<fs::path> staged;
        std::vector<CellLogic> logic;
        for (const StagedCell* cell : context.cells) {
            staged.push_back(cell->lib);
            logic.push_back(cell_logic(cell->library));
        }
        std::vector<InputVector> vectors = read_vectors(input.vectors);
        if (vectors.empty())
            throw Error(input.vectors.string() + ": no vector");

        // the test design through Yosys and ABC
        StaNetlist& mapped = input.netlists.emplace_back();
        mapped.label = "mapped";
        mapped.file = work / "mapped.v";
        fs::path library = work / "map.lib";
        std::string merged;
        try {
            merged = mapping_library(staged, "udleaksheet_" + corner + "_map");
        } catch (const Error& error) {
            mapped.error = error.what();
        }

        // Yosys refusing the staged cells is a verdict, and Yosys that cannot start or crashes gives none
        if (mapped.error.empty()) {
            write_text(library, merged);
            ProgramRun run = run_program(context.yosys, {"-c", fs::absolute(scripts / "map.tcl").string()},
                                         {"UDL_MAP_LIBERTY=" + fs::absolute(library).string(),
                                          "UDL_DESIGN=" + fs::absolute(scripts / "design.v").string(),
                                          "UDL_MAPPED=" + fs::absolute(mapped.file).string()},
                                         work, work / "yosys.log");
            if (run.signal)
                throw Error(fmt::format("'{}' was killed by signal {}, see {}", run.command, run.signal,
                                        run.log.string()));
            if (run.status != 0)
                mapped.error = fmt::format("'{}' exited with status {}, see {}", run.command, run.status,
                                           run.log.string());
            else if (!fs::is_regular_file(mapped.file))
                throw Error("Yosys exited with 0 and wrote no " + mapped.file.string() + ", see " + run.log.string());
        }

        // every staged cell twice
        StaNetlist& generated = input.netlists.emplace_back();
        generated.label = "cells";
        generated.file = work / "cells.v";
        try {
            write_text(generated.file, generate_netlist(logic, vectors.front().bits.size(), "sta_cells"));
        } catch (const Error& error) {
            generated.error = error.what();
        }

        return sta_check(input);
    }
};

}

std::shared_ptr<const Stage> sta_stage()
{
    return std::make_shared<StaStage>();
}

}
