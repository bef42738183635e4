#pragma once

#include <string>
#include <vector>

namespace udl {

// sh-style word split
std::vector<std::string> split_command(const std::string& text);

}
