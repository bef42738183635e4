#pragma once

#include <string>
#include <vector>

#include "check/check.hpp"

namespace udl {

// checks.txt, one row per item
std::string checks_table(const std::vector<Item>& items);

// worst errors against their bounds
std::vector<std::string> worst_errors(const std::vector<Item>& items);

// one line per corner and check with several failing corner rows,
// e.g. "typ_1p20V_25C withheld by sta: 32 of 32 rows fail, worst ..."
std::vector<std::string> corner_failures(const std::vector<Item>& items);

// text columns, the first left and the rest right, each line after indent
std::string text_columns(const std::vector<std::vector<std::string>>& rows, const std::string& indent = "");

// e.g. "2.6290 fF" or "-"
std::string figure(double value, const std::string& unit);

}
