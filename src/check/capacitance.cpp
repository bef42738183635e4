#include "check/check.hpp"
#include "check/stage.hpp"

#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <utility>

#include <fmt/format.h>
#include <kainjow/mustache.hpp>

#include "common/error.hpp"
#include "liberty/expr.hpp"
#include "logic/logic.hpp"
#include "spice/cache.hpp"
#include "spice/render.hpp"

namespace udl {

using kainjow::mustache::data;

namespace {

// pin step
constexpr double rise_start = 0.5e-9;
constexpr double fall_start = 2.5e-9;
constexpr double edge_seconds = 10e-12;
constexpr double window_seconds = 2e-9;
constexpr double series_ohms = 10e3;
constexpr double step_seconds = 1e-12;
constexpr double edge_step = 2e-12;
constexpr double step_growth = 1.5;
constexpr double widest_step = 100e-12;

std::string node_of(const std::string& pin)
{
    std::string node = pin;
    for (char& c : node)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return node;
}

// suffixed nodes, shared supplies
std::string copy_nodes(const std::string& nodes, const std::string& copy)
{
    std::istringstream words(nodes);
    std::string result;
    for (std::string node; words >> node;)
        result += (result.empty() ? "" : " ") + (node == "vdd" || node == "vss" ? node : node + "_" + copy);
    return result;
}

// a stepped pin and the input states it is stepped in
struct SteppedPin {
    std::string name;
    std::size_t input = 0;            // index, for an input
    bool output = false;
    std::vector<unsigned> states;     // sides of an input, or the states where the output floats
};

std::string state_label(const SteppedPin& pin, unsigned state, const std::vector<std::string>& inputs)
{
    if (pin.output)
        return "state " + when_string(state, inputs);
    std::string when = side_when(state, pin.input, inputs);
    return "side " + (when.empty() ? std::string("no side inputs") : when);
}

// states where the written three_state holds, every input named
std::vector<unsigned> driver_off_states(const Group& pin, const std::vector<std::string>& inputs)
{
    const Attribute* condition = pin.attribute("three_state");
    std::string place = at(pin.file, condition->line);
    if (condition->values.size() != 1)
        throw Error(place + ": three_state of pin " + pin.name() + " is not one string");
    BoolExpr expression = BoolExpr::parse(condition->values[0], place);
    std::set<std::string> known(inputs.begin(), inputs.end());
    for (const std::string& name : expression.variables())
        if (!known.count(name))
            throw Error(place + ": three_state \"" + condition->values[0] + "\" names " + name +
                        ", which is not an input pin");

    std::vector<unsigned> states;
    for (unsigned state = 0; state < state_count(inputs.size()); ++state)
        if (expression.eval(levels(state, inputs)))
            states.push_back(state);
    if (states.empty())
        throw Error(place + ": three_state \"" + condition->values[0] + "\" of pin " + pin.name() +
                    " is never true, so the output cannot be stepped with its driver off");
    return states;
}

// inputs in Liberty order, then each three-state output
std::vector<SteppedPin> stepped_pins(const Group& cell, const std::vector<std::string>& inputs)
{
    std::vector<SteppedPin> pins;
    for (std::size_t input = 0; input < inputs.size(); ++input)
        pins.push_back({inputs[input], input, false, sides_of(input, inputs.size())});
    for (const Group* pin : cell.children("pin"))
        if (pin->value("direction") != "input" && pin->attribute("three_state"))
            pins.push_back({pin->name(), 0, true, driver_off_states(*pin, inputs)});
    return pins;
}

Job pin_job(const SteppedPin& pin, const std::string& cell, const Corner& corner,
            const std::vector<std::string>& inputs, const std::string& nodes, const data& common,
            const DeckSettings& settings)
{
    Job job;
    job.kind = "capacitance_playback";
    job.cell = cell;
    job.corner = corner.name;
    job.max_steps = settings.limits.max_steps;

    std::string vdd = spice_number(corner.vdd);
    data copies{data::type::list};
    int count = 0;
    for (unsigned state : pin.states) {
        std::string copy = "c" + std::to_string(count++);

        data levels{data::type::list};
        for (std::size_t i = 0; i < inputs.size(); ++i) {
            if (!pin.output && i == pin.input)
                continue;
            data item;
            item.set("node", node_of(inputs[i]) + "_" + copy);
            item.set("volts", level(state, i, inputs.size()) ? vdd : std::string("0"));
            levels.push_back(item);
        }

        data item;
        item.set("copy", copy);
        item.set("pin", pin.name);
        item.set("side", std::to_string(state));
        item.set("drive", copy + "_drive");
        item.set("pin_node", node_of(pin.name) + "_" + copy);
        item.set("nodes", copy_nodes(nodes, copy));
        item.set("levels", levels);
        copies.push_back(item);

        ExpectedRow row;
        row.tags = {{"cell", cell}, {"corner", corner.name}, {"pin", pin.name}, {"side", std::to_string(state)}};
        row.values = {"q_rise", "q_fall", "steps"};
        row.label = "pin " + pin.name + " " + state_label(pin, state, inputs);
        job.expected.push_back(row);
    }

    data deck = common;
    deck.set("copies", copies);
    job.deck = render_template(settings.templates / "playback_capacitance.sp", deck);
    return job;
}

}

std::vector<Job> capacitance_playback_jobs(const Group& library, const std::filesystem::path& kit_netlist,
                                           const std::vector<Corner>& corners, const DeckSettings& settings)
{
    const Group& cell = only_cell(library);
    const Corner& corner = corner_of(library, corners);
    std::vector<std::string> inputs = input_pins(cell);
    std::vector<SteppedPin> pins = stepped_pins(cell, inputs);
    std::filesystem::path netlist = std::filesystem::absolute(kit_netlist);
    std::string nodes = instance_nodes(cell, inputs, netlist);
    for (const SteppedPin& pin : pins) {
        std::string node = node_of(pin.name);
        std::istringstream words(nodes);
        bool found = false;
        for (std::string word; words >> word && !found;)
            found = word == node;
        if (!found)
            throw Error(at(cell.file, cell.line) + ": pin " + pin.name + " of " + cell.name() +
                        " is not a port of its subcircuit in " + netlist.string());
    }

    std::string vdd = spice_number(corner.vdd);
    std::string step = fmt::format("0 0 {} 0 {} {} {} {} {} 0", spice_number(rise_start),
                                   spice_number(rise_start + edge_seconds), vdd, spice_number(fall_start), vdd,
                                   spice_number(fall_start + edge_seconds));
    double stop = fall_start + window_seconds;

    data deck;
    deck.set("cell", cell.name());
    deck.set("corner", corner.name);
    deck.set("section", corner.section);
    deck.set("netlist", pdk_path(netlist));
    deck.set("vdd", vdd);
    deck.set("temperature", spice_number(corner.temperature));
    deck.set("itl1", std::to_string(settings.limits.itl1));
    deck.set("itl2", std::to_string(settings.limits.itl2));
    deck.set("itl4", std::to_string(settings.limits.itl4));
    deck.set("step", step);
    deck.set("ohms", spice_number(series_ohms));
    deck.set("tran_step", spice_number(step_seconds));
    deck.set("stop", spice_number(stop));
    deck.set("max_step", spice_number(widest_step));
    std::vector<double> edges = edge_times({rise_start, fall_start}, edge_seconds, edge_step, step_growth, widest_step,
                                           stop);
    deck.set("edges", corner_pwl(edges));
    deck.set("rise_from", spice_number(rise_start));
    deck.set("rise_to", spice_number(rise_start + window_seconds));
    deck.set("fall_from", spice_number(fall_start));
    deck.set("fall_to", spice_number(stop));

    std::vector<Job> jobs;
    for (const SteppedPin& pin : pins)
        jobs.push_back(pin_job(pin, cell.name(), corner, inputs, nodes, deck, settings));
    return jobs;
}

Report capacitance_playback_judge(const Group& library, const JobResult& result, const std::vector<Corner>& corners)
{
    Report report;
    std::string cell_name = library.name();
    std::string corner_name;

    auto add = [&](const std::string& pin, const std::string& what) -> Item& {
        return add_item(report, "capacitance", cell_name, corner_name, pin, what, "F");
    };

    try {
        const Group& cell = only_cell(library);
        cell_name = cell.name();
        const Corner& corner = corner_of(library, corners);
        corner_name = corner.name;
        std::vector<std::string> inputs = input_pins(cell);
        double unit = capacitance_unit(library);
        std::string prefix = "capacitance playback " + cell_name + " " + corner_name;

        std::map<std::pair<std::string, std::string>, std::vector<const Row*>> found;
        for (const Row& row : result.rows) {
            auto pin = row.tags.find("pin");
            auto side = row.tags.find("side");
            if (pin != row.tags.end() && side != row.tags.end())
                found[{pin->second, side->second}].push_back(&row);
        }

        for (const SteppedPin& pin : stepped_pins(cell, inputs)) {
            const std::string& name = pin.name;
            std::string label = prefix + " pin " + name + (pin.output ? " with its driver off" : "");

            // mean over the states
            std::string problem;
            if (!result.ok)
                problem = "the run failed: " + result.error;
            double rise = 0;
            double fall = 0;
            for (unsigned state : pin.states) {
                if (!problem.empty())
                    break;
                std::string where = state_label(pin, state, inputs);
                const auto& rows = found[{name, std::to_string(state)}];
                if (rows.size() != 1) {
                    problem = fmt::format("{} result rows at {}, expected one", rows.size(), where);
                    break;
                }
                auto q_rise = rows.front()->values.find("q_rise");
                auto q_fall = rows.front()->values.find("q_fall");
                if (q_rise == rows.front()->values.end() || q_fall == rows.front()->values.end() ||
                    !std::isfinite(q_rise->second) || !std::isfinite(q_fall->second)) {
                    problem = "the result row at " + where + " has no finite q_rise and q_fall";
                    break;
                }
                double state_rise = q_rise->second / corner.vdd;
                double state_fall = -q_fall->second / corner.vdd;
                if (!(state_rise > 0) || !(state_fall > 0)) {
                    problem = fmt::format("capacitance is not positive at {} (rise {:.4g} fF, fall {:.4g} fF)", where,
                                          state_rise * 1e15, state_fall * 1e15);
                    break;
                }
                rise += state_rise / pin.states.size();
                fall += state_fall / pin.states.size();
            }

            const Group* group = cell.child("pin", name);
            const std::pair<const char*, double> attributes[] = {
                {"rise_capacitance", rise}, {"fall_capacitance", fall}, {"capacitance", (rise + fall) / 2}};
            for (const auto& [attribute, measured] : attributes) {
                Item& item = add(name, attribute);
                if (!problem.empty()) {
                    item.message = label + ": " + problem;
                    continue;
                }
                item.measured = measured;
                item.bound = capacitance_relative * std::fabs(measured);
                if (!group->attribute(attribute)) {
                    item.message = label + ": " + at(group->file, group->line) + ": the pin has no " + attribute;
                    continue;
                }
                item.written = group->number(attribute) * unit;
                item.pass = std::isfinite(item.written) && std::fabs(item.written - measured) <= item.bound;
                item.message = fmt::format("{}: {} {:.4g} fF written, {:.4g} fF from the step, bound {:.4g} fF", label,
                                           attribute, item.written * 1e15, measured * 1e15, item.bound * 1e15);
            }
        }
    } catch (const Error& error) {
        Item& item = add("", "library");
        item.message = "capacitance playback " + cell_name + (corner_name.empty() ? "" : " " + corner_name) + ": " +
                       error.what();
    }
    return report;
}


namespace {

class CapacitanceStage : public Stage {
public:
    std::string name() const override { return "capacitance"; }
    Role role() const override { return Role::gate; }

    std::vector<JobGroup> jobs(const StageContext& context) const override
    {
        std::vector<JobGroup> groups;
        for (const StagedCell* cell : context.cells) {
            JobGroup group;
            try {
                group.jobs = capacitance_playback_jobs(cell->library, context.kit_netlist, context.corners,
                                                       context.decks);
            } catch (const Error& fault) {
                group.error = fault.what();
            }
            groups.push_back(std::move(group));
        }
        return groups;
    }

    Report judge(const StageContext& context, const std::vector<JobResult>& results) const override
    {
        return judge_each(context, results, [&](const StagedCell& cell, const JobResult& result) {
            return capacitance_playback_judge(cell.library, result, context.corners);
        });
    }
};

}

std::shared_ptr<const Stage> capacitance_stage()
{
    return std::make_shared<CapacitanceStage>();
}

}
