#pragma once

#include <filesystem>
#include <string>

#include <kainjow/mustache.hpp>

namespace udl {

// kainjow mustache, html escaping off; throws Error naming the template on a fault
std::string render_template(const std::filesystem::path& file, const kainjow::mustache::data& data);

// %.6g without locale, for deck text
std::string spice_number(double value);

}
