#include "check/sweep.hpp"
#include "check/stage.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>

#include <fmt/format.h>

#include "check/report.hpp"
#include "common/error.hpp"
#include "liberty/writer.hpp"
#include "logic/logic.hpp"
#include "spice/cache.hpp"
#include "spice/decks.hpp"
#include "spice/parser.hpp"
#include "spice/render.hpp"

namespace udl {

namespace fs = std::filesystem;

namespace {

constexpr double pico = 1e-12;

std::string degrees(double temperature)
{
    return fmt::format("{:g}", temperature);
}

std::string picowatts(double watts)
{
    return fmt::format("{:.4f}", watts / pico);
}

std::string tag(const std::map<std::string, std::string>& tags, const std::string& key)
{
    auto found = tags.find(key);
    return found == tags.end() ? std::string() : found->second;
}

// equal once the exact value is printed as the writer prints it
bool printed_equal(double written, double exact, int decimals)
{
    double printed = std::strtod(fmt::format("{:.{}f}", exact, decimals).c_str(), nullptr);
    return std::fabs(written - printed) <= 1e-3 * std::pow(10.0, -decimals);
}

// "-55 and 150", "-55, 125.001 and 150"
std::string listed(const std::vector<double>& temperatures)
{
    std::string text;
    for (std::size_t i = 0; i < temperatures.size(); ++i)
        text += (i == 0 ? "" : i + 1 == temperatures.size() ? " and " : ", ") + degrees(temperatures[i]);
    return text;
}


std::vector<double> temperatures_of(const CellSweep& sweep)
{
    std::vector<double> temperatures;
    if (!sweep.states.empty())
        for (const SweepPoint& point : sweep.states.front().points)
            temperatures.push_back(point.temperature);
    return temperatures;
}

std::string cell_table(const CellSweep& sweep)
{
    std::vector<std::vector<std::string>> rows;
    std::vector<std::string> heading{"state"};
    for (double temperature : temperatures_of(sweep))
        heading.push_back(degrees(temperature) + (extrapolated(temperature) ? "*" : ""));
    rows.push_back(heading);
    for (const SweepState& state : sweep.states) {
        std::vector<std::string> row{state.when};
        for (const SweepPoint& point : state.points)
            row.push_back(point.ok ? picowatts(point.power) : "missing");
        rows.push_back(row);
    }
    return text_columns(rows, "  ");
}

class SweepStage : public Stage {
public:
    explicit SweepStage(std::string gnuplot) : gnuplot_(std::move(gnuplot)) {}

    std::string name() const override { return "sweep"; }
    Role role() const override { return Role::report; }

    std::vector<JobGroup> jobs(const StageContext& context) const override
    {
        Netlist netlist = read_netlist(context.kit_netlist);
        std::vector<JobGroup> groups;
        for (const StagedCell* cell : context.cells) {
            JobGroup& group = groups.emplace_back();
            try {
                group.jobs.push_back(sweep_job(netlist.cell(cell->cell), context.corner, context.decks));
            } catch (const Error& fault) {
                group.error = fault.what();
            }
        }
        return groups;
    }

    Report judge(const StageContext& context, const std::vector<JobResult>& results) const override
    {
        Netlist netlist = read_netlist(context.kit_netlist);
        std::vector<JudgedSweep> judged;
        for (std::size_t index = 0; index < context.cells.size(); ++index) {
            const StagedCell& staged = *context.cells[index];
            const Subckt& cell = netlist.cell(staged.cell);
            JudgedSweep& one = judged.emplace_back();
            one.result.sweep = judge_sweep(cell, context.corner, sweep_job(cell, context.corner, context.decks),
                                           results.at(index));
            one.agreement = compare_with_liberty(one.result.sweep, staged.library, cell.inputs, &staged.result);
            mark_misses(one.result.sweep, one.agreement);

            fs::path svg = context.plots / (staged.cell + "_" + context.corner.name + ".svg");
            try {
                if (context.plots.empty())
                    throw Error("no plot folder given");
                fs::create_directories(context.plots);
                draw_plot(one.result.sweep, svg, gnuplot_);
                one.result.plot = svg;
            } catch (const std::exception& fault) {
                one.result.plot_error = svg.string() + " not drawn: " + fault.what();
            }
        }
        return sweep_corner_report(context.corner, judged);
    }

private:
    std::string gnuplot_;
};

}

Job sweep_job(const Subckt& cell, const Corner& corner, const DeckSettings& settings)
{
    // every state in one deck, whatever the benchmark's split
    DeckSettings whole = settings;
    whole.states.clear();
    whole.split_states = false;
    return leakage_sweep_job(cell, corner, corner_sweep_temperatures(corner.temperature), whole);
}

CellSweep judge_sweep(const Subckt& cell, const Corner& corner, const Job& job, const JobResult& result)
{
    if (cell.inputs.size() > 16)
        throw Error(cell.name + ": too many inputs to enumerate");
    const std::size_t inputs = cell.inputs.size();
    const unsigned count = state_count(inputs);
    const std::vector<double> temperatures = corner_sweep_temperatures(corner.temperature);

    CellSweep sweep;
    sweep.cell = cell.name;
    sweep.corner = corner.name;
    sweep.vdd = corner.vdd;
    sweep.corner_temperature = corner.temperature;
    for (unsigned index = 0; index < count; ++index) {
        SweepState& state = sweep.states.emplace_back();
        state.when = when_string(index, cell.inputs);
        for (double temperature : temperatures) {
            SweepPoint& point = state.points.emplace_back();
            point.temperature = temperature;
            point.error = "no row of the sweep job names it";
        }
    }

    // each expected row's outcome
    std::vector<RowOutcome> outcomes(job.expected.size());
    std::string out, err;
    if (result.ok) {
        for (std::size_t i = 0; i < job.expected.size(); ++i) {
            const auto& wanted = job.expected[i].tags;
            auto found = std::find_if(result.rows.begin(), result.rows.end(), [&](const Row& row) {
                return std::all_of(wanted.begin(), wanted.end(),
                                   [&](const auto& entry) { return tag(row.tags, entry.first) == entry.second; });
            });
            outcomes[i].ok = found != result.rows.end();
            if (outcomes[i].ok)
                outcomes[i].row = *found;
            else
                outcomes[i].error = job.kind + " " + job.cell + " " + job.corner + " " + job.expected[i].label +
                                    ": row missing";
        }
    } else if (!result.output.empty() && unpack_output(result.output, out, err)) {
        outcomes = parse_rows(job, out, err, result.exit_status);
    } else {
        for (RowOutcome& outcome : outcomes)
            outcome.error = result.error.empty() ? "the sweep job did not run" : result.error;
    }

    for (std::size_t i = 0; i < job.expected.size(); ++i) {
        const auto& tags = job.expected[i].tags;
        auto temperature = std::find_if(temperatures.begin(), temperatures.end(), [&](double value) {
            return spice_number(value) == tag(tags, "temp");
        });
        std::string text = tag(tags, "state");
        if (temperature == temperatures.end() || text.empty() ||
            text.find_first_not_of("0123456789") != std::string::npos || std::stoul(text) >= count)
            throw Error(job.kind + " " + job.cell + " " + job.corner + ": expected row " + job.expected[i].label +
                        " is not a state and temperature of the sweep");
        unsigned index = static_cast<unsigned>(std::stoul(text));
        SweepPoint& point = sweep.states[index].points[temperature - temperatures.begin()];

        const RowOutcome& outcome = outcomes[i];
        point.ok = false;
        point.power = 0;
        if (!outcome.ok) {
            point.error = outcome.error;
            continue;
        }

        // summed as the characterisation sums, so the corner's own point matches it bit for bit
        double power = 0;
        std::string absent;
        auto delivered = [&](const std::string& port) {
            auto value = outcome.row.values.find("i_" + port);
            if (value == outcome.row.values.end() || !std::isfinite(value->second)) {
                absent = "i_" + port;
                return 0.0;
            }
            return -value->second;
        };
        power += corner.vdd * delivered(cell.power);
        power += 0.0 * delivered(cell.ground);
        for (std::size_t input = 0; input < inputs; ++input)
            power += (level(index, input, inputs) ? corner.vdd : 0.0) * delivered(cell.inputs[input]);

        if (!absent.empty())
            point.error = job.kind + " " + job.cell + " " + job.corner + " " + job.expected[i].label + ": " + absent +
                          " is missing";
        else if (!(power > 0))
            point.error = fmt::format("{} {} {} {}: power {:.6g} W is not positive", job.kind, job.cell, job.corner,
                                      job.expected[i].label, power);
        else {
            point.ok = true;
            point.power = power;
            point.error.clear();
        }
    }
    return sweep;
}

SweepAgreement compare_with_liberty(const CellSweep& sweep, const Group& library,
                                    const std::vector<std::string>& inputs, const CellResult* record)
{
    SweepAgreement agreement;
    Report& report = agreement.report;
    const std::string at_corner = degrees(sweep.corner_temperature) + " degC";
    auto fail = [&](const std::string& state, const std::string& message) {
        Item& item = add_item(report, "sweep", sweep.cell, sweep.corner, state, "Liberty");
        item.message = "sweep " + sweep.cell + " " + sweep.corner + (state.empty() ? "" : " " + state) + ": " + message;
    };

    std::size_t column = 0;
    const std::vector<double> temperatures = temperatures_of(sweep);
    auto own = std::find(temperatures.begin(), temperatures.end(), sweep.corner_temperature);
    if (own == temperatures.end()) {
        fail("", "the sweep has no point at the corner's own " + at_corner);
        return agreement;
    }
    column = static_cast<std::size_t>(own - temperatures.begin());

    try {
        const Group& cell = only_cell(library);
        const double unit = leakage_unit(library);
        std::map<unsigned, std::vector<const Group*>> claims;
        for (const Group* leakage : cell.children("leakage_power"))
            for (unsigned state : states_of(*leakage, inputs))
                claims[state].push_back(leakage);

        for (unsigned index = 0; index < sweep.states.size(); ++index) {
            const SweepState& state = sweep.states[index];
            const auto& groups = claims[index];
            if (groups.size() != 1) {
                fail(state.when, fmt::format("{} leakage_power groups of {} hold for the state, not one",
                                             groups.size(), at(library.file, cell.line)));
                continue;
            }
            const Group& group = *groups.front();
            const Attribute* value = group.attribute("value");
            const double written = group.number("value");
            const SweepPoint& point = state.points.at(column);

            Item& item = add_item(report, "sweep", sweep.cell, sweep.corner, state.when, "Liberty");
            item.written = written * unit;
            if (!point.ok) {
                item.judged = false;
                item.message = "sweep " + sweep.cell + " " + sweep.corner + " " + state.when + ": not compared with "
                               "the Liberty, the point at " + at_corner + " is missing";
                continue;
            }
            item.measured = point.power;
            item.pass = printed_equal(written, point.power / unit, power_decimals);
            agreement.compared = true;
            double difference = std::fabs(point.power - item.written);
            if (difference >= agreement.largest) {
                agreement.largest = difference;
                agreement.largest_state = state.when;
            }
            if (record && index < record->states.size())
                agreement.record_largest =
                    std::max(agreement.record_largest, std::fabs(point.power - record->states[index].power));
            if (!item.pass)
                item.message = fmt::format("sweep {} {} {}: {} pW at {} against the Liberty's {} at {}, not equal "
                                           "at {} decimals",
                                           sweep.cell, sweep.corner, state.when,
                                           fmt::format("{:.6f}", point.power / pico), at_corner,
                                           fmt::format("{:.{}f}", written, power_decimals),
                                           at(group.file, value ? value->line : group.line), power_decimals);
        }
    } catch (const Error& fault) {
        fail("", std::string("cannot compare with the Liberty: ") + fault.what());
    }
    return agreement;
}

void mark_misses(CellSweep& sweep, const SweepAgreement& agreement)
{
    const std::vector<double> temperatures = temperatures_of(sweep);
    auto own = std::find(temperatures.begin(), temperatures.end(), sweep.corner_temperature);
    if (own == temperatures.end())
        return;
    const std::size_t column = static_cast<std::size_t>(own - temperatures.begin());
    for (const Item& item : agreement.report.items) {
        if (!item.failed())
            continue;
        for (SweepState& state : sweep.states)
            if ((item.state.empty() || item.state == state.when) && column < state.points.size())
                state.points[column].miss = item.message;
    }
}

Report sweep_corner_report(const Corner& corner, const std::vector<JudgedSweep>& cells)
{
    Report report;
    std::size_t points = 0, missing = 0;
    std::vector<double> temperatures;
    for (const JudgedSweep& cell : cells)
        for (const SweepState& state : cell.result.sweep.states)
            for (const SweepPoint& point : state.points) {
                ++points;
                missing += point.ok ? 0 : 1;
                if (std::find(temperatures.begin(), temperatures.end(), point.temperature) == temperatures.end())
                    temperatures.push_back(point.temperature);
            }
    std::sort(temperatures.begin(), temperatures.end());
    std::vector<double> outside;
    for (double temperature : temperatures)
        if (extrapolated(temperature))
            outside.push_back(temperature);

    std::string text = fmt::format("temperature sweep at {}: {}, VDD {:g} V, {} cells at {} temperatures, {} points, "
                                   "{} missing\n",
                                   corner.name, corner.section, corner.vdd, cells.size(), temperatures.size(), points,
                                   missing);
    if (!outside.empty())
        text += fmt::format("points at {} degC (marked *) are model extrapolation, outside {:g} to {:g} degC\n",
                            listed(outside), model_coldest, model_hottest);
    text += "\n";

    // cells
    std::vector<std::string> missing_lines;
    for (const JudgedSweep& cell : cells) {
        const CellSweep& sweep = cell.result.sweep;
        text += sweep.cell + ", state power (pW)\n" + cell_table(sweep);
        try {
            auto [worst, least] = sweep_worst_least(sweep);
            text += fmt::format("  worst {}, least {}, ranked at {} degC\n", sweep.states.at(worst).when,
                                sweep.states.at(least).when, degrees(ranking_temperature(sweep)));
        } catch (const Error& fault) {
            text += std::string("  worst and least: none, ") + fault.what() + "\n";
        }
        text += cell.result.plot.empty() ? "  plot " + cell.result.plot_error + "\n"
                                         : "  plot " + cell.result.plot.string() + "\n";
        text += "\n";

        for (const SweepState& state : sweep.states)
            for (const SweepPoint& point : state.points) {
                if (point.ok)
                    continue;
                Item& item = add_item(report, "sweep", sweep.cell, sweep.corner, state.when,
                                      "power at " + degrees(point.temperature) + " degC");
                item.message = fmt::format("sweep {} {} {} at {} degC is missing: {}", sweep.cell, sweep.corner,
                                           state.when, degrees(point.temperature), point.error);
                missing_lines.push_back(item.message);
            }

        std::vector<double> flagged;
        for (double temperature : temperatures_of(sweep))
            if (extrapolated(temperature))
                flagged.push_back(temperature);
        if (!flagged.empty())
            report.notes.push_back(fmt::format("sweep {} {}: {} degC lie outside the models' {:g} to {:g} degC, so "
                                               "those points are model extrapolation",
                                               sweep.cell, sweep.corner, listed(flagged), model_coldest,
                                               model_hottest));

        if (cell.result.plot.empty()) {
            Item& item = add_item(report, "sweep", sweep.cell, sweep.corner, "", "plot");
            item.message = "sweep " + sweep.cell + " " + sweep.corner + ": plot " + cell.result.plot_error;
        }
        report.sweeps.push_back(cell.result);
    }

    text += "missing points\n";
    if (missing_lines.empty())
        text += "  none\n";
    for (const std::string& line : missing_lines)
        text += "  " + line + "\n";
    text += "\n";

    // agreement with the Liberty
    text += fmt::format("sweep point at the corner's own {} degC against the Liberty, equal at its {} decimals "
                        "of pW\n",
                        degrees(corner.temperature), power_decimals);
    std::vector<std::vector<std::string>> rows{
        {"cell", "states", "compared", "largest difference (pW)", "to the record (pW)", "verdict"}};
    std::vector<std::string> misses;
    double largest = -1, record_largest = -1;
    std::string largest_where;
    for (const JudgedSweep& cell : cells) {
        const SweepAgreement& agreement = cell.agreement;
        std::size_t compared = 0, failed = 0;
        for (const Item& item : agreement.report.items) {
            compared += item.judged && item.pass ? 1 : 0;
            if (item.failed()) {
                ++failed;
                misses.push_back(item.message);
            }
            if (!item.judged)
                misses.push_back(item.message);
        }
        rows.push_back({cell.result.sweep.cell, std::to_string(cell.result.sweep.states.size()),
                        std::to_string(compared + failed),
                        agreement.compared ? fmt::format("{:.6f}", agreement.largest / pico) : "-",
                        agreement.record_largest >= 0 ? fmt::format("{:.6f}", agreement.record_largest / pico) : "-",
                        failed ? "FAIL" : compared == cell.result.sweep.states.size() ? "pass" : "incomplete"});
        record_largest = std::max(record_largest, agreement.record_largest);
        if (agreement.compared && agreement.largest > largest) {
            largest = agreement.largest;
            largest_where = cell.result.sweep.cell + " " + agreement.largest_state;
        }
        report.items.insert(report.items.end(), agreement.report.items.begin(), agreement.report.items.end());
    }
    text += text_columns(rows, "  ");
    for (const std::string& line : misses)
        text += "  " + line + "\n";
    if (largest >= 0)
        text += fmt::format("largest difference {:.6f} pW ({}){}\n", largest / pico, largest_where,
                            record_largest >= 0 ? fmt::format(", {:.6f} pW to the characterisation record",
                                                              record_largest / pico)
                                                : "");
    else
        text += "largest difference: none, no state was compared\n";

    report.texts.emplace_back("sweep_" + corner.name + ".txt", text);
    return report;
}

std::shared_ptr<const Stage> sweep_stage(const std::string& gnuplot)
{
    return std::make_shared<SweepStage>(gnuplot);
}

}
