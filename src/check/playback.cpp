#include "check/check.hpp"
#include "check/stage.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>

#include <fmt/format.h>
#include <kainjow/mustache.hpp>

#include "common/error.hpp"
#include "kit/netlist.hpp"
#include "liberty/expr.hpp"
#include "logic/logic.hpp"
#include "spice/cache.hpp"
#include "spice/render.hpp"

namespace udl {

using kainjow::mustache::data;

namespace {

bool agrees(double a, double b)
{
    return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::fabs(b));
}

std::string node_of(const std::string& pin)
{
    std::string node = pin;
    for (char& c : node)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return node;
}

// leakage_power group and state
struct PlayedState {
    const Group* group = nullptr;
    std::string when;
    unsigned index = 0;
};

std::vector<PlayedState> played_states(const Group& cell, const std::vector<std::string>& inputs)
{
    std::vector<PlayedState> states;
    std::map<unsigned, std::string> seen;
    for (const Group* leakage : cell.children("leakage_power")) {
        std::vector<unsigned> held = states_of(*leakage, inputs);
        const Attribute* when = leakage->attribute("when");
        std::string place = at(leakage->file, when->line);
        if (held.size() != 1)
            throw Error(place + ": when \"" + when->values[0] + "\" holds for " + std::to_string(held.size()) +
                        " input states of " + cell.name() + ", not one");
        auto [previous, fresh] = seen.emplace(held.front(), when->values[0]);
        if (!fresh)
            throw Error(place + ": when \"" + when->values[0] + "\" and \"" + previous->second +
                        "\" hold for the same input state of " + cell.name());
        states.push_back({leakage, when->values[0], held.front()});
    }
    if (states.empty())
        throw Error(at(cell.file, cell.line) + ": cell " + cell.name() + " has no leakage_power group");
    return states;
}

std::vector<std::string> source_names(const std::vector<std::string>& inputs)
{
    std::vector<std::string> names = {"VDD", "VSS"};
    names.insert(names.end(), inputs.begin(), inputs.end());
    return names;
}

std::string pico(double value, const char* unit)
{
    return fmt::format("{:.4g} {}", value * 1e12, unit);
}

}

const Corner& corner_of(const Group& library, const std::vector<Corner>& corners)
{
    const Attribute* fallback = library.attribute("default_operating_conditions");
    if (!fallback || fallback->values.size() != 1)
        throw Error(at(library.file, library.line) + ": library " + library.name() +
                    " has no default_operating_conditions");
    std::string name = fallback->values[0];

    const Group* conditions = library.child("operating_conditions", name);
    if (!conditions)
        throw Error(at(library.file, fallback->line) + ": default_operating_conditions " + name +
                    " names no operating_conditions group");

    auto corner = std::find_if(corners.begin(), corners.end(), [&](const Corner& c) { return c.name == name; });
    if (corner == corners.end()) {
        std::string known;
        for (const Corner& c : corners)
            known += (known.empty() ? "" : ", ") + c.name;
        throw Error(at(conditions->file, conditions->line) + ": operating_conditions " + name +
                    " is not a corner of the configuration (" + (known.empty() ? "none" : known) + ")");
    }

    double voltage = conditions->number("voltage");
    double temperature = conditions->number("temperature");
    if (!agrees(voltage, corner->vdd))
        throw Error(at(conditions->file, conditions->attribute("voltage")->line) + ": operating_conditions " + name +
                    fmt::format(" has voltage {} V, the corner has {} V", voltage, corner->vdd));
    if (!agrees(temperature, corner->temperature))
        throw Error(at(conditions->file, conditions->attribute("temperature")->line) + ": operating_conditions " +
                    name + fmt::format(" has temperature {} C, the corner has {} C", temperature, corner->temperature));
    return *corner;
}

std::string instance_nodes(const Group& cell, const std::vector<std::string>& inputs,
                           const std::filesystem::path& kit_netlist)
{
    Netlist netlist = read_netlist(kit_netlist);
    const Subckt& subckt = netlist.cell(cell.name());

    for (const std::string& input : inputs)
        if (std::find(subckt.ports.begin(), subckt.ports.end(), input) == subckt.ports.end())
            throw Error(at(cell.file, cell.line) + ": input pin " + input + " of " + cell.name() +
                        " is not a port of the subcircuit at " + at(kit_netlist.string(), subckt.line));

    std::string nodes;
    for (const std::string& port : subckt.ports) {
        std::string node = port == subckt.power ? "vdd" : port == subckt.ground ? "vss" : node_of(port);
        nodes += (nodes.empty() ? "" : " ") + node;
    }
    return nodes;
}

Job playback_job(const Group& library, const std::filesystem::path& kit_netlist,
                 const std::vector<Corner>& corners, const DeckSettings& settings)
{
    const Group& cell = only_cell(library);
    const Corner& corner = corner_of(library, corners);
    std::vector<std::string> inputs = input_pins(cell);
    std::vector<PlayedState> states = played_states(cell, inputs);
    std::vector<std::string> sources = source_names(inputs);
    std::filesystem::path netlist = std::filesystem::absolute(kit_netlist);

    Job job;
    job.kind = "playback";
    job.cell = cell.name();
    job.corner = corner.name;
    job.max_steps = settings.limits.max_steps;

    data deck;
    deck.set("cell", cell.name());
    deck.set("corner", corner.name);
    deck.set("section", corner.section);
    deck.set("netlist", pdk_path(netlist));
    deck.set("nodes", instance_nodes(cell, inputs, netlist));
    deck.set("vdd", spice_number(corner.vdd));
    deck.set("temperature", spice_number(corner.temperature));
    deck.set("itl1", std::to_string(settings.limits.itl1));
    deck.set("itl2", std::to_string(settings.limits.itl2));
    deck.set("itl4", std::to_string(settings.limits.itl4));

    data input_list{data::type::list};
    for (const std::string& input : inputs) {
        data item;
        item.set("node", node_of(input));
        input_list.push_back(item);
    }
    deck.set("inputs", input_list);

    std::string power;
    data source_list{data::type::list};
    for (const std::string& name : sources) {
        std::string node = name == "VDD" ? "vdd" : name == "VSS" ? "vss" : node_of(name);
        power += (power.empty() ? "" : " + ") + fmt::format("v({0})*i(v{0})", node);
        data item;
        item.set("name", name);
        item.set("node", node);
        source_list.push_back(item);
    }
    deck.set("power", power);
    deck.set("sources", source_list);

    data state_list{data::type::list};
    for (const PlayedState& state : states) {
        if (!settings.states.empty() &&
            std::find(settings.states.begin(), settings.states.end(), state.index) == settings.states.end())
            continue;
        data drives{data::type::list};
        for (std::size_t i = 0; i < inputs.size(); ++i) {
            bool high = level(state.index, i, inputs.size());
            data drive;
            drive.set("node", node_of(inputs[i]));
            drive.set("from", spice_number(high ? 0 : corner.vdd));
            drive.set("to", spice_number(high ? corner.vdd : 0));
            drives.push_back(drive);
        }
        data item;
        item.set("index", std::to_string(state.index));
        item.set("drives", drives);
        state_list.push_back(item);

        ExpectedRow row;
        row.tags = {{"state", std::to_string(state.index)}};
        row.values = {"p_early", "p_late", "steps"};
        for (const std::string& name : sources)
            row.values.push_back("i_" + name);
        row.label = "state " + state.when;
        job.expected.push_back(row);
    }
    deck.set("states", state_list);

    job.deck = render_template(settings.templates / "playback.sp", deck);
    return job;
}

Report playback_judge(const Group& library, const std::vector<DatasheetRow>& datasheet,
                      const JobResult& result, const std::vector<Corner>& corners)
{
    Report report;
    std::string cell_name = library.name();
    std::string corner_name;

    auto add = [&](const std::string& state, const std::string& what) -> Item& {
        bool source = what != "power" && what != "settle" && what != "library";
        return add_item(report, "playback", cell_name, corner_name, state, what, source ? "A" : "W");
    };

    try {
        const Group& cell = only_cell(library);
        cell_name = cell.name();
        const Corner& corner = corner_of(library, corners);
        corner_name = corner.name;
        std::vector<std::string> inputs = input_pins(cell);
        std::vector<PlayedState> states = played_states(cell, inputs);
        double unit = leakage_unit(library);
        std::string prefix = "playback " + cell_name + " " + corner_name;

        // datasheet rows of this cell
        std::map<std::pair<unsigned, std::string>, std::vector<const DatasheetRow*>> rows;
        std::map<std::string, std::vector<unsigned>> decoded;
        for (const DatasheetRow& row : datasheet) {
            if (row.cell != cell_name || row.corner != corner_name || row.source == "total")
                continue;
            auto found = decoded.find(row.state);
            if (found == decoded.end()) {
                std::vector<unsigned> held;
                try {
                    BoolExpr expression = BoolExpr::parse(row.state, "datasheet line " + std::to_string(row.line));
                    std::set<std::string> names = expression.variables();
                    bool known = std::all_of(names.begin(), names.end(), [&](const std::string& name) {
                        return std::find(inputs.begin(), inputs.end(), name) != inputs.end();
                    });
                    if (known)
                        for (unsigned state = 0; state < (1u << inputs.size()); ++state)
                            if (expression.eval(levels(state, inputs)))
                                held.push_back(state);
                } catch (const Error&) {
                    held.clear();
                }
                found = decoded.emplace(row.state, held).first;
            }
            if (found->second.size() == 1)
                rows[{found->second.front(), row.source}].push_back(&row);
        }

        for (const PlayedState& state : states) {
            std::string label = prefix + " when \"" + state.when + "\"";
            if (!result.ok) {
                Item& item = add(state.when, "power");
                item.message = label + ": the playback run failed: " + result.error;
                continue;
            }

            std::vector<const Row*> found;
            for (const Row& row : result.rows) {
                auto tag = row.tags.find("state");
                if (tag != row.tags.end() && tag->second == std::to_string(state.index))
                    found.push_back(&row);
            }
            if (found.size() != 1) {
                Item& item = add(state.when, "power");
                item.message = label + ": " + std::to_string(found.size()) + " result rows, expected one";
                continue;
            }
            const Row& row = *found.front();
            auto value = [&](const std::string& key, double& out) {
                auto entry = row.values.find(key);
                if (entry == row.values.end() || !std::isfinite(entry->second))
                    return false;
                out = entry->second;
                return true;
            };

            // settle on total power
            double early = 0, late = 0;
            if (!value("p_early", early) || !value("p_late", late)) {
                Item& item = add(state.when, "power");
                item.message = label + ": the result row has no p_early or p_late";
                continue;
            }
            {
                Item& item = add(state.when, "settle");
                item.written = early;
                item.measured = late;
                item.bound = std::max(0.005 * std::fabs(late), 0.1e-12 * corner.vdd);
                item.pass = settled(early, late, corner.vdd);
                if (!item.pass)
                    item.message = label + ": not settled, " + pico(early, "pW") + " over 3-4 ms against " +
                                   pico(late, "pW") + " over 4-5 ms";
            }

            // written power
            {
                double written = state.group->number("value") * unit;
                double floor = playback_floor_amps * corner.vdd;
                Item& item = add(state.when, "power");
                item.written = written;
                item.measured = late;
                item.bound = std::max(playback_relative * std::fabs(late), floor);
                item.pass = within_bound(written, late, floor);
                if (!item.pass)
                    item.message = label + ": power " + pico(written, "pW") + " written, " + pico(late, "pW") +
                                   " played back, bound " + pico(item.bound, "pW");
            }

            // datasheet current of each source
            for (const std::string& source : source_names(inputs)) {
                Item& item = add(state.when, source);
                double branch = 0;
                if (!value("i_" + source, branch)) {
                    item.message = label + ": the result row has no current of " + source;
                    continue;
                }
                double delivered = -branch;
                item.measured = delivered;
                item.bound = std::max(playback_relative * std::fabs(delivered), playback_floor_amps);
                const auto& matches = rows[{state.index, source}];
                if (matches.size() != 1) {
                    item.message = label + ": " + std::to_string(matches.size()) + " datasheet rows for source " +
                                   source + ", expected one";
                    continue;
                }
                item.written = matches.front()->current;
                item.pass = within_bound(item.written, delivered, playback_floor_amps);
                if (!item.pass)
                    item.message = label + ": " + source + " delivers " + pico(item.written, "pA") +
                                   " in the datasheet, " + pico(delivered, "pA") + " played back, bound " +
                                   pico(item.bound, "pA");
            }
        }
    } catch (const Error& error) {
        Item& item = add("", "library");
        item.message = "playback " + cell_name + (corner_name.empty() ? "" : " " + corner_name) + ": " + error.what();
    }
    return report;
}

namespace {

class PlaybackStage : public Stage {
public:
    std::string name() const override { return "playback"; }
    Role role() const override { return Role::gate; }

    std::vector<JobGroup> jobs(const StageContext& context) const override
    {
        std::vector<JobGroup> groups;
        for (const StagedCell* cell : context.cells) {
            unsigned states = state_count(cell->result.inputs.size());
            try {
                groups.push_back(per_state(context.decks, states, [&](const DeckSettings& decks) {
                    return playback_job(cell->library, context.kit_netlist, context.corners, decks);
                }));
            } catch (const Error& fault) {
                JobGroup& group = groups.emplace_back();
                group.error = fault.what();
            }
        }
        return groups;
    }

    Report judge(const StageContext& context, const std::vector<JobResult>& results) const override
    {
        return judge_each(context, results, [&](const StagedCell& cell, const JobResult& result) {
            return playback_judge(cell.library, cell.datasheet, result, context.corners);
        });
    }
};

}

std::shared_ptr<const Stage> playback_stage()
{
    return std::make_shared<PlaybackStage>();
}

}
