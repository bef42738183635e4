#include "liberty/writer.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>

#include <fmt/format.h>

#include "common/error.hpp"

namespace udl {

namespace {

bool starts_with(const std::string& text, std::string_view prefix)
{
    return text.compare(0, prefix.size(), prefix) == 0;
}

bool ends_with(const std::string& text, std::string_view suffix)
{
    return text.size() >= suffix.size()
        && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

bool copied(const std::string& name)
{
    static const std::string_view prefixes[] = {
        "input_threshold_pct_", "output_threshold_pct_",
        "slew_lower_threshold_pct_", "slew_upper_threshold_pct_",
    };
    if (name == "delay_model" || name == "slew_derate_from_library" || ends_with(name, "_unit"))
        return true;
    return std::any_of(std::begin(prefixes), std::end(prefixes),
                       [&](std::string_view prefix) { return starts_with(name, prefix); });
}

bool is_number(const std::string& text)
{
    if (text.empty())
        return false;
    char* end = nullptr;
    std::strtod(text.c_str(), &end);
    return *end == '\0';
}

bool is_identifier(const std::string& text)
{
    if (text.empty() || std::isdigit(static_cast<unsigned char>(text[0])))
        return false;
    return std::all_of(text.begin(), text.end(), [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    });
}

std::string token(const std::string& text)
{
    return is_number(text) || is_identifier(text) ? text : "\"" + text + "\"";
}

const Attribute& header_attribute(const LibertyHeader& header, std::string_view name)
{
    for (const Attribute& attribute : header.attributes)
        if (attribute.name == name && !attribute.values.empty())
            return attribute;
    throw Error(fmt::format("Liberty header has no {}", name));
}

std::string trimmed(std::string text)
{
    auto blank = [](unsigned char c) { return std::isspace(c) != 0; };
    text.erase(text.begin(), std::find_if_not(text.begin(), text.end(), blank));
    text.erase(std::find_if_not(text.rbegin(), text.rend(), blank).base(), text.end());
    return text;
}

double power_scale(const LibertyHeader& header)
{
    const Attribute& unit = header_attribute(header, "leakage_power_unit");
    std::string text = trimmed(unit.values.front());
    if (text == "1pW") return 1e-12;
    if (text == "1nW") return 1e-9;
    if (text == "1uW") return 1e-6;
    if (text == "1mW") return 1e-3;
    if (text == "1W") return 1.0;
    throw Error(fmt::format("leakage_power_unit \"{}\" (line {}) is not one of 1pW, 1nW, 1uW, 1mW, 1W",
                            text, unit.line));
}

double capacitance_scale(const LibertyHeader& header)
{
    const Attribute& unit = header_attribute(header, "capacitive_load_unit");
    std::string scale = unit.values.size() == 2 ? trimmed(unit.values[0]) : std::string();
    std::string suffix = unit.values.size() == 2 ? trimmed(unit.values[1]) : std::string();
    if (scale == "1" && suffix == "pf") return 1e-12;
    if (scale == "1" && suffix == "ff") return 1e-15;
    std::string text;
    for (const std::string& value : unit.values)
        text += (text.empty() ? "" : ",") + value;
    throw Error(fmt::format("capacitive_load_unit ({}) (line {}) is not (1,pf) or (1,ff)", text, unit.line));
}

std::string number(double value)
{
    return fmt::format("{:.10g}", value);
}

// a value that prints as zero would leave nothing for the read-back to compare
std::string scaled(double value, double scale, int decimals, const std::string& what)
{
    if (!std::isfinite(value))
        throw Error(fmt::format("{} is not finite", what));
    std::string text = fmt::format("{:.{}f}", value / scale, decimals);
    if (value != 0 && std::stod(text) == 0)
        throw Error(fmt::format("{} ({:.6g}) prints as zero in the library's unit", what, value));
    return text;
}

std::string one_line(std::string text)
{
    std::replace(text.begin(), text.end(), '\n', ' ');
    std::replace(text.begin(), text.end(), '\r', ' ');
    for (std::size_t at = text.find("*/"); at != std::string::npos; at = text.find("*/"))
        text.replace(at, 2, "* /");
    return text;
}

}

LibertyHeader kit_header(const Group& kit_library)
{
    LibertyHeader header;
    for (const Attribute& attribute : kit_library.attributes)
        if (copied(attribute.name))
            header.attributes.push_back(attribute);

    for (const char* needed : {"delay_model", "leakage_power_unit", "capacitive_load_unit", "voltage_unit"}) {
        bool found = std::any_of(header.attributes.begin(), header.attributes.end(),
                                 [&](const Attribute& attribute) { return attribute.name == needed; });
        if (!found)
            throw Error(fmt::format("{}: library {} has no {}", at(kit_library.file, kit_library.line),
                                    kit_library.name(), needed));
    }
    return header;
}

std::string write_liberty(const CellResult& result, const LibertyHeader& header, const std::string& command)
{
    const double power_unit = power_scale(header);
    const double capacitance_unit = capacitance_scale(header);
    const std::string where = fmt::format("{} at {}", result.cell, result.corner);
    if (result.states.size() != (std::size_t{1} << result.inputs.size()))
        throw Error(fmt::format("{}: {} states for {} inputs", where, result.states.size(), result.inputs.size()));

    auto power = [&](double watts, const std::string& what) {
        return scaled(watts, power_unit, power_decimals, where + ", " + what);
    };
    auto capacitance = [&](double farads, const std::string& what) {
        return scaled(farads, capacitance_unit, capacitance_decimals, where + ", " + what);
    };

    std::string out;
    auto line = [&](int depth, const std::string& text) {
        out += std::string(2 * depth, ' ') + text + "\n";
    };

    line(0, fmt::format("/* Generated by {}. Do not edit. */", one_line(command)));
    line(0, fmt::format("library (udleaksheet_{}_{}) {{", result.corner, result.cell));

    // kit conventions
    for (const Attribute& attribute : header.attributes) {
        if (attribute.complex) {
            std::string values;
            for (const std::string& value : attribute.values)
                values += (values.empty() ? "" : ",") + token(trimmed(value));
            line(1, fmt::format("{} ({});", attribute.name, values));
        } else {
            line(1, fmt::format("{} : {};", attribute.name,
                                token(attribute.values.empty() ? std::string() : attribute.values.front())));
        }
    }

    // corner
    line(1, "nom_process : 1;");
    line(1, fmt::format("nom_temperature : {};", number(result.temperature)));
    line(1, fmt::format("nom_voltage : {};", number(result.vdd)));
    line(1, fmt::format("voltage_map (VDD, {});", number(result.vdd)));
    line(1, "voltage_map (VSS, 0);");
    line(1, fmt::format("operating_conditions ({}) {{", result.corner));
    line(2, "process : 1;");
    line(2, fmt::format("temperature : {};", number(result.temperature)));
    line(2, fmt::format("voltage : {};", number(result.vdd)));
    line(1, "}");
    line(1, fmt::format("default_operating_conditions : {};", result.corner));

    // cell
    line(1, fmt::format("cell ({}) {{", result.cell));
    line(2, fmt::format("area : {};", number(result.area)));
    line(2, fmt::format("cell_leakage_power : {};", power(result.leakage_mean(), "cell_leakage_power")));
    line(2, "pg_pin (VDD) {");
    line(3, "pg_type : primary_power;");
    line(3, "voltage_name : VDD;");
    line(2, "}");
    line(2, "pg_pin (VSS) {");
    line(3, "pg_type : primary_ground;");
    line(3, "voltage_name : VSS;");
    line(2, "}");

    for (unsigned index = 0; index < result.states.size(); ++index) {
        const StateResult& state = result.state(index);
        line(2, "leakage_power () {");
        line(3, fmt::format("when : \"{}\";", state.when));
        line(3, fmt::format("value : {};", power(state.power, "state " + state.when)));
        line(3, "related_pg_pin : VDD;");
        line(2, "}");
    }

    auto pin_capacitance = [&](const std::string& pin) -> const PinCapacitance* {
        for (const PinCapacitance& entry : result.pins)
            if (entry.pin == pin)
                return &entry;
        return nullptr;
    };
    auto write_capacitance = [&](const PinCapacitance& entry) {
        line(3, fmt::format("capacitance : {};", capacitance(entry.capacitance, "pin " + entry.pin)));
        line(3, fmt::format("rise_capacitance : {};", capacitance(entry.rise, "pin " + entry.pin + " rise")));
        line(3, fmt::format("fall_capacitance : {};", capacitance(entry.fall, "pin " + entry.pin + " fall")));
    };

    for (const std::string& input : result.inputs) {
        const PinCapacitance* entry = pin_capacitance(input);
        if (!entry)
            throw Error(fmt::format("{}: input {} has no capacitance", where, input));
        line(2, fmt::format("pin ({}) {{", input));
        line(3, "direction : input;");
        line(3, "related_power_pin : VDD;");
        line(3, "related_ground_pin : VSS;");
        write_capacitance(*entry);
        line(2, "}");
    }

    for (const std::string& output : result.outputs) {
        auto function = result.functions.find(output);
        if (function == result.functions.end())
            throw Error(fmt::format("{}: output {} has no function", where, output));
        line(2, fmt::format("pin ({}) {{", output));
        line(3, "direction : output;");
        line(3, fmt::format("function : \"{}\";", function->second));
        line(3, "related_power_pin : VDD;");
        line(3, "related_ground_pin : VSS;");
        auto three_state = result.three_state.find(output);
        if (three_state != result.three_state.end()) {
            line(3, fmt::format("three_state : \"{}\";", three_state->second));
            if (const PinCapacitance* entry = pin_capacitance(output))
                write_capacitance(*entry);
        }
        line(2, "}");
    }

    line(1, "}");
    line(0, "}");
    return out;
}

}
