#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace udl {

// SI units throughout: V, A, W, F
struct SourceCurrent {
    std::string name;      // VDD, VSS, or an input pin
    double volts = 0;
    double delivered = 0;  // current the source delivers into the cell: minus ngspice's branch current
};

struct StateResult {
    unsigned index = 0;                      // bit (n-1-i) is input i
    std::string when;                        // "!A&B"
    std::vector<SourceCurrent> sources;      // VDD, VSS, then inputs in port order
    double power = 0;                        // sum of volts times delivered
    std::map<std::string, double> nets;      // outputs and inner nets, V
    std::map<std::string, char> outputs;     // '0', '1' or 'Z'

    const SourceCurrent& source(const std::string& name) const;
    double supply() const;                   // delivered by VDD
    double ground() const;                   // returned into VSS
};

struct SideCapacitance {
    unsigned side = 0;                       // state index with the pin's bit clear
    std::string when;                        // side inputs only, "!B&C"; "" for a one-input cell
    double rise = 0;                         // F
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
    double area = 0;                         // um2 from the LEF
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<StateResult> states;         // every state, index order
    std::map<std::string, std::string> functions;     // output -> minimised sum of products
    std::map<std::string, std::string> three_state;   // output -> sum of products of its Z states
    std::vector<PinCapacitance> pins;        // inputs in port order, then a three-state output (driver off)

    double leakage_mean() const;             // W, cell_leakage_power
    const StateResult& state(unsigned index) const;
};

void save_result(const CellResult& result, const std::filesystem::path& file);
CellResult load_result(const std::filesystem::path& file);   // throws Error naming the file

}
