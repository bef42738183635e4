#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace udl {

// V, A, W, F throughout
struct SourceCurrent {
    std::string name;      // VDD, VSS or an input
    double volts = 0;
    double delivered = 0;  // into the cell, the negated ngspice branch current
};

// PSP's operating point of one device. A pMOS is given in its own sense, as PSP reports it, so every current is
// mirrored: ids is positive from source to drain and a positive gate current leaves the gate.
struct DeviceOperatingPoint {
    std::string name;      // as in the netlist, e.g. XN0
    double ids = 0;        // channel current, drain to source
    double igs = 0;        // gate to source
    double igd = 0;        // gate to drain
    double igb = 0;        // gate to bulk
};

struct StateResult {
    unsigned index = 0;                      // bit (n-1-i) is input i
    std::string when;                        // e.g. "!A&B"
    std::vector<SourceCurrent> sources;      // VDD, VSS, then inputs
    double power = 0;                        // sum of volts times delivered
    std::map<std::string, double> nets;      // outputs and inner nets
    std::map<std::string, char> outputs;     // '0', '1' or 'Z'
    std::vector<DeviceOperatingPoint> devices;   // netlist order

    const SourceCurrent& source(const std::string& name) const;
    double supply() const;                   // delivered by VDD
    double ground() const;                   // returned into VSS
};

struct SideCapacitance {
    unsigned side = 0;                       // state with the pin clear
    std::string when;                        // side inputs only, e.g. "!B&C"
    double rise = 0;
    double fall = 0;
};

struct PinCapacitance {
    std::string pin;
    std::vector<SideCapacitance> sides;
    double rise = 0;                         // mean over sides
    double fall = 0;
    double capacitance = 0;                  // mean of rise and fall
};

struct CellResult {
    std::string cell;
    std::string corner;
    std::string section;
    double vdd = 0;
    double temperature = 0;
    double area = 0;                         // um2
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<StateResult> states;         // index order
    std::map<std::string, std::string> functions;     // by output
    std::map<std::string, std::string> three_state;   // Z condition by output
    std::vector<PinCapacitance> pins;        // inputs, then a three-state output

    double leakage_mean() const;             // cell_leakage_power
    const StateResult& state(unsigned index) const;
};

void save_result(const CellResult& result, const std::filesystem::path& file);
CellResult load_result(const std::filesystem::path& file);   // throws Error naming the file

}
