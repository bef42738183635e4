#pragma once

#include <string>
#include <vector>

#include "characterise/result.hpp"
#include "liberty/tree.hpp"

namespace udl {

// units, thresholds and delay model
struct LibertyHeader {
    std::vector<Attribute> attributes;   // in the kit's order
};

LibertyHeader kit_header(const Group& kit_library);

// written decimals
constexpr int power_decimals = 4;        // pW
constexpr int capacitance_decimals = 7;  // pF

// one cell at one corner
std::string write_liberty(const CellResult& result, const LibertyHeader& header, const std::string& command);

}
