#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "characterise/result.hpp"
#include "liberty/tree.hpp"
#include "report/datasheet.hpp"

namespace udl {

// build/stage/CORNER/CELL.{lib,json,csv,cache}
struct StagedCell {
    std::string cell;
    std::string corner;
    std::filesystem::path lib;
    CellResult result;
    Group library;
    std::vector<DatasheetRow> datasheet;
    std::vector<std::filesystem::path> cache_entries;   // cached runs behind its figures
};

std::filesystem::path staged_path(const std::filesystem::path& stage, const std::string& corner,
                                  const std::string& cell, const std::string& extension);

void write_staged(const std::filesystem::path& stage, const CellResult& result, const std::string& liberty,
                  const std::string& csv, const std::vector<std::filesystem::path>& cache_entries);
StagedCell load_staged(const std::filesystem::path& stage, const std::string& corner, const std::string& cell);
void remove_staged(const std::filesystem::path& stage, const std::string& corner, const std::string& cell);

}
