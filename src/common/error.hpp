#pragma once

#include <stdexcept>
#include <string>

namespace udl {

// user-facing failure
class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

inline std::string at(const std::string& file, int line)
{
    return line > 0 ? file + ":" + std::to_string(line) : file;
}

}
