#pragma once

#include <string>
#include <vector>

#include "characterise/result.hpp"
#include "liberty/tree.hpp"

namespace udl {

// units, thresholds and delay model of the kit's typical Liberty; nothing else is copied
struct LibertyHeader {
    std::vector<Attribute> attributes;   // simple and complex, in the kit's order
};

LibertyHeader kit_header(const Group& kit_library);

// decimals of values in the written Liberty
constexpr int power_decimals = 4;        // pW
constexpr int capacitance_decimals = 7;  // pF

// one library per cell and corner; command names the generator for the header comment
std::string write_liberty(const CellResult& result, const LibertyHeader& header, const std::string& command);

}
