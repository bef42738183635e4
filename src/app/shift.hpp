#pragma once

#include <ostream>

#include "app/flow.hpp"

namespace udl {

// leakage of every off-stack series device with its l doubled, to build/reports/stack_shift.txt
int shift_command(const Options& options, std::ostream& out, std::ostream& err);

}
