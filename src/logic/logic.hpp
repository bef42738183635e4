#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace udl {

// bit (n-1-i) of a state index holds input i, so index order is truth-table order
unsigned state_count(std::size_t inputs);
bool level(unsigned state, std::size_t input, std::size_t count);
std::map<std::string, bool> levels(unsigned state, const std::vector<std::string>& inputs);

// "!A&B&!C", every input named, in input order
std::string when_string(unsigned state, const std::vector<std::string>& inputs);

// side states of a pin: every state with the pin's own bit clear
std::vector<unsigned> sides_of(std::size_t pin, std::size_t count);

// other inputs of a side state ("!A&C"), empty for a one-input cell
std::string side_when(unsigned side, std::size_t pin, const std::vector<std::string>& inputs);

// minimised sum of products in Liberty syntax: "!A&!B", "!A|!B|!C", "0", "1"
std::string sum_of_products(const std::vector<bool>& on, const std::vector<std::string>& inputs);

}
