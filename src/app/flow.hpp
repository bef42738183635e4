#pragma once

#include <filesystem>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include "check/check.hpp"
#include "check/stage.hpp"

namespace udl {

struct Options {
    std::filesystem::path config = "udleaksheet.toml";
    std::optional<int> jobs;
    std::optional<std::filesystem::path> cache;
    bool no_cache = false;
    std::optional<std::string> launcher;
    std::string command_line = "udleaksheet run";
    bool split_states = false;             // benchmark: one ngspice process per state
};

// characterise into build/stage, run the gates there, publish whole cells that pass, then the reports
int run_command(const Options& options, std::ostream& out, std::ostream& err);
int run_command(const Options& options, std::ostream& out, std::ostream& err, const Stages& gates,
                const Stages& reports);

// the gates again on the staged files: one by name, or all
int check_command(const Options& options, const std::string& which, std::ostream& out, std::ostream& err);

// a cell at a corner, with every gate's failures
struct Verdict {
    std::string cell;
    std::string corner;
    std::vector<std::string> reasons;      // one line each, names the state and error
    std::vector<Item> failures;
    std::vector<std::filesystem::path> cache_entries;
    bool pass() const { return reasons.empty() && failures.empty(); }
    std::string summary() const;           // "CELL CORNER published" or "... not published: ..."
    std::string faults() const;            // " read-back fails on !A&B A&B; playback fails on ..."
};

// copies stage/CORNER/CELL.lib to lib/CORNER/CELL.lib for each passing verdict and removes the
// published file of every failing one; returns the published count
int publish(const std::filesystem::path& stage, const std::filesystem::path& lib, const std::vector<Verdict>& verdicts);

}
