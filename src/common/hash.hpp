#pragma once

#include <string>
#include <string_view>

namespace udl {

class Sha256 {
public:
    Sha256();
    ~Sha256();
    Sha256(const Sha256&) = delete;
    Sha256& operator=(const Sha256&) = delete;

    void add(std::string_view data);
    std::string hex();

private:
    struct Context;
    Context* context_;
};

std::string sha256_hex(std::string_view data);

// a first line "sha256 HEX" of the rest, as cache entries and kept build files carry
std::string sealed(std::string_view content);
// the content after a matching line, or false when the line is missing or does not match
bool unseal(std::string_view text, std::string& content);

}
