#pragma once

#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

namespace udl {

// whole file, or throws Error
std::string read_file(const std::filesystem::path& file, const std::string& what);

// through FILE.partial and a rename
void write_text(const std::filesystem::path& file, const std::string& text);

// a file removed if there is one, or throws Error with its path and the system's reason
void discard_file(const std::filesystem::path& file);

// strip blanks, tabs, line ends
std::string trim(std::string_view text);

// locale-free %.6g, for decks and device names
std::string spice_number(double value);

// line 1 first, a carriage return before the line feed dropped
std::vector<std::string> text_lines(const std::string& text);

}
