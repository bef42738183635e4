#pragma once

#include "liberty/tree.hpp"

namespace udl {

// every value Liberty types as a number reads whole, or Error at file:line
void check_numbers(const Group& group);

}
