#pragma once

#include <string>
#include <vector>

#include "check/check.hpp"

namespace udl {

// build/reports/checks.txt: one aligned row per item
std::string checks_table(const std::vector<Item>& items);

// worst playback and capacitance error, as a share of the bound
std::vector<std::string> worst_errors(const std::vector<Item>& items);

// "63.7613 pW", "2.6290 fF", "4.3%", "-" when not finite
std::string figure(double value, const std::string& unit);

}
