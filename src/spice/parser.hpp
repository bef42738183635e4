#pragma once

#include <string>
#include <string_view>
#include <vector>

#include "spice/job.hpp"

namespace udl {

// tag keys; every other key of a row is a value and must be a finite number
bool is_tag(std::string_view key);

// A job passes when exit is 0, no line of either stream starts with "Error",
// "doAnalyses" or "Warning: singular", and every expected row is present once
// with every value finite. Lines split on \n and \r. A failure names the job's
// kind, cell, corner and the state of the block it happened in ("@begin" lines).
JobResult parse_output(const Job& job, std::string_view out, std::string_view err, int exit_status);

}
