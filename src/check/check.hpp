#pragma once

#include <filesystem>
#include <utility>
#include <string>
#include <vector>

#include "characterise/result.hpp"
#include "config/config.hpp"
#include "liberty/tree.hpp"
#include "report/datasheet.hpp"
#include "report/sweep.hpp"
#include "spice/decks.hpp"
#include "spice/job.hpp"

namespace udl {

struct Item {
    std::string check;      // read-back, playback, capacitance, kit
    std::string cell;       // empty for a corner row
    std::string corner;
    std::string state;      // when, or pin and edge
    std::string what;       // power, source, rise, fall, capacitance
    std::string unit;       // empty for a ratio
    double written = 0;
    double measured = 0;
    double bound = 0;
    bool judged = true;     // false for an error row
    bool pass = false;
    std::string message;    // names cell, corner and state

    bool failed() const { return judged && !pass; }
};

struct Report {
    std::vector<Item> items;
    std::vector<std::pair<std::string, std::string>> texts;   // build/reports file and its text
    std::vector<std::string> notes;                          // printed on standard error
    std::vector<SweepResult> sweeps;                         // for the datasheet
    std::vector<StackFactor> stack_factors;                  // for the datasheet
    bool pass() const;                     // false when empty
    std::vector<Item> failures() const;
};

// new item at the end
inline Item& add_item(Report& report, const std::string& check, const std::string& cell, const std::string& corner,
                      const std::string& state, const std::string& what, const std::string& unit = "W")
{
    Item& item = report.items.emplace_back();
    item.check = check;
    item.cell = cell;
    item.corner = corner;
    item.state = state;
    item.what = what;
    item.unit = unit;
    return item;
}

// playback bound
constexpr double playback_relative = 0.03;
constexpr double playback_floor_amps = 10e-12;   // times VDD for power
bool within_bound(double written, double measured, double floor);

// settle test on total power
bool settled(double first_window, double second_window, double vdd);

// corner from operating_conditions
const Corner& corner_of(const Group& library, const std::vector<Corner>& corners);

// written Liberty against the result
Report read_back(const Group& library, const CellResult& result);

// playback.sp from the Liberty alone
Job playback_job(const Group& library, const std::filesystem::path& kit_netlist,
                 const std::vector<Corner>& corners, const DeckSettings& settings);
Report playback_judge(const Group& library, const std::vector<DatasheetRow>& datasheet,
                      const JobResult& result, const std::vector<Corner>& corners);

// pin capacitance through 10 kohm, one job per input and per three-state output
std::vector<Job> capacitance_playback_jobs(const Group& library, const std::filesystem::path& kit_netlist,
                                           const std::vector<Corner>& corners, const DeckSettings& settings);
Report capacitance_playback_judge(const Group& library, const JobResult& result,
                                  const std::vector<Corner>& corners);
constexpr double capacitance_relative = 0.03;

// one corner against the kit
struct KitComparison {
    Report report;                         // per state, then the median
    double median = 0;                     // median absolute relative error
    bool pass = false;                     // median <= 40%
    std::string histogram;                 // text
};
constexpr double kit_median_bound = 0.40;
KitComparison compare_with_kit(const std::vector<Group>& libraries, const Group& kit_library,
                               const std::string& corner);

double median(std::vector<double> values);  // throws on empty

// helpers, errors name file:line
double leakage_unit(const Group& library);                 // W per leakage_power_unit
double capacitance_unit(const Group& library);             // F per capacitive_load_unit
const Group& only_cell(const Group& library);              // the single cell
std::vector<std::string> input_pins(const Group& cell);    // in Liberty order
// nodes in kit port order
std::string instance_nodes(const Group& cell, const std::vector<std::string>& inputs,
                           const std::filesystem::path& kit_netlist);
std::vector<unsigned> states_of(const Group& leakage, const std::vector<std::string>& inputs);  // states where when holds

}
