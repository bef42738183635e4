#pragma once

#include <cstddef>
#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "characterise/result.hpp"
#include "report/sweep.hpp"

namespace udl {

// first index wins a tie
std::pair<std::size_t, std::size_t> worst_least(const std::vector<double>& values);

// leakage.csv, one total row per state
std::string datasheet_csv_header();
std::string datasheet_csv_rows(const CellResult& result);

struct DatasheetRow {
    std::string cell, corner, state, source;   // state is the when string
    double volts = 0;
    double current = 0;     // A delivered
    double power = 0;       // W
    int line = 0;
};

// throws Error naming file:line
std::vector<DatasheetRow> read_datasheet_csv(const std::filesystem::path& file);

// stack current over one off device's ioff, from the stack model and from ngspice's operating points
struct StackFactor {
    std::string cell, corner, state;            // state is the when string
    bool predicted = false;
    double model = 0;
    bool simulated = false;
    double spice = 0;
};

// CELL.rst, one section per corner with its sweep when given, each sweep's plot relative to the datasheet, and
// the stack factors beside the states of a corner that has them
std::string datasheet_rst(const std::vector<CellResult>& corners_of_one_cell,
                          const std::vector<SweepResult>& sweeps = {},
                          const std::vector<StackFactor>& stack_factors = {});

}
