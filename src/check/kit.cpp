#include "check/check.hpp"
#include "check/stage.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>

#include <fmt/format.h>

#include "common/error.hpp"
#include "liberty/expr.hpp"
#include "logic/logic.hpp"

namespace udl {

namespace {

// beyond +100% in last bin
constexpr int top_bin = 10;

std::string histogram(const std::string& corner, const std::vector<double>& errors, std::size_t states,
                      double middle, const std::vector<std::string>& uncompared)
{
    std::string text = fmt::format("kit comparison {}: {} states, {} matched, ", corner, states, errors.size());
    if (!uncompared.empty())
        text += fmt::format("{} not compared, ", uncompared.size());
    text += fmt::format("median |error| {}\n", errors.empty() ? "none" : fmt::format("{:.1f}%", 100 * middle));

    std::string listed;
    for (const std::string& state : uncompared)
        listed += "  not compared: " + state + ", no kit leakage_power group holds for it\n";
    if (errors.empty())
        return text + listed;

    std::map<int, int> counts;
    for (double error : errors)
        ++counts[std::min(top_bin, static_cast<int>(std::floor(error * 10)))];
    int first = counts.begin()->first;
    int last = counts.rbegin()->first;
    int most = 0;
    for (const auto& [bin, count] : counts)
        most = std::max(most, count);

    for (int bin = first; bin <= last; ++bin) {
        int count = counts.count(bin) ? counts[bin] : 0;
        std::string range = bin == top_bin ? fmt::format("{:>5}% and up  ", 10 * bin)
                                           : fmt::format("{:>5}% to {:>4}%", 10 * bin, 10 * (bin + 1));
        int bar = most > 50 ? (count * 50 + most - 1) / most : count;
        std::string line = fmt::format("  {} {:>4} {}", range, count, std::string(bar, '#'));
        text += line.substr(0, line.find_last_not_of(' ') + 1) + "\n";
    }
    return text + listed;
}

}

KitComparison compare_with_kit(const std::vector<Group>& libraries, const Group& kit_library,
                               const std::string& corner)
{
    KitComparison comparison;
    Report& report = comparison.report;
    std::vector<double> errors;
    std::vector<std::string> uncompared;
    std::size_t cell_rows = 0;

    auto add = [&](const std::string& cell, const std::string& state) -> Item& {
        return add_item(report, "kit", cell, corner, state, "power");
    };

    double kit_unit = 0;
    try {
        kit_unit = leakage_unit(kit_library);
    } catch (const Error& error) {
        add("", "").message = "kit " + corner + ": " + error.what();
    }

    for (const Group& library : libraries) {
        if (kit_unit == 0)
            break;
        std::string cell_name = library.name();
        try {
            const Group& cell = only_cell(library);
            cell_name = cell.name();
            std::string label = "kit " + cell_name + " " + corner;

            const Attribute* conditions = library.attribute("default_operating_conditions");
            if (conditions && !conditions->values.empty() && conditions->values[0] != corner)
                throw Error(at(library.file, conditions->line) + ": the library is for corner " +
                            conditions->values[0] + ", not " + corner);

            std::vector<std::string> inputs = input_pins(cell);
            double unit = leakage_unit(library);

            // written functions for kit whens
            std::map<std::string, BoolExpr> functions;
            for (const Group* pin : cell.children("pin")) {
                const Attribute* function = pin->attribute("function");
                if (function && !function->values.empty())
                    functions.emplace(pin->name(), BoolExpr::parse(function->values[0], at(pin->file, function->line)));
            }

            const Group* kit_cell = kit_library.child("cell", cell_name);
            std::vector<std::pair<const Group*, BoolExpr>> kit_states;
            if (kit_cell)
                for (const Group* leakage : kit_cell->children("leakage_power")) {
                    const Attribute* when = leakage->attribute("when");
                    if (when && !when->values.empty())
                        kit_states.emplace_back(leakage, BoolExpr::parse(when->values[0], at(leakage->file, when->line)));
                }

            auto ours = cell.children("leakage_power");
            if (ours.empty())
                throw Error(at(cell.file, cell.line) + ": cell " + cell_name + " has no leakage_power group");
            std::size_t matched = 0, unmatched = 0;

            for (const Group* leakage : ours) {
                std::string when = leakage->value("when");
                Item& item = add(cell_name, when);
                std::string state_label = label + " when \"" + when + "\"";
                if (!kit_cell) {
                    item.message = state_label + ": the kit library " + kit_library.name() + " has no cell " + cell_name;
                    continue;
                }
                std::vector<unsigned> held = states_of(*leakage, inputs);
                if (held.size() != 1) {
                    item.message = state_label + ": the when holds for " + std::to_string(held.size()) +
                                   " input states, not one";
                    continue;
                }

                std::map<std::string, bool> values = levels(held.front(), inputs);
                for (const auto& [output, function] : functions)
                    values[output] = function.eval(levels(held.front(), inputs));

                std::vector<const Group*> matches;
                std::string unknown;
                for (const auto& [group, expression] : kit_states) {
                    for (const std::string& name : expression.variables())
                        if (!values.count(name))
                            unknown = name;
                    if (!unknown.empty())
                        break;
                    if (expression.eval(values))
                        matches.push_back(group);
                }
                if (!unknown.empty()) {
                    item.message = state_label + ": a kit when names " + unknown +
                                   ", which is neither an input nor an output with a function";
                    continue;
                }
                // the kit ships no group for the off states of some three-state cells
                if (matches.empty()) {
                    item.judged = false;
                    item.written = leakage->number("value") * unit;
                    item.measured = std::numeric_limits<double>::quiet_NaN();
                    item.message = state_label + ": not compared, no kit leakage_power group holds for it";
                    uncompared.push_back(cell_name + " when \"" + when + "\"");
                    ++unmatched;
                    continue;
                }
                if (matches.size() != 1) {
                    std::string list;
                    for (const Group* group : matches)
                        list += (list.empty() ? " (\"" : ", \"") + group->value("when") + "\"";
                    item.message = state_label + ": " + std::to_string(matches.size()) +
                                   " kit leakage_power groups hold" + (list.empty() ? "" : list + ")") +
                                   ", expected one";
                    continue;
                }

                double written = leakage->number("value") * unit;
                double kit = matches.front()->number("value") * kit_unit;
                item.written = written;
                item.measured = kit;
                if (!(kit > 0) || !std::isfinite(written)) {
                    item.message = state_label + fmt::format(": kit value {} gives no relative error", kit);
                    continue;
                }
                double error = (written - kit) / kit;
                item.judged = false;
                item.pass = true;
                item.message = state_label + fmt::format(": {:.4g} pW against the kit's \"{}\" {:.4g} pW, {:+.1f}%",
                                                         written * 1e12, matches.front()->value("when"), kit * 1e12,
                                                         100 * error);
                errors.push_back(error);
                ++matched;
            }

            if (matched == 0 && unmatched > 0) {
                add(cell_name, "").message = fmt::format("{}: no kit leakage_power group holds for any of its {} states",
                                                         label, ours.size());
                ++cell_rows;
            }
        } catch (const Error& error) {
            add(cell_name, "").message = "kit " + cell_name + " " + corner + ": " + error.what();
        }
    }

    std::vector<double> magnitudes;
    for (double error : errors)
        magnitudes.push_back(std::fabs(error));
    std::size_t states = report.items.size() - cell_rows;
    comparison.median = magnitudes.empty() ? std::numeric_limits<double>::quiet_NaN() : median(magnitudes);

    // median row gates the corner
    Item& middle = add_item(report, "kit", "", corner, "", "median", "");
    middle.written = comparison.median;
    middle.measured = std::numeric_limits<double>::quiet_NaN();
    middle.bound = kit_median_bound;
    middle.pass = !magnitudes.empty() && comparison.median <= kit_median_bound;
    middle.message = magnitudes.empty()
                         ? "kit " + corner + ": no state was matched, so there is no median"
                         : fmt::format("kit median error {:.1f}% at {} is over {:.0f}%", 100 * comparison.median,
                                       corner, 100 * kit_median_bound);
    comparison.pass = report.pass();
    comparison.histogram = histogram(corner, errors, states, comparison.median, uncompared);
    return comparison;
}

namespace {

class KitStage : public Stage {
public:
    std::string name() const override { return "kit"; }
    Role role() const override { return Role::gate; }
    std::vector<JobGroup> jobs(const StageContext&) const override { return {}; }

    Report judge(const StageContext& context, const std::vector<JobResult>&) const override
    {
        Report report;
        const std::string& corner = context.corner.name;
        std::string file = "kit_" + corner + ".txt";
        if (context.cells.empty())
            return report;
        if (!context.kit_library) {
            if (context.corner.no_kit_reference.empty())
                throw Error("kit comparison at " + corner + ": no kit Liberty and no reason given");
            report.texts.emplace_back(file, fmt::format("kit comparison {}: not compared, no kit reference ({})\n",
                                                        corner, context.corner.no_kit_reference));
            return report;
        }

        std::vector<Group> libraries;
        for (const StagedCell* cell : context.cells)
            libraries.push_back(cell->library);
        KitComparison comparison = compare_with_kit(libraries, *context.kit_library, corner);
        report.items = comparison.report.items;
        report.texts.emplace_back(file, comparison.histogram);
        return report;
    }
};

}

std::shared_ptr<const Stage> kit_stage()
{
    return std::make_shared<KitStage>();
}

}
