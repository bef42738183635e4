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

}
