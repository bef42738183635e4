#pragma once

#include <cstddef>
#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "characterise/result.hpp"

namespace udl {

// index of the greatest and of the least value; the first wins a tie; throws on empty
std::pair<std::size_t, std::size_t> worst_least(const std::vector<double>& values);

// build/datasheet/leakage.csv rows: cell,corner,state,source,volts,current_pA,power_pW
// plus one row a state with source "total"
std::string datasheet_csv_header();
std::string datasheet_csv_rows(const CellResult& result);

struct DatasheetRow {
    std::string cell, corner, state, source;   // state is the when string; source "total" for the state's sum
    double volts = 0;
    double current = 0;     // A delivered
    double power = 0;       // W
    int line = 0;
};

// throws Error naming file:line on a garbled row, and naming the file when it is missing
std::vector<DatasheetRow> read_datasheet_csv(const std::filesystem::path& file);

// build/datasheet/CELL.rst, one table a corner
std::string datasheet_rst(const std::vector<CellResult>& corners_of_one_cell);

}
