#pragma once

#include <filesystem>
#include <string>
#include <string_view>

namespace udl {

// whole file; throws Error "PATH: cannot read WHAT" when it cannot be opened or read
std::string read_file(const std::filesystem::path& file, const std::string& what);

// through FILE.partial and a rename, so a reader never sees half a file
void write_text(const std::filesystem::path& file, const std::string& text);

// without leading and trailing blanks, tabs and line ends
std::string trim(std::string_view text);

}
