#include "spice/render.hpp"

#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>

#include "common/error.hpp"

namespace udl {

std::string render_template(const std::filesystem::path& file, const kainjow::mustache::data& data)
{
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw Error(file.string() + ": cannot read template");
    std::ostringstream text;
    text << in.rdbuf();

    kainjow::mustache::mustache engine{text.str()};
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
