#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <string_view>
#include <vector>

#include "check/check.hpp"
#include "check/sta_logic.hpp"
#include "check/staged.hpp"

namespace udl {

// OpenSTA's leakage total against the expected sum
constexpr double sta_relative = 0.03;
bool sta_within(double total, double expected);

// a process run to its end, stdout and stderr in one log
struct ProgramRun {
    std::string command;                     // as printed in messages
    std::filesystem::path log;
    int status = 0;                          // exit status, or 128 + signal
    int signal = 0;
};

// throws Error when the program cannot be started
ProgramRun run_program(const std::string& program, const std::vector<std::string>& arguments,
                       const std::vector<std::string>& environment, const std::filesystem::path& folder,
                       const std::filesystem::path& log);

// log lines that make a run untrustworthy, as "LOG:LINE: text". A kit library name
// allows the warnings that the kit's Liberty read ahead of ours must give.
std::vector<std::string> sta_log_faults(std::string_view log, const std::string& file,
                                        const std::string& kit_library = "");

// report_power leakage by "NETLIST VECTOR", and what was wrong with a report that gave none
struct LeakageTotals {
    std::map<std::string, double> totals;
    std::map<std::string, std::string> faults;
    bool done = false;                       // the closing @done line was printed
};
LeakageTotals read_leakage_totals(std::string_view log, const std::string& file);

// datasheet power of every instance's state, throws naming the instance
double expected_leakage(const std::vector<InstanceState>& states, const std::map<std::string, CellLogic>& logic,
                        const std::map<std::string, const StagedCell*>& cells);

// one netlist of the check
struct StaNetlist {
    std::string label;                       // mapped, cells
    std::filesystem::path file;
    std::string error;                       // why the netlist could not be made or read
};

// everything but Yosys
struct StaInput {
    std::string corner;
    std::vector<const StagedCell*> cells;
    std::vector<StaNetlist> netlists;
    std::filesystem::path vectors;
    std::filesystem::path script;            // power.tcl
    std::string sta = "sta";
    std::filesystem::path kit_liberty;       // empty when the corner has no kit reference
    std::string kit_library;
    std::string no_kit_reason;
    std::filesystem::path work;
};

// one item per library order, netlist and vector, one per staged cell in no netlist,
// and the text of sta_CORNER.txt
Report sta_check(const StaInput& input);

// largest relative error of one order, null when none was judged; the first wins a tie
const Item* sta_worst(const std::vector<Item>& items, const std::string& order);

}
