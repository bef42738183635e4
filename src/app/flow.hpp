#pragma once

#include <filesystem>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include "check/check.hpp"
#include "config/config.hpp"
#include "check/stage.hpp"

namespace udl {

struct Options {
    std::filesystem::path config = "udleaksheet.toml";
    std::optional<int> jobs;
    std::optional<std::filesystem::path> cache;
    bool no_cache = false;
    std::optional<std::string> launcher;
    std::string command_line = "udleaksheet run";
    bool split_states = false;             // one ngspice process per state
};

// the configuration file with the command line's options over it
Config configured(const Options& options);

// characterise, gate, publish, report
int run_command(const Options& options, std::ostream& out, std::ostream& err);
int run_command(const Options& options, std::ostream& out, std::ostream& err, const Stages& gates,
                const Stages& reports);

// leakage decks of every cell and corner alone, timed, nothing written but the cache (benchmark)
int leakage_command(const Options& options, std::ostream& out, std::ostream& err);

// gates again on build/stage
int check_command(const Options& options, const std::string& which, std::ostream& out, std::ostream& err);

// the temperature sweep alone on the published cells, with its reports, plots and datasheets
int sweep_command(const Options& options, std::ostream& out, std::ostream& err);
int sweep_command(const Options& options, std::ostream& out, std::ostream& err, const Stages& reports);

// the stack model alone on the published cells, with its reports and datasheets
int model_command(const Options& options, std::ostream& out, std::ostream& err);

// report stages alone on the published cells; done names what a cell left out misses, e.g. "swept"
int report_command(const Options& options, std::ostream& out, std::ostream& err, const Stages& reports,
                   const std::string& done);

// cell and corner outcome
struct Verdict {
    std::string cell;
    std::string corner;
    std::vector<std::string> reasons;      // names the state and error
    std::vector<Item> failures;
    std::vector<std::filesystem::path> cache_entries;
    bool pass() const { return reasons.empty() && failures.empty(); }
    std::string summary() const;           // e.g. "CELL CORNER published"
    std::string faults() const;            // e.g. " read-back fails on !A&B"
};

// publish passing, remove failing
int publish(const std::filesystem::path& stage, const std::filesystem::path& lib, const std::vector<Verdict>& verdicts);

}
