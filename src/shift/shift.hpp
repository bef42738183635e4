#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "kit/netlist.hpp"
#include "spice/job.hpp"

namespace udl {

// inner nets that join the channels of one device type only, so a stage output is not one
std::vector<std::string> stack_nodes(const Subckt& cell);

// devices with a drain or source on a stack node, netlist order
std::vector<std::string> series_devices(const Subckt& cell);

// '0' or '1' for every gate net: inputs from the state, rails as tied, inner nets from the leakage op;
// throws Error naming cell, corner, state and net on a level between 10% and 90% of VDD
std::map<std::string, char> gate_levels(const Subckt& cell, const Corner& corner, unsigned state, const Row& leakage);

// series devices that are off in a pull network with no on path from its rail to a stage output
std::vector<std::string> off_stack_devices(const Subckt& cell, const std::map<std::string, char>& levels);

// copy with one device's l doubled, in the record and in the subcircuit text the decks copy
Subckt doubled_length(const Subckt& cell, const std::string& device);

// sum over the sources of volts times delivered current, W
double state_power(const Subckt& cell, const Corner& corner, unsigned state, const Row& leakage);

// playback bound on a state's power
double shift_bound(double power, double vdd);

// one device of one state, W
struct Shift {
    std::string cell, corner, state, device;
    double vdd = 0;
    double power = 0;
    double doubled = 0;

    double shift() const;
    double bound() const;
    double margin() const;    // shift over twice the bound
};

// measured states of every series device; doubled holds the rows of each device's deck
std::vector<Shift> measure_shifts(const Subckt& cell, const Corner& corner, const std::vector<Row>& base,
                                  const std::map<std::string, std::vector<Row>>& doubled);

// largest shift first, then cell, corner, state and device
void sort_shifts(std::vector<Shift>& shifts);

// largest shift with a margin of at least 1, or none
std::optional<Shift> chosen_shift(const std::vector<Shift>& shifts);

struct ShiftReport {
    std::string origin;                      // first line
    std::optional<Shift> chosen;
    std::vector<std::string> without;        // cells with no series device
    std::vector<Shift> largest;              // of each cell and corner
    std::vector<Shift> shifts;               // every measured row, file order
};

// first line from origin, which must not hold a line end
std::string shift_report_text(std::vector<Shift> shifts, const std::vector<std::string>& without,
                              const std::string& origin);

// throws Error naming file and line on any line it cannot read or any figure that does not add up
ShiftReport parse_shift_report(const std::string& text, const std::filesystem::path& file);
ShiftReport read_shift_report(const std::filesystem::path& file);

}
