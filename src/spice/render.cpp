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

}
