#include "characterise/characterise.hpp"

#include <cmath>
#include <cstdlib>
#include <optional>

#include <fmt/format.h>

#include "common/error.hpp"
#include "logic/logic.hpp"

namespace udl {

namespace {

struct Context {
    const Subckt& cell;
    const Corner& corner;

    std::string where(const std::string& detail) const
    {
        return fmt::format("{} at {}, {}", cell.name, corner.name, detail);
    }
};

std::optional<unsigned> parse_index(const std::string& text)
{
    if (text.empty() || text.find_first_not_of("0123456789") != std::string::npos || text.size() > 9)
        return std::nullopt;
    return static_cast<unsigned>(std::stoul(text));
}

std::string tag(const Row& row, const std::string& key)
{
    auto found = row.tags.find(key);
    return found == row.tags.end() ? std::string() : found->second;
}

// rows of this job
bool belongs(const Row& row, const Context& context, bool check_temperature)
{
    auto cell = row.tags.find("cell");
    if (cell != row.tags.end() && cell->second != context.cell.name)
        return false;
    auto corner = row.tags.find("corner");
    if (corner != row.tags.end() && corner->second != context.corner.name)
        return false;
    if (check_temperature) {
        auto temp = row.tags.find("temp");
        if (temp != row.tags.end()) {
            char* end = nullptr;
            double value = std::strtod(temp->second.c_str(), &end);
            if (end == temp->second.c_str() || *end != '\0'
                || std::fabs(value - context.corner.temperature) > 1e-9)
                return false;
        }
    }
    return true;
}

// one row per state index
std::vector<const Row*> rows_by_state(const std::vector<Row>& rows, const Context& context,
                                      unsigned count, const std::string& kind, bool check_temperature)
{
    std::vector<const Row*> by_state(count, nullptr);
    for (const Row& row : rows) {
        if (!belongs(row, context, check_temperature))
            continue;
        std::string text = tag(row, "state");
        auto index = parse_index(text);
        if (!index || *index >= count)
            throw Error(context.where(fmt::format("{} row at output line {} has state '{}', expected 0 to {}",
                                                  kind, row.line, text, count - 1)));
        if (by_state[*index])
            throw Error(context.where(fmt::format("{} row for state {} appears twice (output lines {} and {})",
                                                  kind, *index, by_state[*index]->line, row.line)));
        by_state[*index] = &row;
    }
    return by_state;
}

double value(const Row& row, const std::string& name, const Context& context, const std::string& what)
{
    auto found = row.values.find(name);
    if (found == row.values.end())
        throw Error(context.where(fmt::format("{}: value {} is missing", what, name)));
    if (!std::isfinite(found->second))
        throw Error(context.where(fmt::format("{}: value {} is not finite", what, name)));
    return found->second;
}

char output_value(const Row& row, const std::string& output, const Context& context,
                  const std::string& what)
{
    double vdd = context.corner.vdd;
    double unloaded = value(row, "v_" + output, context, what);
    double up = value(row, "v_" + output + "_up", context, what);
    double down = value(row, "v_" + output + "_down", context, what);

    char level = logic_level(unloaded, vdd);
    char level_up = logic_level(up, vdd);
    char level_down = logic_level(down, vdd);
    if (level == '0' && level_up == '0' && level_down == '0')
        return '0';
    if (level == '1' && level_up == '1' && level_down == '1')
        return '1';
    if (level_up == '1' && level_down == '0')
        return 'Z';
    throw Error(context.where(fmt::format(
        "{}: output {} is undecided (unloaded {:.6g} V, pulled up {:.6g} V, pulled down {:.6g} V, VDD {} V)",
        what, output, unloaded, up, down, vdd)));
}

SideCapacitance side_capacitance(const Row& row, const std::string& pin, unsigned side,
                                 const Context& context)
{
    std::string what = fmt::format("pin {} side {}", pin, side);
    double q_rise = value(row, "q_rise", context, what);
    double q_fall = value(row, "q_fall", context, what);

    SideCapacitance result;
    result.side = side;
    result.rise = -q_rise / context.corner.vdd;
    result.fall = q_fall / context.corner.vdd;
    if (!(result.rise > 0) || !(result.fall > 0))
        throw Error(context.where(fmt::format(
            "{}: capacitance is not positive (rise {:.6g} F from q_rise {:.6g} C, fall {:.6g} F from q_fall {:.6g} C)",
            what, result.rise, q_rise, result.fall, q_fall)));
    return result;
}

PinCapacitance pin_mean(const std::string& pin, std::vector<SideCapacitance> sides)
{
    PinCapacitance result;
    result.pin = pin;
    for (const SideCapacitance& side : sides) {
        result.rise += side.rise;
        result.fall += side.fall;
    }
    result.rise /= static_cast<double>(sides.size());
    result.fall /= static_cast<double>(sides.size());
    result.capacitance = (result.rise + result.fall) / 2;
    result.sides = std::move(sides);
    return result;
}

}

char logic_level(double volts, double vdd)
{
    if (volts < 0.1 * vdd)
        return '0';
    if (volts > 0.9 * vdd)
        return '1';
    return '?';
}

CellResult characterise(const Subckt& cell, const Corner& corner, double area,
                        const std::vector<Row>& leakage, const std::vector<Row>& logic,
                        const std::vector<Row>& capacitance)
{
    Context context{cell, corner};
    if (!(corner.vdd > 0))
        throw Error(context.where(fmt::format("VDD {} V is not positive", corner.vdd)));
    if (cell.inputs.size() > 16)
        throw Error(context.where(fmt::format("{} inputs are too many to enumerate", cell.inputs.size())));

    CellResult result;
    result.cell = cell.name;
    result.corner = corner.name;
    result.section = corner.section;
    result.vdd = corner.vdd;
    result.temperature = corner.temperature;
    result.area = area;
    result.inputs = cell.inputs;
    result.outputs = cell.outputs;

    const unsigned count = 1u << cell.inputs.size();
    auto leakage_rows = rows_by_state(leakage, context, count, "leakage", true);
    auto logic_rows = rows_by_state(logic, context, count, "logic", false);

    // states
    for (unsigned index = 0; index < count; ++index) {
        StateResult state;
        state.index = index;
        state.when = when_string(index, cell.inputs);
        std::string what = fmt::format("state {} ({})", index, state.when);
        if (!leakage_rows[index])
            throw Error(context.where(what + ": leakage row is missing"));
        if (!logic_rows[index])
            throw Error(context.where(what + ": logic row is missing"));
        const Row& row = *leakage_rows[index];

        auto add_source = [&](const std::string& name, const std::string& port, double volts) {
            SourceCurrent source;
            source.name = name;
            source.volts = volts;
            source.delivered = -value(row, "i_" + port, context, what);
            state.power += source.volts * source.delivered;
            state.sources.push_back(source);
        };
        add_source("VDD", cell.power, corner.vdd);
        add_source("VSS", cell.ground, 0.0);
        for (std::size_t i = 0; i < cell.inputs.size(); ++i)
            add_source(cell.inputs[i], cell.inputs[i], level(index, i, cell.inputs.size()) ? corner.vdd : 0.0);

        for (const auto& [key, volts] : row.values) {
            if (key.rfind("v_", 0) != 0)
                continue;
            if (!std::isfinite(volts))
                throw Error(context.where(fmt::format("{}: value {} is not finite", what, key)));
            state.nets[key.substr(2)] = volts;
        }

        for (const Device& device : cell.devices) {
            DeviceOperatingPoint point;
            point.name = device.name;
            point.ids = value(row, "ids_" + device.name, context, what);
            point.igs = value(row, "igs_" + device.name, context, what);
            point.igd = value(row, "igd_" + device.name, context, what);
            point.igb = value(row, "igb_" + device.name, context, what);
            state.devices.push_back(point);
        }

        for (const std::string& output : cell.outputs) {
            char logic_value = output_value(*logic_rows[index], output, context, what);
            if (logic_value != 'Z') {
                double unloaded = value(row, "v_" + output, context, what);
                if (logic_level(unloaded, corner.vdd) != logic_value)
                    throw Error(context.where(fmt::format(
                        "{}: output {} is {:.6g} V in the leakage run but {} in the logic run",
                        what, output, unloaded, logic_value)));
            }
            state.outputs[output] = logic_value;
        }
        result.states.push_back(std::move(state));
    }

    // function over the driven states, three-state over the rest
    for (const std::string& output : cell.outputs) {
        std::vector<bool> high(count), floating(count);
        unsigned floating_count = 0;
        for (unsigned index = 0; index < count; ++index) {
            char logic_value = result.states[index].outputs.at(output);
            high[index] = logic_value == '1';
            floating[index] = logic_value == 'Z';
            floating_count += floating[index];
        }
        if (floating_count == count)
            throw Error(context.where(fmt::format("output {} is Z in every state, so it has no function", output)));
        result.functions[output] = sum_of_products(high, floating, cell.inputs);
        if (floating_count)
            result.three_state[output] = sum_of_products(floating, cell.inputs);
    }

    // pin capacitance
    std::map<std::string, std::map<unsigned, const Row*>> charge_rows;
    for (const Row& row : capacitance) {
        if (!belongs(row, context, false))
            continue;
        std::string pin = tag(row, "pin");
        std::string text = tag(row, "side");
        auto side = parse_index(text);
        if (!side || *side >= count)
            throw Error(context.where(fmt::format("capacitance row at output line {} has pin '{}' side '{}'",
                                                  row.line, pin, text)));
        auto& sides = charge_rows[pin];
        if (sides.count(*side))
            throw Error(context.where(fmt::format("capacitance row for pin {} side {} appears twice", pin, *side)));
        sides[*side] = &row;
    }

    for (std::size_t i = 0; i < cell.inputs.size(); ++i) {
        const std::string& pin = cell.inputs[i];
        auto& rows = charge_rows[pin];
        std::vector<SideCapacitance> sides;
        for (unsigned side : sides_of(i, cell.inputs.size())) {
            auto found = rows.find(side);
            if (found == rows.end())
                throw Error(context.where(fmt::format("pin {} side {}: capacitance row is missing", pin, side)));
            SideCapacitance measured = side_capacitance(*found->second, pin, side, context);
            measured.when = side_when(side, i, cell.inputs);
            sides.push_back(measured);
            rows.erase(found);
        }
        if (!rows.empty())
            throw Error(context.where(fmt::format("pin {} side {}: the pin's own bit is set", pin,
                                                  rows.begin()->first)));
        result.pins.push_back(pin_mean(pin, std::move(sides)));
        charge_rows.erase(pin);
    }

    for (const std::string& output : cell.outputs) {
        auto found = charge_rows.find(output);
        if (found == charge_rows.end()) {
            auto condition = result.three_state.find(output);
            if (condition != result.three_state.end())
                throw Error(context.where(fmt::format("pin {} floats when {} but has no driver-off capacitance rows",
                                                      output, condition->second)));
            continue;
        }
        if (!result.three_state.count(output))
            throw Error(context.where(fmt::format("pin {}: capacitance rows for an output that is never Z", output)));
        std::vector<SideCapacitance> sides;
        for (unsigned side = 0; side < count; ++side) {
            if (result.states[side].outputs.at(output) != 'Z')
                continue;
            auto row = found->second.find(side);
            if (row == found->second.end())
                throw Error(context.where(fmt::format("pin {} side {}: capacitance row is missing", output, side)));
            SideCapacitance measured = side_capacitance(*row->second, output, side, context);
            measured.when = result.states[side].when;
            sides.push_back(measured);
            found->second.erase(row);
        }
        if (!found->second.empty())
            throw Error(context.where(fmt::format("pin {} side {}: the output is driven in that state", output,
                                                  found->second.begin()->first)));
        result.pins.push_back(pin_mean(output, std::move(sides)));
        charge_rows.erase(found);
    }

    if (!charge_rows.empty())
        throw Error(context.where(fmt::format("capacitance rows name pin '{}', which the cell does not have",
                                              charge_rows.begin()->first)));
    return result;
}

std::map<std::string, std::vector<unsigned>> floating_states(const Subckt& cell, const Corner& corner,
                                                             const std::vector<Row>& logic)
{
    Context context{cell, corner};
    if (!(corner.vdd > 0))
        throw Error(context.where(fmt::format("VDD {} V is not positive", corner.vdd)));
    if (cell.inputs.size() > 16)
        throw Error(context.where(fmt::format("{} inputs are too many to enumerate", cell.inputs.size())));
    const unsigned count = 1u << cell.inputs.size();
    auto logic_rows = rows_by_state(logic, context, count, "logic", false);

    std::map<std::string, std::vector<unsigned>> floating;
    for (unsigned index = 0; index < count; ++index) {
        std::string what = fmt::format("state {} ({})", index, when_string(index, cell.inputs));
        if (!logic_rows[index])
            throw Error(context.where(what + ": logic row is missing"));
        for (const std::string& output : cell.outputs)
            if (output_value(*logic_rows[index], output, context, what) == 'Z')
                floating[output].push_back(index);
    }
    return floating;
}

}
