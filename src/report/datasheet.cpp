#include "report/datasheet.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"

namespace udl {

namespace {

constexpr double pico = 1e-12;

std::string number(double value)
{
    return fmt::format("{:.10g}", value);
}

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> fields;
    std::size_t start = 0;
    for (;;) {
        std::size_t end = text.find(separator, start);
        fields.push_back(text.substr(start, end - start));
        if (end == std::string::npos)
            return fields;
        start = end + 1;
    }
}

bool parse_number(const std::string& text, double& value)
{
    if (text.empty() || std::isspace(static_cast<unsigned char>(text.front())))
        return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return *end == '\0' && errno == 0 && std::isfinite(value);
}

// characters, not bytes, so a heading with ° lines up
std::size_t width(const std::string& text)
{
    return static_cast<std::size_t>(
        std::count_if(text.begin(), text.end(), [](char c) { return (static_cast<unsigned char>(c) & 0xc0) != 0x80; }));
}

// reStructuredText simple table
std::string table(const std::vector<std::string>& heading, const std::vector<std::vector<std::string>>& rows)
{
    std::vector<std::size_t> widths;
    for (const std::string& cell : heading)
        widths.push_back(width(cell));
    for (const auto& row : rows)
        for (std::size_t column = 0; column < row.size(); ++column)
            widths[column] = std::max(widths[column], width(row[column]));

    auto format_row = [&](const std::vector<std::string>& row) {
        std::string text;
        for (std::size_t column = 0; column < widths.size(); ++column) {
            std::string cell = column < row.size() ? row[column] : std::string();
            text += cell + std::string(widths[column] - width(cell) + 2, ' ');
        }
        text.erase(text.find_last_not_of(' ') + 1);
        return text + "\n";
    };
    std::string rule;
    for (std::size_t width : widths)
        rule += std::string(width, '=') + "  ";
    rule.erase(rule.find_last_not_of(' ') + 1);
    rule += "\n";

    std::string text = rule + format_row(heading) + rule;
    for (const auto& row : rows)
        text += format_row(row);
    return text + rule;
}

std::string heading(const std::string& title, char underline)
{
    return title + "\n" + std::string(title.size(), underline) + "\n\n";
}

std::string literal(const std::string& text)
{
    return "``" + text + "``";
}

std::string picowatts(double watts)
{
    return fmt::format("{:.4f}", watts / pico);
}

std::string sweep_section(const SweepResult& swept)
{
    const CellSweep& sweep = swept.sweep;
    std::string text = heading("Temperature sweep at " + sweep.corner, '~');
    text += fmt::format("State power in pW at the corner's model section and supply, VDD {} V. A column marked * "
                        "lies outside the models' range of −40 to 125 °C and is model extrapolation.",
                        number(sweep.vdd));

    std::size_t missing = 0, disagreeing = 0;
    std::vector<std::string> columns{"State"};
    if (!sweep.states.empty())
        for (const SweepPoint& point : sweep.states.front().points)
            columns.push_back(number(point.temperature) + " °C" + (extrapolated(point.temperature) ? " *" : ""));
    std::vector<std::vector<std::string>> rows;
    for (const SweepState& state : sweep.states) {
        std::vector<std::string> row{literal(state.when)};
        for (const SweepPoint& point : state.points) {
            row.push_back(!point.ok ? "missing" : point.miss.empty() ? picowatts(point.power)
                                                                     : picowatts(point.power) + " (differs)");
            missing += point.ok ? 0 : 1;
            disagreeing += point.ok && !point.miss.empty() ? 1 : 0;
        }
        rows.push_back(row);
    }
    if (missing)
        text += fmt::format(" {} {} did not run and {} shown as missing, and the sweep report gives the error of each.",
                            missing, missing == 1 ? "point" : "points", missing == 1 ? "is" : "are");
    if (disagreeing)
        text += fmt::format(" {} {} at the corner's own temperature {} from the Liberty and {} marked (differs), "
                            "and the sweep report gives the difference.",
                            disagreeing, disagreeing == 1 ? "point" : "points", disagreeing == 1 ? "differs" : "differ",
                            disagreeing == 1 ? "is" : "are");
    text += "\n\n" + table(columns, rows) + "\n";

    try {
        auto [worst, least] = sweep_worst_least(sweep);
        text += fmt::format("Ranked at {} °C, the worst state of the sweep is {} and the least is {}.\n\n",
                            number(ranking_temperature(sweep)), literal(sweep.states.at(worst).when),
                            literal(sweep.states.at(least).when));
    } catch (const Error&) {
        text += "No temperature of the sweep has a point in every state, so it names no worst or least state.\n\n";
    }

    if (swept.plot.empty())
        text += "The plot could not be drawn, and the sweep report gives the reason.\n\n";
    else
        text += fmt::format(".. image:: {0}\n   :target: {0}\n   :alt: state power of {1} at {2} against "
                            "temperature\n\n",
                            swept.plot.generic_string(), sweep.cell, sweep.corner);
    return text;
}

std::string corner_section(const CellResult& result, const SweepResult* sweep,
                           const std::vector<StackFactor>& stack_factors)
{
    std::string text = heading(result.corner, '-');
    text += fmt::format("Model section {}, VDD {} V, {} °C.", result.section, number(result.vdd),
                        number(result.temperature));
    if (result.temperature < -40 || result.temperature > 125)
        text += " The temperature is outside the models' range of −40 to 125 °C, so these figures are "
                "model extrapolation.";
    text += "\n\n";

    // states
    std::vector<double> powers;
    for (const StateResult& state : result.states)
        powers.push_back(state.power);
    auto [worst, least] = worst_least(powers);

    std::vector<std::string> columns{"State"};
    for (const std::string& output : result.outputs)
        columns.push_back(output);
    std::vector<std::string> sources;
    if (!result.states.empty())
        for (const SourceCurrent& source : result.states.front().sources)
            sources.push_back(source.name);
    for (const std::string& source : sources)
        columns.push_back(source + " (pA)");
    columns.push_back("Power (pW)");
    columns.push_back("Mark");

    // stack factors of this corner, by state
    std::map<std::string, const StackFactor*> factor_of;
    for (const StackFactor& factor : stack_factors)
        if (factor.cell == result.cell && factor.corner == result.corner)
            factor_of[factor.state] = &factor;
    const bool factors = !factor_of.empty();
    if (factors) {
        columns.push_back("Stack factor, model");
        columns.push_back("Stack factor, ngspice");
    }
    std::size_t unfactored = 0;

    std::vector<std::vector<std::string>> rows;
    for (std::size_t i = 0; i < result.states.size(); ++i) {
        const StateResult& state = result.states[i];
        std::vector<std::string> row{literal(state.when)};
        for (const std::string& output : result.outputs) {
            auto found = state.outputs.find(output);
            row.push_back(found == state.outputs.end() ? "?" : std::string(1, found->second));
        }
        for (const std::string& source : sources)
            row.push_back(fmt::format("{:.4f}", state.source(source).delivered / pico));
        row.push_back(picowatts(state.power));
        std::string mark = i == worst ? "worst" : "";
        if (i == least)
            mark += mark.empty() ? "least" : ", least";
        row.push_back(mark);
        if (factors) {
            auto found = factor_of.find(state.when);
            const StackFactor* factor = found == factor_of.end() ? nullptr : found->second;
            row.push_back(factor && factor->predicted ? fmt::format("{:.4f}", factor->model) : "-");
            row.push_back(factor && factor->simulated ? fmt::format("{:.4f}", factor->spice) : "-");
            unfactored += factor && factor->predicted && factor->simulated ? 0 : 1;
        }
        rows.push_back(row);
    }
    text += table(columns, rows) + "\n";
    if (factors) {
        text += "The stack factor is the current through the off network of each stage over the ioff of one of its "
                "off devices, from the stack model and from ngspice's operating points.";
        if (unfactored)
            text += " A dash marks a state without a factor, and the model report gives the reason.";
        text += "\n\n";
    }

    const StateResult& high = result.states[worst];
    const StateResult& low = result.states[least];
    if (!(low.power > 0))
        throw Error(fmt::format("{} at {}, state {}: power {:.6g} W is not positive", result.cell,
                                result.corner, low.when, low.power));
    text += fmt::format("The worst state is {} at {} pW and the least is {} at {} pW, a ratio of {:.2f}. "
                        "The mean over the states (cell_leakage_power) is {} pW.\n\n",
                        literal(high.when), picowatts(high.power), literal(low.when), picowatts(low.power),
                        high.power / low.power, picowatts(result.leakage_mean()));

    // logic
    for (const std::string& output : result.outputs) {
        auto function = result.functions.find(output);
        if (function != result.functions.end())
            text += fmt::format("The function of {} is {}", output, literal(function->second));
        auto three_state = result.three_state.find(output);
        if (three_state != result.three_state.end())
            text += fmt::format(", and it floats when {}", literal(three_state->second));
        text += ".\n";
    }
    text += "\n";

    // floating outputs
    std::vector<std::vector<std::string>> floating;
    for (const StateResult& state : result.states)
        for (const std::string& output : result.outputs) {
            auto value = state.outputs.find(output);
            if (value == state.outputs.end() || value->second != 'Z')
                continue;
            auto volts = state.nets.find(output);
            if (volts == state.nets.end())
                throw Error(fmt::format("{} at {}, state {}: output {} is Z but the leakage run gives no voltage for it",
                                        result.cell, result.corner, state.when, output));
            floating.push_back({literal(state.when), output, fmt::format("{:.4f}", volts->second)});
        }
    if (!floating.empty())
        text += "A floating output carries no source and settles where the leakage currents balance. Its voltage "
                "in each such state, from the op of the leakage run, is given below.\n\n" +
                table({"State", "Output", "Voltage (V)"}, floating) + "\n";

    // pin capacitance
    if (!result.pins.empty()) {
        std::vector<std::vector<std::string>> pins;
        for (const PinCapacitance& pin : result.pins)
            pins.push_back({pin.pin, fmt::format("{:.4f}", pin.rise / 1e-15),
                            fmt::format("{:.4f}", pin.fall / 1e-15),
                            fmt::format("{:.4f}", pin.capacitance / 1e-15)});
        text += table({"Pin", "Rise (fF)", "Fall (fF)", "Capacitance (fF)"}, pins) + "\n";
    }

    if (sweep)
        text += sweep_section(*sweep);
    return text;
}

}

std::pair<std::size_t, std::size_t> worst_least(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("worst and least of an empty list");
    std::size_t worst = 0, least = 0;
    for (std::size_t i = 1; i < values.size(); ++i) {
        if (values[i] > values[worst])
            worst = i;
        if (values[i] < values[least])
            least = i;
    }
    return {worst, least};
}

std::string datasheet_csv_header()
{
    return "cell,corner,state,source,volts,current_pA,power_pW\n";
}

std::string datasheet_csv_rows(const CellResult& result)
{
    std::string text;
    for (const StateResult& state : result.states) {
        for (const SourceCurrent& source : state.sources)
            text += fmt::format("{},{},{},{},{},{:.4f},{:.4f}\n", result.cell, result.corner, state.when,
                                source.name, number(source.volts), source.delivered / pico,
                                source.volts * source.delivered / pico + 0.0);
        text += fmt::format("{},{},{},total,,,{:.4f}\n", result.cell, result.corner, state.when,
                            state.power / pico);
    }
    return text;
}

std::vector<DatasheetRow> read_datasheet_csv(const std::filesystem::path& file)
{
    std::istringstream stream(read_file(file, "datasheet"));

    const std::string name = file.string();
    const std::string header = datasheet_csv_header().substr(0, datasheet_csv_header().size() - 1);
    std::vector<DatasheetRow> rows;
    std::string text;
    int line = 0;
    while (std::getline(stream, text)) {
        ++line;
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        if (line == 1) {
            if (text != header)
                throw Error(fmt::format("{}: expected the header '{}'", at(name, line), header));
            continue;
        }

        auto fields = split(text, ',');
        if (fields.size() != 7)
            throw Error(fmt::format("{}: {} fields, expected 7", at(name, line), fields.size()));
        DatasheetRow row;
        row.cell = fields[0];
        row.corner = fields[1];
        row.state = fields[2];
        row.source = fields[3];
        row.line = line;
        if (row.cell.empty() || row.corner.empty() || row.source.empty())
            throw Error(fmt::format("{}: empty cell, corner or source", at(name, line)));

        double volts = 0, current = 0, power = 0;
        if (!parse_number(fields[6], power))
            throw Error(fmt::format("{}: power '{}' is not a number", at(name, line), fields[6]));
        if (row.source == "total") {
            if (!fields[4].empty() || !fields[5].empty())
                throw Error(fmt::format("{}: a total row has no volts or current", at(name, line)));
        } else {
            if (!parse_number(fields[4], volts))
                throw Error(fmt::format("{}: volts '{}' is not a number", at(name, line), fields[4]));
            if (!parse_number(fields[5], current))
                throw Error(fmt::format("{}: current '{}' is not a number", at(name, line), fields[5]));
        }
        row.volts = volts;
        row.current = current * pico;
        row.power = power * pico;
        rows.push_back(row);
    }
    if (line == 0)
        throw Error(fmt::format("{}: empty datasheet", name));
    return rows;
}

std::string datasheet_rst(const std::vector<CellResult>& corners_of_one_cell, const std::vector<SweepResult>& sweeps,
                          const std::vector<StackFactor>& stack_factors)
{
    if (corners_of_one_cell.empty())
        throw Error("datasheet of no corners");
    const CellResult& first = corners_of_one_cell.front();
    for (const CellResult& result : corners_of_one_cell)
        if (result.cell != first.cell)
            throw Error(fmt::format("datasheet of {} given a result of {}", first.cell, result.cell));

    std::string text = heading(first.cell, '=');
    std::string inputs, outputs;
    for (const std::string& input : first.inputs)
        inputs += (inputs.empty() ? "" : ", ") + input;
    for (const std::string& output : first.outputs)
        outputs += (outputs.empty() ? "" : ", ") + output;
    text += fmt::format("The cell has {} {} and {} {}, and an area of {} µm².\n\n",
                        first.inputs.size() == 1 ? "input" : "inputs", inputs,
                        first.outputs.size() == 1 ? "output" : "outputs", outputs, number(first.area));
    text += "Each current is the one delivered into the cell by its source, so a negative value flows out "
            "of the cell. The state power is the sum over every source of its voltage times that current, "
            "so an input held at 0 V adds nothing.\n\n";

    for (const SweepResult& sweep : sweeps)
        if (sweep.sweep.cell != first.cell)
            throw Error(fmt::format("datasheet of {} given a sweep of {}", first.cell, sweep.sweep.cell));
    for (const CellResult& result : corners_of_one_cell) {
        const SweepResult* sweep = nullptr;
        for (const SweepResult& candidate : sweeps)
            if (candidate.sweep.corner == result.corner)
                sweep = &candidate;
        text += corner_section(result, sweep, stack_factors);
    }

    while (text.size() > 1 && text[text.size() - 1] == '\n' && text[text.size() - 2] == '\n')
        text.pop_back();
    return text;
}

}
