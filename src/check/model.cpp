#include "check/model.hpp"
#include "check/stage.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "check/report.hpp"
#include "common/error.hpp"
#include "kit/netlist.hpp"
#include "logic/logic.hpp"
#include "model/fit.hpp"
#include "model/gate.hpp"
#include "spice/decks.hpp"

namespace udl {

namespace {

constexpr double pico = 1e-12;

std::string picoamps(double amps)
{
    return fmt::format("{:.4f}", amps / pico);
}

std::string percent(double predicted, double simulated)
{
    if (simulated == 0)
        return predicted == 0 ? "0%" : "-";
    return fmt::format("{:+.1f}%", 100 * (predicted / simulated - 1));
}


std::string current_miss(const std::string& what, double predicted, double simulated)
{
    return fmt::format("{} {} pA against ngspice's {} pA, {} pA ({}), bound {} pA", what, picoamps(predicted),
                       picoamps(simulated), fmt::format("{:+.4f}", (predicted - simulated) / pico),
                       percent(predicted, simulated), picoamps(current_bound(simulated)));
}

WorstError worst_of(const std::vector<StateComparison>& states, bool stack)
{
    WorstError worst;
    double largest = -1;
    for (std::size_t index = 0; index < states.size(); ++index) {
        const StateComparison& state = states[index];
        if (!state.compared)
            continue;
        const double predicted = stack ? state.prediction.stack : state.prediction.gate;
        const double simulated = stack ? state.simulated.stack : state.simulated.gate;
        const double ratio = std::fabs(predicted - simulated) / current_bound(simulated);
        if (ratio > largest) {
            largest = ratio;
            worst = {true, index, predicted, simulated};
        }
    }
    return worst;
}

std::string worst_line(const std::string& what, const WorstError& worst, const std::vector<StateComparison>& states)
{
    if (!worst.found)
        return "worst " + what + " error: none, no state was compared\n";
    const StateComparison& state = states[worst.index];
    return fmt::format("worst {} error: {} pA ({}) of {} pA, {} {}\n", what,
                       fmt::format("{:+.4f}", (worst.predicted - worst.simulated) / pico),
                       percent(worst.predicted, worst.simulated), picoamps(worst.simulated), state.cell,
                       state.prediction.when);
}

std::vector<std::string> names_of(const StageContext& context)
{
    std::vector<std::string> cells;
    for (const StagedCell* cell : context.cells)
        cells.push_back(cell->cell);
    return cells;
}

class ModelStage : public Stage {
public:
    explicit ModelStage(const SolverOptions& options) : options_(options) {}

    std::string name() const override { return "model"; }
    Role role() const override { return Role::report; }

    // the device sweep and the gate sweep of every geometry of the corner's cells
    std::vector<JobGroup> jobs(const StageContext& context) const override
    {
        Netlist netlist = read_netlist(context.kit_netlist);
        JobGroup device, gate;
        try {
            std::vector<SweptDevice> devices = swept_devices(netlist, names_of(context));
            device.jobs.push_back(device_sweep_job(devices, context.corner, context.decks));
            gate.jobs.push_back(gate_sweep_job(devices, context.corner, context.decks));
        } catch (const Error& fault) {
            device.jobs.clear();
            gate.jobs.clear();
            device.error = gate.error = fault.what();
        }
        return {device, gate};
    }

    Report judge(const StageContext& context, const std::vector<JobResult>& results) const override
    {
        const Corner& corner = context.corner;
        Netlist netlist = read_netlist(context.kit_netlist);
        std::vector<SweptDevice> devices = swept_devices(netlist, names_of(context));
        std::vector<std::string> failures;
        std::vector<DeviceFit> fits;
        const JobResult& device = results.at(0);
        if (!device.ok)
            failures.push_back("the device sweep did not run: " + device.error);
        else
            try {
                fits = fit_devices(devices, corner, device.rows);
            } catch (const Error& fault) {
                failures.push_back(fault.what());
            }
        std::map<DeviceKey, GateLaw> laws;
        const JobResult& gate = results.at(1);
        if (!gate.ok)
            failures.push_back("the gate sweep did not run: " + gate.error);
        else
            try {
                laws = read_gate_sweep(devices, corner, gate.rows);
            } catch (const Error& fault) {
                failures.push_back(fault.what());
            }
        std::map<DeviceKey, DeviceFit> by_key;
        for (const DeviceFit& fit : fits) {
            by_key[fit.key] = fit;
            if (!fit.ok)
                failures.push_back(fit.key.name() + " has no fit: " + fit.error);
        }

        std::vector<StateComparison> states;
        for (const StagedCell* staged : context.cells) {
            const Subckt& cell = netlist.cell(staged->cell);
            const CellResult& record = staged->result;
            if (record.inputs != cell.inputs)
                throw Error(staged->cell + " at " + corner.name + ": the staged record's inputs differ from the "
                            "kit netlist's");
            for (unsigned index = 0; index < state_count(cell.inputs.size()); ++index) {
                StatePrediction prediction = predict_state(cell, index, corner.vdd, corner.temperature, by_key, laws,
                                                           options_);
                SimulatedState simulated = simulated_state(cell, prediction, record.state(index));
                states.push_back(compare_state(cell.name, corner.name, prediction, simulated));
            }
        }
        return model_corner_report(corner, fits, states, failures);
    }

private:
    SolverOptions options_;
};

}

double current_bound(double simulated)
{
    return std::max(model_relative * std::fabs(simulated), model_floor_amps);
}

bool current_within(double predicted, double simulated)
{
    return std::fabs(predicted - simulated) <= current_bound(simulated);
}

bool node_within(double predicted, double simulated)
{
    return std::fabs(predicted - simulated) <= model_node_volts;
}

SimulatedState simulated_state(const Subckt& cell, const StatePrediction& prediction, const StateResult& state)
{
    SimulatedState simulated;
    simulated.power = state.power;
    auto find = [&](const std::string& name) -> const DeviceOperatingPoint* {
        auto found = std::find_if(state.devices.begin(), state.devices.end(),
                                  [&](const DeviceOperatingPoint& point) { return point.name == name; });
        if (found == state.devices.end()) {
            if (simulated.error.empty())
                simulated.error = "ngspice gives no operating point of " + name;
            return nullptr;
        }
        return &*found;
    };

    for (const StackTerm& term : prediction.stack_terms)
        if (const DeviceOperatingPoint* point = find(term.device))
            simulated.stack += std::fabs(point->ids);
    for (const Device& device : cell.devices)
        if (const DeviceOperatingPoint* point = find(device.name))
            simulated.gate += std::fabs(point->igs) + std::fabs(point->igd) + std::fabs(point->igb);
    for (const StagePrediction& stage : prediction.stages)
        for (const std::string& net : stage.solved) {
            auto found = state.nets.find(net);
            if (found == state.nets.end()) {
                if (simulated.error.empty())
                    simulated.error = "the leakage run gives no voltage of " + net;
                continue;
            }
            simulated.nodes[net] = found->second;
        }
    if (!simulated.error.empty())
        return simulated;
    simulated.ok = true;
    if (prediction.reference_ioff > 0) {
        simulated.factored = true;
        simulated.stack_factor = simulated.stack / prediction.reference_ioff;
    }
    return simulated;
}

StateComparison compare_state(const std::string& cell, const std::string& corner, const StatePrediction& prediction,
                              const SimulatedState& simulated)
{
    StateComparison comparison;
    comparison.cell = cell;
    comparison.corner = corner;
    comparison.prediction = prediction;
    comparison.simulated = simulated;
    if (prediction.outcome != Outcome::predicted) {
        comparison.misses.push_back(outcome_name(prediction.outcome) + ", " + prediction.reason);
        return comparison;
    }
    if (!simulated.ok) {
        comparison.misses.push_back("not compared, " + simulated.error);
        return comparison;
    }
    comparison.compared = true;
    if (!current_within(prediction.stack, simulated.stack))
        comparison.misses.push_back(current_miss("stack current", prediction.stack, simulated.stack));
    if (!current_within(prediction.gate, simulated.gate))
        comparison.misses.push_back(current_miss("gate current", prediction.gate, simulated.gate));
    for (const auto& [net, volts] : prediction.nodes) {
        double measured = simulated.nodes.at(net);
        if (!node_within(volts, measured))
            comparison.misses.push_back(fmt::format("{} {:.4f} V against ngspice's {:.4f} V, {:+.1f} mV, bound {:g} mV",
                                                    net, volts, measured, (volts - measured) / 1e-3,
                                                    model_node_volts / 1e-3));
    }
    return comparison;
}

WorstError worst_stack_error(const std::vector<StateComparison>& states)
{
    return worst_of(states, true);
}

WorstError worst_gate_error(const std::vector<StateComparison>& states)
{
    return worst_of(states, false);
}

Report model_corner_report(const Corner& corner, const std::vector<DeviceFit>& fits,
                           const std::vector<StateComparison>& states, const std::vector<std::string>& failures)
{
    Report report;
    std::size_t predicted = 0, compared = 0, missed = 0;
    std::vector<std::string> cells;
    for (const StateComparison& state : states) {
        predicted += state.prediction.outcome == Outcome::predicted ? 1 : 0;
        compared += state.compared ? 1 : 0;
        missed += state.misses.empty() ? 0 : 1;
        if (std::find(cells.begin(), cells.end(), state.cell) == cells.end())
            cells.push_back(state.cell);
    }

    std::string text = fmt::format("stack model at {}: {}, VDD {:g} V, {:g} degC, {} cells, {} states, {} predicted, "
                                   "{} compared with ngspice, {} missed\n",
                                   corner.name, corner.section, corner.vdd, corner.temperature, cells.size(),
                                   states.size(), predicted, compared, missed);
    text += fmt::format("a state misses when its stack or gate current is off by more than {:g}% or {:g} pA, "
                        "whichever is larger, or an inner node by more than {:g} mV; the misses are listed and do "
                        "not fail the run\n\n",
                        100 * model_relative, model_floor_amps / pico, model_node_volts / 1e-3);

    // failures of the stage itself
    if (!failures.empty()) {
        text += "failures\n";
        for (const std::string& failure : failures) {
            Item& item = add_item(report, "model", "", corner.name, "", "device fit", "");
            item.message = "model " + corner.name + ": " + failure;
            text += "  " + failure + "\n";
        }
        text += "\n";
    }

    // fitted devices
    std::vector<std::vector<std::string>> rows{{"device", "points", "ioff (pA)", "S (mV/decade)", "eta", "k_gamma",
                                                "rms log10", "gate on (pA)", "gate off (pA)"}};
    for (const DeviceFit& fit : fits) {
        if (!fit.ok) {
            rows.push_back({fit.key.name(), std::to_string(fit.points), "no fit: " + fit.error});
            continue;
        }
        rows.push_back({fit.key.name(), std::to_string(fit.points), picoamps(fit.ioff),
                        fmt::format("{:.2f}", fit.swing / 1e-3), fmt::format("{:.4f}", fit.eta),
                        fmt::format("{:.4f}", fit.k_gamma), fmt::format("{:.4f}", fit.residual),
                        picoamps(fit.gate_on), picoamps(fit.gate_off)});
    }
    text += "fitted devices at " + corner.name + "\n" + text_columns(rows, "  ") + "\n";

    // cells
    std::vector<std::string> misses;
    for (const std::string& cell : cells) {
        std::vector<std::vector<std::string>> table{
            {"state", "stack model (pA)", "ngspice (pA)", "error", "gate model (pA)", "ngspice (pA)", "error",
             "power model (pW)", "ngspice (pW)", "factor model", "ngspice", "solve", "miss"}};
        std::vector<std::vector<std::string>> nodes;
        for (const StateComparison& state : states) {
            if (state.cell != cell)
                continue;
            const StatePrediction& prediction = state.prediction;
            const SimulatedState& simulated = state.simulated;
            const bool valued = prediction.outcome == Outcome::predicted;
            std::string solve = outcome_name(prediction.outcome);
            if (valued) {
                solve.clear();
                for (const StagePrediction& stage : prediction.stages) {
                    if (stage.solved.empty())
                        continue;
                    std::string method = method_name(stage.solution.method);
                    if (stage.solution.from_closed_form && stage.solution.method != Method::closed_form)
                        method = "closed form, " + method;
                    if (stage.solution.newton_failed)
                        method = "Newton failed, bisection";
                    if (solve.find(method) == std::string::npos)
                        solve += (solve.empty() ? "" : "; ") + method;
                }
                if (solve.empty())
                    solve = "held";
            }
            auto or_dash = [](bool shown, const std::string& text) { return shown ? text : std::string("-"); };
            table.push_back({prediction.when, or_dash(valued, picoamps(prediction.stack)),
                             or_dash(simulated.ok, picoamps(simulated.stack)),
                             or_dash(state.compared, percent(prediction.stack, simulated.stack)),
                             or_dash(valued, picoamps(prediction.gate)), or_dash(simulated.ok, picoamps(simulated.gate)),
                             or_dash(state.compared, percent(prediction.gate, simulated.gate)),
                             or_dash(valued, fmt::format("{:.4f}", prediction.power / pico)),
                             fmt::format("{:.4f}", simulated.power / pico),
                             or_dash(valued && prediction.reference_ioff > 0,
                                     fmt::format("{:.4f}", prediction.stack_factor)),
                             or_dash(simulated.ok && simulated.factored, fmt::format("{:.4f}", simulated.stack_factor)),
                             solve, state.misses.empty() ? "" : "MISS"});

            std::string inner;
            for (const auto& [net, volts] : prediction.nodes) {
                auto measured = simulated.nodes.find(net);
                inner += fmt::format("  {} {:.4f}", net, volts);
                if (measured != simulated.nodes.end())
                    inner += fmt::format(" {:.4f} ({:+.1f} mV)", measured->second, (volts - measured->second) / 1e-3);
            }
            if (!inner.empty())
                nodes.push_back({prediction.when + inner});

            // items
            const std::string where = cell + " " + corner.name + " " + prediction.when;
            for (const std::string& miss : state.misses)
                misses.push_back(where + ": " + miss);
            if (!state.compared) {
                Item& item = add_item(report, "model", cell, corner.name, prediction.when, "stack current", "A");
                item.judged = false;
                item.message = "model " + where + ": " + state.misses.front();
            } else {
                auto add = [&](const std::string& what, const std::string& unit, double written, double measured,
                               double bound, bool pass) {
                    Item& item = add_item(report, "model", cell, corner.name, prediction.when, what, unit);
                    item.written = written;
                    item.measured = measured;
                    item.bound = bound;
                    item.judged = false;
                    item.pass = pass;
                    if (!pass)
                        item.message = "model " + where + ": " + what + " misses";
                };
                add("stack current", "A", prediction.stack, simulated.stack, current_bound(simulated.stack),
                    current_within(prediction.stack, simulated.stack));
                add("gate current", "A", prediction.gate, simulated.gate, current_bound(simulated.gate),
                    current_within(prediction.gate, simulated.gate));
                for (const auto& [net, volts] : prediction.nodes)
                    add("node " + net, "V", volts, simulated.nodes.at(net), model_node_volts,
                        node_within(volts, simulated.nodes.at(net)));
            }

            StackFactor& factor = report.stack_factors.emplace_back();
            factor.cell = cell;
            factor.corner = corner.name;
            factor.state = prediction.when;
            factor.predicted = valued && prediction.reference_ioff > 0;
            factor.model = prediction.stack_factor;
            factor.simulated = simulated.ok && simulated.factored;
            factor.spice = simulated.stack_factor;
        }
        text += cell + "\n" + text_columns(table, "  ");
        if (!nodes.empty())
            text += "  inner nodes (V), model, ngspice and the difference\n" + text_columns(nodes, "    ");
        text += "\n";
    }

    text += fmt::format("misses at {}\n", corner.name);
    if (misses.empty())
        text += "  none\n";
    for (const std::string& miss : misses)
        text += "  " + miss + "\n";
    text += "\n";

    text += worst_line("stack current", worst_stack_error(states), states);
    text += worst_line("gate current", worst_gate_error(states), states);
    report.texts.emplace_back("model_" + corner.name + ".txt", text);
    return report;
}

std::shared_ptr<const Stage> model_stage()
{
    return model_stage(SolverOptions{});
}

std::shared_ptr<const Stage> model_stage(const SolverOptions& options)
{
    return std::make_shared<ModelStage>(options);
}

}
