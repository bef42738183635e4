#include "check/check.hpp"
#include "check/stage.hpp"

#include <cmath>
#include <cstdlib>
#include <map>

#include <fmt/format.h>

#include "common/error.hpp"
#include "logic/logic.hpp"
#include "liberty/writer.hpp"

namespace udl {

namespace {

std::string fixed(double value, int decimals)
{
    return fmt::format("{:.{}f}", value, decimals);
}

// equal at the writer's precision
bool printed_equal(double written, double exact, int decimals)
{
    double printed = std::strtod(fixed(exact, decimals).c_str(), nullptr);
    return std::fabs(written - printed) <= 1e-3 * std::pow(10.0, -decimals);
}

class ReadBack {
public:
    ReadBack(const Group& library, const CellResult& result) : library_(library), result_(result) {}

    Report run()
    {
        try {
            const Group* cell = library_.child("cell", result_.cell);
            if (!cell) {
                fail("", "cell", at(library_.file, library_.line) + ": library " + library_.name() +
                                     " has no cell " + result_.cell);
                return report_;
            }
            const Attribute* conditions = library_.attribute("default_operating_conditions");
            if (conditions && !conditions->values.empty() && conditions->values[0] != result_.corner)
                fail("", "corner", at(library_.file, conditions->line) + ": the library is for corner " +
                                       conditions->values[0]);
            power_unit_ = leakage_unit(library_);
            unit_text_ = library_.value("leakage_power_unit");
            states(*cell);
            mean(*cell);
            pins(*cell);
        } catch (const Error& error) {
            fail("", "library", error.what());
        }
        return report_;
    }

private:
    const Group& library_;
    const CellResult& result_;
    Report report_;
    double power_unit_ = 1;
    std::string unit_text_;

    Item& add(const std::string& state, const std::string& what)
    {
        Item item;
        item.check = "read-back";
        item.cell = result_.cell;
        item.corner = result_.corner;
        item.state = state;
        item.what = what;
        item.unit = what.find("capacitance") == std::string::npos ? "W" : "F";
        report_.items.push_back(item);
        return report_.items.back();
    }

    void fail(const std::string& state, const std::string& what, const std::string& message)
    {
        Item& item = add(state, what);
        item.pass = false;
        item.message = "read-back " + result_.cell + " " + result_.corner + ": " + message;
    }

    void states(const Group& cell)
    {
        unsigned count = 1u << result_.inputs.size();
        std::map<unsigned, std::vector<const Group*>> claims;

        for (const Group* leakage : cell.children("leakage_power")) {
            const Attribute* when = leakage->attribute("when");
            std::string text = when && !when->values.empty() ? when->values[0] : std::string();
            std::vector<unsigned> held;
            try {
                held = states_of(*leakage, result_.inputs);
            } catch (const Error& error) {
                fail(text, "when", error.what());
                continue;
            }
            if (held.size() != 1) {
                fail(text, "when", at(leakage->file, when->line) + ": when \"" + text + "\" holds for " +
                                       std::to_string(held.size()) + " input states, not one");
                continue;
            }
            claims[held.front()].push_back(leakage);
        }

        for (unsigned state = 0; state < count; ++state) {
            std::string label = when_string(state, result_.inputs);
            const StateResult* characterised = nullptr;
            try {
                characterised = &result_.state(state);
            } catch (const Error& error) {
                fail(label, "power", error.what());
                continue;
            }
            const auto& groups = claims[state];
            if (groups.empty()) {
                fail(label, "power", "no leakage_power group holds for state " + label);
                continue;
            }
            if (groups.size() > 1) {
                std::string list;
                for (const Group* group : groups)
                    list += (list.empty() ? "\"" : ", \"") + group->value("when") + "\"";
                fail(label, "power", std::to_string(groups.size()) + " leakage_power groups (" + list +
                                         ") hold for state " + label);
                continue;
            }
            compare_power(*groups.front(), groups.front()->value("when"), characterised->power, "power");
        }
    }

    void compare_power(const Group& group, const std::string& state, double exact, const std::string& what)
    {
        const Attribute* attribute = group.attribute(what == "power" ? "value" : what);
        double written = group.number(what == "power" ? "value" : what);
        double scaled = exact / power_unit_;

        Item& item = add(state, what);
        item.written = written * power_unit_;
        item.measured = exact;
        item.pass = printed_equal(written, scaled, power_decimals);
        if (!item.pass)
            item.message = fmt::format("read-back {} {} when \"{}\": {} {} written at {}, characterised {} ({})",
                                       result_.cell, result_.corner, state, what, fixed(written, power_decimals),
                                       at(group.file, attribute ? attribute->line : group.line),
                                       fixed(scaled, power_decimals), unit_text_);
    }

    void mean(const Group& cell)
    {
        if (!cell.attribute("cell_leakage_power")) {
            fail("", "cell_leakage_power", at(cell.file, cell.line) + ": cell " + cell.name() +
                                               " has no cell_leakage_power");
            return;
        }
        compare_power(cell, "mean", result_.leakage_mean(), "cell_leakage_power");
    }

    void pins(const Group& cell)
    {
        double unit = capacitance_unit(library_);
        const Attribute* unit_attribute = library_.attribute("capacitive_load_unit");
        std::string unit_text = unit_attribute->values[0] + unit_attribute->values[1];

        for (const PinCapacitance& pin : result_.pins) {
            const Group* group = cell.child("pin", pin.pin);
            if (!group) {
                fail(pin.pin, "capacitance", at(cell.file, cell.line) + ": cell " + cell.name() + " has no pin " + pin.pin);
                continue;
            }
            const std::pair<const char*, double> values[] = {
                {"capacitance", pin.capacitance}, {"rise_capacitance", pin.rise}, {"fall_capacitance", pin.fall}};
            for (const auto& [name, exact] : values) {
                const Attribute* attribute = group->attribute(name);
                if (!attribute) {
                    fail(pin.pin, name, at(group->file, group->line) + ": pin " + pin.pin + " has no " + name);
                    continue;
                }
                double written = group->number(name);
                double scaled = exact / unit;
                Item& item = add(pin.pin, name);
                item.written = written * unit;
                item.measured = exact;
                item.pass = printed_equal(written, scaled, capacitance_decimals);
                if (!item.pass)
                    item.message = fmt::format("read-back {} {} pin {}: {} {} written at {}, characterised {} ({})",
                                               result_.cell, result_.corner, pin.pin, name,
                                               fixed(written, capacitance_decimals), at(group->file, attribute->line),
                                               fixed(scaled, capacitance_decimals), unit_text);
            }
        }
    }
};

}

Report read_back(const Group& library, const CellResult& result)
{
    return ReadBack(library, result).run();
}

namespace {

class ReadBackStage : public Stage {
public:
    std::string name() const override { return "readback"; }
    Role role() const override { return Role::gate; }
    std::vector<JobGroup> jobs(const StageContext&) const override { return {}; }

    Report judge(const StageContext& context, const std::vector<JobResult>&) const override
    {
        Report report;
        for (const StagedCell* cell : context.cells) {
            Report one = read_back(cell->library, cell->result);
            report.items.insert(report.items.end(), one.items.begin(), one.items.end());
        }
        return report;
    }
};

}

std::shared_ptr<const Stage> read_back_stage()
{
    return std::make_shared<ReadBackStage>();
}

}
