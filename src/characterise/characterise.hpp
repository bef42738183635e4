#pragma once

#include <string>
#include <vector>

#include "characterise/result.hpp"
#include "config/config.hpp"
#include "kit/netlist.hpp"
#include "spice/job.hpp"

namespace udl {

// logic level of a node: '0' below 10% of VDD, '1' above 90%, otherwise '?'
char logic_level(double volts, double vdd);

// From the rows of a passed leakage, logic and capacitance job. Throws Error naming
// cell, corner and state where a row is missing or the output is undecided.
CellResult characterise(const Subckt& cell, const Corner& corner, double area,
                        const std::vector<Row>& leakage, const std::vector<Row>& logic,
                        const std::vector<Row>& capacitance);

}
