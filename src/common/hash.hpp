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

}
