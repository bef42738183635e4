#pragma once

#include <filesystem>
#include <utility>
#include <string>
#include <vector>

#include "characterise/result.hpp"
#include "config/config.hpp"
#include "liberty/tree.hpp"
#include "report/datasheet.hpp"
#include "spice/decks.hpp"
#include "spice/job.hpp"

namespace udl {

struct Item {
    std::string check;      // read-back, playback, capacitance, kit
    std::string cell;       // empty for a row of the whole corner
    std::string corner;
    std::string state;      // when string, or pin and edge
    std::string what;       // power, a source name, rise, fall, capacitance
    std::string unit;       // W, A, F, or empty for a ratio
    double written = 0;
    double measured = 0;
    double bound = 0;
    bool judged = true;     // false for a row that only reports its error
    bool pass = false;
    std::string message;    // one line, names cell, corner and state

    bool failed() const { return judged && !pass; }
};

struct Report {
    std::vector<Item> items;
    std::vector<std::pair<std::string, std::string>> texts;   // build/reports file and its text
    bool pass() const;                     // false when empty
    std::vector<Item> failures() const;
};

// a new item, not yet passed, at the end of the report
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

// playback bound: 3% or a floor, whichever is larger; the floor is 10 pA (currents)
// or 10 pA times VDD (power)
constexpr double playback_relative = 0.03;
constexpr double playback_floor_amps = 10e-12;
bool within_bound(double written, double measured, double floor);

// settle test on total state power between the 3-4 ms and 4-5 ms windows:
// 0.5% or 0.1 pA times VDD, whichever is larger
bool settled(double first_window, double second_window, double vdd);

// operating_conditions names the corner; throws Error on an unknown name
const Corner& corner_of(const Group& library, const std::vector<Corner>& corners);

// every when decodes to one state, every state appears once, every value equals
// the characterised power to the printed precision
Report read_back(const Group& library, const CellResult& result);

// playback.sp, written from the Liberty alone; the kit netlist is included by path
Job playback_job(const Group& library, const std::filesystem::path& kit_netlist,
                 const std::vector<Corner>& corners, const DeckSettings& settings);
Report playback_judge(const Group& library, const std::vector<DatasheetRow>& datasheet,
                      const JobResult& result, const std::vector<Corner>& corners);

// second method for pin capacitance: the pin stepped through 10 kohm, charge of each edge
// integrated from the drop across the resistor (playback_capacitance.sp)
Job capacitance_playback_job(const Group& library, const std::filesystem::path& kit_netlist,
                             const std::vector<Corner>& corners, const DeckSettings& settings);
Report capacitance_playback_judge(const Group& library, const JobResult& result,
                                  const std::vector<Corner>& corners);
constexpr double capacitance_relative = 0.03;

// kit comparison of one corner: each written state against the kit's when that holds for it
struct KitComparison {
    Report report;                         // a row per state, then the median row
    double median = 0;                     // median absolute relative error
    bool pass = false;                     // median <= 40%
    std::string histogram;                 // text
};
constexpr double kit_median_bound = 0.40;
KitComparison compare_with_kit(const std::vector<Group>& libraries, const Group& kit_library,
                               const std::string& corner);

double median(std::vector<double> values);  // throws on empty

// helpers shared by the checks; each throws Error naming the Liberty file and line
double leakage_unit(const Group& library);                 // W per leakage_power_unit
double capacitance_unit(const Group& library);             // F per capacitive_load_unit
const Group& only_cell(const Group& library);              // the one cell of a staged library
std::vector<std::string> input_pins(const Group& cell);    // Liberty order
// instance nodes in the .subckt port order of the kit netlist: vdd, vss, lower-case pin names
std::string instance_nodes(const Group& cell, const std::vector<std::string>& inputs,
                           const std::filesystem::path& kit_netlist);
std::vector<unsigned> states_of(const Group& leakage, const std::vector<std::string>& inputs);  // states where when holds

}
