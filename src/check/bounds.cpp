#include "check/check.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <set>

#include "common/error.hpp"
#include "liberty/expr.hpp"
#include "logic/logic.hpp"

namespace udl {

bool Report::pass() const
{
    if (items.empty())
        return false;
    return std::none_of(items.begin(), items.end(), [](const Item& item) { return item.failed(); });
}

std::vector<Item> Report::failures() const
{
    std::vector<Item> failed;
    for (const Item& item : items)
        if (item.failed())
            failed.push_back(item);
    return failed;
}

bool within_bound(double written, double measured, double floor)
{
    if (!std::isfinite(written) || !std::isfinite(measured))
        return false;
    return std::fabs(written - measured) <= std::max(playback_relative * std::fabs(measured), floor);
}

bool settled(double first_window, double second_window, double vdd)
{
    if (!std::isfinite(first_window) || !std::isfinite(second_window))
        return false;
    double floor = 0.1e-12 * vdd;
    return std::fabs(first_window - second_window) <= std::max(0.005 * std::fabs(second_window), floor);
}

double median(std::vector<double> values)
{
    if (values.empty())
        throw Error("median of no values");
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    if (values.size() % 2 == 1)
        return values[middle];
    return (values[middle - 1] + values[middle]) / 2;
}

namespace {

// SI prefix to scale
bool prefix_scale(const std::string& prefix, double& scale)
{
    static const std::pair<const char*, double> prefixes[] = {
        {"", 1}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
    for (const auto& [name, value] : prefixes)
        if (prefix == name) {
            scale = value;
            return true;
        }
    return false;
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text)
{
    std::size_t begin = text.find_first_not_of(" \t");
    std::size_t end = text.find_last_not_of(" \t");
    return begin == std::string::npos ? std::string() : text.substr(begin, end - begin + 1);
}

// e.g. "1pW" or ("1", "pf")
bool unit_scale(const std::string& number, const std::string& rest, char unit, double& scale)
{
    std::string text = trim(number);
    const char* begin = text.c_str();
    char* end = nullptr;
    double count = std::strtod(begin, &end);
    if (end == begin || !std::isfinite(count) || count <= 0)
        return false;
    std::string suffix = lower(trim(std::string(end) + rest));
    if (suffix.empty() || suffix.back() != unit)
        return false;
    suffix.pop_back();
    double prefix = 0;
    if (!prefix_scale(suffix, prefix))
        return false;
    scale = count * prefix;
    return true;
}

std::string where(const Group& group, const Attribute* attribute)
{
    return at(group.file, attribute ? attribute->line : group.line);
}

}

double leakage_unit(const Group& library)
{
    const Attribute* unit = library.attribute("leakage_power_unit");
    if (!unit || unit->values.size() != 1)
        throw Error(where(library, unit) + ": library " + library.name() + " has no leakage_power_unit");
    double scale = 0;
    if (!unit_scale(unit->values[0], "", 'w', scale))
        throw Error(where(library, unit) + ": leakage_power_unit \"" + unit->values[0] + "\" is not a power unit");
    return scale;
}

double capacitance_unit(const Group& library)
{
    const Attribute* unit = library.attribute("capacitive_load_unit");
    if (!unit || unit->values.size() != 2)
        throw Error(where(library, unit) + ": library " + library.name() + " has no capacitive_load_unit (N, unit)");
    double scale = 0;
    if (!unit_scale(unit->values[0], unit->values[1], 'f', scale))
        throw Error(where(library, unit) + ": capacitive_load_unit (" + unit->values[0] + ", " + unit->values[1] +
                    ") is not a capacitance unit");
    return scale;
}

const Group& only_cell(const Group& library)
{
    auto cells = library.children("cell");
    if (cells.size() != 1)
        throw Error(at(library.file, library.line) + ": library " + library.name() + " holds " +
                    std::to_string(cells.size()) + " cells, a staged library holds one");
    return *cells.front();
}

std::vector<std::string> input_pins(const Group& cell)
{
    std::vector<std::string> pins;
    for (const Group* pin : cell.children("pin"))
        if (pin->value("direction") == "input")
            pins.push_back(pin->name());
    if (pins.empty())
        throw Error(at(cell.file, cell.line) + ": cell " + cell.name() + " has no input pin");
    return pins;
}

std::vector<unsigned> states_of(const Group& leakage, const std::vector<std::string>& inputs)
{
    const Attribute* when = leakage.attribute("when");
    if (!when || when->values.size() != 1)
        throw Error(at(leakage.file, leakage.line) + ": leakage_power group has no when string");
    std::string place = at(leakage.file, when->line);
    BoolExpr expression = BoolExpr::parse(when->values[0], place);

    std::set<std::string> known(inputs.begin(), inputs.end());
    for (const std::string& name : expression.variables())
        if (!known.count(name))
            throw Error(place + ": when \"" + when->values[0] + "\" names " + name + ", which is not an input pin");

    std::vector<unsigned> states;
    unsigned count = 1u << inputs.size();
    for (unsigned state = 0; state < count; ++state)
        if (expression.eval(levels(state, inputs)))
            states.push_back(state);
    return states;
}

}
