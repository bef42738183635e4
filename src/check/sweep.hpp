#pragma once

#include <string>
#include <vector>

#include "check/check.hpp"
#include "kit/netlist.hpp"
#include "liberty/tree.hpp"
#include "report/sweep.hpp"

namespace udl {

// every state at corner_sweep_temperatures, in one ngspice process
Job sweep_job(const Subckt& cell, const Corner& corner, const DeckSettings& settings);

// a point is ok only when its row parsed whole with every value finite and its power is positive
CellSweep judge_sweep(const Subckt& cell, const Corner& corner, const Job& job, const JobResult& result);

// each state's point at the corner's own temperature against its Liberty value, equal at the written decimals,
// and against the characterisation record's unrounded power when given
struct SweepAgreement {
    Report report;                       // an item per state
    bool compared = false;               // at least one state
    double largest = 0;                  // W, over the states compared
    std::string largest_state;
    double record_largest = -1;          // W, negative without a record
};
SweepAgreement compare_with_liberty(const CellSweep& sweep, const Group& library,
                                    const std::vector<std::string>& inputs, const CellResult* record = nullptr);

// the point at the corner's own temperature of each state that the agreement failed, with the item's message; a
// failure that names no state marks every state's point
void mark_misses(CellSweep& sweep, const SweepAgreement& agreement);

struct JudgedSweep {
    SweepResult result;
    SweepAgreement agreement;
};

// items, notes, sweeps and sweep_CORNER.txt of one corner
Report sweep_corner_report(const Corner& corner, const std::vector<JudgedSweep>& cells);

}
