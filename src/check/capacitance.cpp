#include "check/check.hpp"
#include "check/stage.hpp"

#include <cctype>
#include <cmath>
#include <map>
#include <sstream>
#include <utility>

#include <fmt/format.h>
#include <kainjow/mustache.hpp>

#include "common/error.hpp"
#include "logic/logic.hpp"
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
constexpr double max_step_seconds = 2e-12;

std::string node_of(const std::string& pin)
{
    std::string node = pin;
    for (char& c : node)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return node;
}

std::string side_label(unsigned side, std::size_t pin, const std::vector<std::string>& inputs)
{
    std::string when = side_when(side, pin, inputs);
    return when.empty() ? "no side inputs" : when;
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

}

Job capacitance_playback_job(const Group& library, const std::filesystem::path& kit_netlist,
                             const std::vector<Corner>& corners, const DeckSettings& settings)
{
    const Group& cell = only_cell(library);
    const Corner& corner = corner_of(library, corners);
    std::vector<std::string> inputs = input_pins(cell);
    std::filesystem::path netlist = std::filesystem::absolute(kit_netlist);
    std::string nodes = instance_nodes(cell, inputs, netlist);

    Job job;
    job.kind = "capacitance_playback";
    job.cell = cell.name();
    job.corner = corner.name;
    job.max_steps = settings.limits.max_steps;

    std::string vdd = spice_number(corner.vdd);
    std::string step = fmt::format("0 0 {} 0 {} {} {} {} {} 0", spice_number(rise_start),
                                   spice_number(rise_start + edge_seconds), vdd, spice_number(fall_start), vdd,
                                   spice_number(fall_start + edge_seconds));

    data deck;
    deck.set("cell", cell.name());
    deck.set("corner", corner.name);
    deck.set("section", corner.section);
    deck.set("netlist", netlist.string());
    deck.set("vdd", vdd);
    deck.set("temperature", spice_number(corner.temperature));
    deck.set("itl1", std::to_string(settings.limits.itl1));
    deck.set("itl2", std::to_string(settings.limits.itl2));
    deck.set("itl4", std::to_string(settings.limits.itl4));
    deck.set("step", step);
    deck.set("ohms", spice_number(series_ohms));
    deck.set("stop", spice_number(fall_start + window_seconds));
    deck.set("max_step", spice_number(max_step_seconds));
    deck.set("rise_from", spice_number(rise_start));
    deck.set("rise_to", spice_number(rise_start + window_seconds));
    deck.set("fall_from", spice_number(fall_start));
    deck.set("fall_to", spice_number(fall_start + window_seconds));

    data copies{data::type::list};
    int count = 0;
    for (std::size_t pin = 0; pin < inputs.size(); ++pin) {
        for (unsigned side : sides_of(pin, inputs.size())) {
            std::string copy = "c" + std::to_string(count++);

            data levels{data::type::list};
            for (std::size_t i = 0; i < inputs.size(); ++i) {
                if (i == pin)
                    continue;
                data item;
                item.set("node", node_of(inputs[i]) + "_" + copy);
                item.set("volts", level(side, i, inputs.size()) ? vdd : std::string("0"));
                levels.push_back(item);
            }

            data item;
            item.set("copy", copy);
            item.set("pin", inputs[pin]);
            item.set("side", std::to_string(side));
            item.set("drive", copy + "_drive");
            item.set("pin_node", node_of(inputs[pin]) + "_" + copy);
            item.set("nodes", copy_nodes(nodes, copy));
            item.set("levels", levels);
            copies.push_back(item);

            ExpectedRow row;
            row.tags = {{"cell", cell.name()}, {"corner", corner.name}, {"pin", inputs[pin]},
                        {"side", std::to_string(side)}};
            row.values = {"q_rise", "q_fall", "steps"};
            row.label = "pin " + inputs[pin] + " side " + side_label(side, pin, inputs);
            job.expected.push_back(row);
        }
    }
    deck.set("copies", copies);

    job.deck = render_template(settings.templates / "playback_capacitance.sp", deck);
    return job;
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

        for (std::size_t pin = 0; pin < inputs.size(); ++pin) {
            const std::string& name = inputs[pin];
            std::string label = prefix + " pin " + name;

            // mean over the sides
            std::string problem;
            if (!result.ok)
                problem = "the run failed: " + result.error;
            double rise = 0;
            double fall = 0;
            std::vector<unsigned> sides = sides_of(pin, inputs.size());
            for (unsigned side : sides) {
                if (!problem.empty())
                    break;
                std::string where = "side " + side_label(side, pin, inputs);
                const auto& rows = found[{name, std::to_string(side)}];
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
                double side_rise = q_rise->second / corner.vdd;
                double side_fall = -q_fall->second / corner.vdd;
                if (!(side_rise > 0) || !(side_fall > 0)) {
                    problem = fmt::format("capacitance is not positive at {} (rise {:.4g} fF, fall {:.4g} fF)", where,
                                          side_rise * 1e15, side_fall * 1e15);
                    break;
                }
                rise += side_rise / sides.size();
                fall += side_fall / sides.size();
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
        for (const StagedCell* cell : context.cells)
            groups.push_back(per_state(context.decks, 1, [&](const DeckSettings& decks) {
                return capacitance_playback_job(cell->library, context.kit_netlist, context.corners, decks);
            }));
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
