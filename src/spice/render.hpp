#pragma once

#include <filesystem>
#include <string>

#include <kainjow/mustache.hpp>

#include "common/text.hpp"

namespace udl {

// mustache without html escaping
std::string render_template(const std::filesystem::path& file, const kainjow::mustache::data& data);

}
