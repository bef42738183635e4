#include "liberty/numbers.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"

namespace udl {

namespace {

const std::set<std::string, std::less<>> numeric_attributes{
    "area", "capacitance", "cell_leakage_power", "default_cell_leakage_power", "default_fanout_load",
    "default_inout_pin_cap", "default_input_pin_cap", "default_leakage_power_density", "default_max_capacitance",
    "default_max_fanout", "default_max_transition", "default_output_pin_cap", "default_wire_load_area",
    "default_wire_load_capacitance", "default_wire_load_resistance", "fall_capacitance", "fanout_load",
    "max_capacitance", "max_fanout", "max_transition", "min_capacitance", "process", "resistance",
    "rise_capacitance", "slew_derate_from_library", "slope", "temperature", "value", "voltage"};

// wire_load_from_area is left out, because its third value names a wire load (0_1k)
const std::set<std::string, std::less<>> numeric_lists{"index_1", "index_2", "index_3", "values", "fanout_length",
                                                        "rise_capacitance_range", "fall_capacitance_range"};

bool numeric(std::string_view name)
{
    return numeric_attributes.count(name) || name.rfind("nom_", 0) == 0 ||
           name.find("_threshold_pct_") != std::string_view::npos;
}

bool starts_like_number(std::string_view text)
{
    std::size_t first = text.find_first_not_of("+-.");
    return first != std::string_view::npos && first <= 2 && std::isdigit(static_cast<unsigned char>(text[first]));
}

// decimal only, so strtod's hex, inf and nan are refused
bool whole_number(const std::string& text)
{
    if (text.empty() || text.find_first_not_of("0123456789+-.eE") != std::string::npos)
        return false;
    char* end = nullptr;
    errno = 0;
    double result = std::strtod(text.c_str(), &end);
    return *end == '\0' && errno != ERANGE && std::isfinite(result);
}

}

void check_numbers(const Group& group)
{
    for (const Attribute& attribute : group.attributes)
        for (std::size_t index = 0; index < attribute.values.size(); ++index) {
            const std::string& value = attribute.values[index];
            int line = index < attribute.lines.size() ? attribute.lines[index] : attribute.line;
            bool quoted = index < attribute.quoted.size() && attribute.quoted[index];
            auto refuse = [&](const std::string& text) {
                throw Error(at(group.file, line) + ": attribute " + attribute.name + " is not a number: '" + text +
                            "'");
            };

            if (attribute.complex && numeric_lists.count(attribute.name)) {
                std::size_t start = 0;
                for (;;) {
                    std::size_t comma = value.find(',', start);
                    std::string entry = trim(std::string_view(value).substr(start, comma - start));
                    if (!whole_number(entry))
                        refuse(entry);
                    if (comma == std::string::npos)
                        break;
                    start = comma + 1;
                }
            } else if (!attribute.complex && numeric(attribute.name)) {
                if (!whole_number(trim(value)))
                    refuse(trim(value));
            } else if (!attribute.complex && !quoted && starts_like_number(value) && !whole_number(value)) {
                refuse(value);
            }
        }
    for (const Group& child : group.groups)
        check_numbers(child);
}

}
