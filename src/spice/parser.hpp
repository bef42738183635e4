#pragma once

#include <string>
#include <string_view>
#include <vector>

#include "spice/job.hpp"

namespace udl {

// other keys are values
bool is_tag(std::string_view key);

// judge one ngspice run
JobResult parse_output(const Job& job, std::string_view out, std::string_view err, int exit_status);

struct RowOutcome {
    bool ok = false;
    Row row;                                    // when ok
    std::string error;                          // names kind, cell, corner and row
};

// each expected row judged apart, for a job whose rows stand alone such as the temperature sweep. A row is ok
// when it appears once, whole and finite, with no error line in its own block. stderr has no blocks, so its error
// lines and a non-zero exit go to the rows that failed on their own, or to every row when none did.
std::vector<RowOutcome> parse_rows(const Job& job, std::string_view out, std::string_view err, int exit_status);

}
