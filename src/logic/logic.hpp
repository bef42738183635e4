#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace udl {

// bit (n-1-i) of a state index holds input i
unsigned state_count(std::size_t inputs);
bool level(unsigned state, std::size_t input, std::size_t count);
std::map<std::string, bool> levels(unsigned state, const std::vector<std::string>& inputs);

// every input, e.g. "!A&B&!C"
std::string when_string(unsigned state, const std::vector<std::string>& inputs);

// states with the pin clear
std::vector<unsigned> sides_of(std::size_t pin, std::size_t count);

// other inputs, e.g. "!A&C"
std::string side_when(unsigned side, std::size_t pin, const std::vector<std::string>& inputs);

// minimised, in Liberty syntax
std::string sum_of_products(const std::vector<bool>& on, const std::vector<std::string>& inputs);
// a don't-care state may be covered or not, and may not also be on
std::string sum_of_products(const std::vector<bool>& on, const std::vector<bool>& dont_care,
                            const std::vector<std::string>& inputs);

}
