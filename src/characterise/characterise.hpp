#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/result.hpp"
#include "config/config.hpp"
#include "kit/netlist.hpp"
#include "spice/job.hpp"

namespace udl {

// '0' below 10% of VDD, '1' above 90%, else '?'
char logic_level(double volts, double vdd);

// throws Error naming cell, corner and state on a missing row or an undecided output
CellResult characterise(const Subckt& cell, const Corner& corner, double area,
                        const std::vector<Row>& leakage, const std::vector<Row>& logic,
                        const std::vector<Row>& capacitance);

// Z states of each output that ever floats, decided as characterise() decides, to plan the driver-off
// capacitance jobs; throws Error naming cell, corner and state on a missing row or an undecided output
std::map<std::string, std::vector<unsigned>> floating_states(const Subckt& cell, const Corner& corner,
                                                             const std::vector<Row>& logic);

}
