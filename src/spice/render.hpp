#pragma once

#include <filesystem>
#include <string>

#include <kainjow/mustache.hpp>

namespace udl {

// mustache without html escaping
std::string render_template(const std::filesystem::path& file, const kainjow::mustache::data& data);

// locale-free %.6g
std::string spice_number(double value);

}
