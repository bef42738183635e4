#pragma once

#include <filesystem>
#include <string>
#include <string_view>

namespace udl {

// whole file; throws Error "PATH: cannot read WHAT" when it cannot be opened or read
std::string read_file(const std::filesystem::path& file, const std::string& what);

// without leading and trailing blanks, tabs and line ends
std::string trim(std::string_view text);

}
