#pragma once

#include <string>
#include <vector>

namespace udl {

// words of a launcher prefix, quotes and backslashes as in sh
std::vector<std::string> split_command(const std::string& text);

}
