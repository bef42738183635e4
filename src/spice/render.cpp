#include "spice/render.hpp"

#include <charconv>
#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"

namespace udl {

std::string render_template(const std::filesystem::path& file, const kainjow::mustache::data& data)
{
    kainjow::mustache::mustache engine{read_file(file, "template")};
    if (!engine.is_valid())
        throw Error(file.string() + ": " + engine.error_message());
    engine.set_custom_escape([](const std::string& value) { return value; });

    std::string result = engine.render(data);
    if (!engine.is_valid())
        throw Error(file.string() + ": " + engine.error_message());
    return result;
}

std::string spice_number(double value)
{
    if (!std::isfinite(value))
        throw Error("deck value is not a finite number");
    char buffer[64];
    auto [end, status] = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::general, 6);
    if (status != std::errc())
        throw Error("deck value cannot be printed");
    return std::string(buffer, end);
}

}
