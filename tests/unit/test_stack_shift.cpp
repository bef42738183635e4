#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "app/shift.hpp"
#include "check/check.hpp"
#include "kit/netlist.hpp"
#include "logic/logic.hpp"
#include "shift/shift.hpp"
#include "spice/parser.hpp"

#include "support.hpp"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using namespace udl;
using namespace udl::test;

namespace {

const Netlist& kit()
{
    static const Netlist netlist = read_netlist(kit_netlist());
    return netlist;
}

using Names = std::vector<std::string>;

unsigned state_of(const Subckt& cell, const std::string& when)
{
    for (unsigned state = 0; state < state_count(cell.inputs.size()); ++state)
        if (when_string(state, cell.inputs) == when)
            return state;
    FAIL("no state " << when << " in " << cell.name);
    return 0;
}

// input levels of a state, inner nets added by hand
std::map<std::string, char> input_levels(const Subckt& cell, const std::string& when,
                                         const std::map<std::string, char>& inner = {})
{
    std::map<std::string, char> levels = inner;
    unsigned state = state_of(cell, when);
    for (std::size_t i = 0; i < cell.inputs.size(); ++i)
        levels[cell.inputs[i]] = level(state, i, cell.inputs.size()) ? '1' : '0';
    return levels;
}

Shift shift_of(const std::string& cell, const std::string& state, double power, double doubled, double vdd = 1.2)
{
    Shift shift;
    shift.cell = cell;
    shift.corner = "typ_1p20V_25C";
    shift.state = state;
    shift.device = "XN0";
    shift.vdd = vdd;
    shift.power = power;
    shift.doubled = doubled;
    return shift;
}

// nor2_1 leakage rows printed by ngspice 45 at typ_1p20V_25C
std::vector<Row> nor2_rows()
{
    Job job = leakage_job(kit().cell("sg13g2_nor2_1"), typical, deck_settings());

    // the rows were captured before the deck printed device values, which the power does not use
    for (ExpectedRow& expected : job.expected)
        expected.values.erase(std::remove_if(expected.values.begin(), expected.values.end(),
                                             [](const std::string& name) {
                                                 return name.rfind("ids_", 0) == 0 || name.rfind("igs_", 0) == 0 ||
                                                        name.rfind("igd_", 0) == 0 || name.rfind("igb_", 0) == 0;
                                             }),
                              expected.values.end());
    JobResult result = parse_output(job, case_text("characterise/sg13g2_nor2_1_typ_1p20V_25C/leakage.rows"), "", 0);
    INFO(result.error);
    REQUIRE(result.ok);
    return result.rows;
}

std::string sample_report()
{
    std::vector<Shift> shifts{shift_of("sg13g2_nor2_1", "A&B", 63.7613e-12, 57.3530e-12),
                              shift_of("sg13g2_nand3_1", "!A&B&C", 89.2120e-12, 161.7802e-12),
                              shift_of("sg13g2_nand3_1", "A&!B&C", 62.5870e-12, 126.9498e-12)};
    shifts[0].device = "XP0";
    return shift_report_text(shifts, {"sg13g2_inv_1"}, " (sample)");
}

// first match after a marker
std::string replaced_after(const std::string& text, const std::string& marker, const std::string& from,
                           const std::string& to)
{
    std::size_t start = text.find(marker);
    REQUIRE(start != std::string::npos);
    return text.substr(0, start) + replaced(text.substr(start), from, to);
}

std::string report_error(const std::string& text)
{
    return error_message([&] { parse_shift_report(text, "stack_shift.txt"); });
}

const fs::path committed = fs::path(UDL_SOURCE_DIR) / "doc/stack_shift.txt";
const fs::path fault_patch = fs::path(UDL_SOURCE_DIR) / "tests/faults/stack_length_doubled.patch";

}

TEST_CASE("series devices of nor2_1, nand3_1 and the multi-stage cells", "[shift]")
{
    CHECK(series_devices(kit().cell("sg13g2_nor2_1")) == Names{"XP0", "XP1"});
    CHECK(series_devices(kit().cell("sg13g2_nand3_1")) == Names{"XN1", "XN2", "XN0"});
    CHECK(series_devices(kit().cell("sg13g2_inv_1")).empty());
    CHECK(stack_nodes(kit().cell("sg13g2_nand3_1")) == Names{"net2", "net3"});

    // stage outputs join both types, so the inverters that drive them are not in series
    CHECK(series_devices(kit().cell("sg13g2_ebufn_2")) == Names{"XN3", "XN2", "XP2", "XP3"});
    CHECK(series_devices(kit().cell("sg13g2_mux2_2")) == Names{"XP1", "XP4", "XP3", "XP2", "XN4", "XN2", "XN3", "XN1"});
}

TEST_CASE("only off devices of an off pull network are measured", "[shift]")
{
    const Subckt& nand3 = kit().cell("sg13g2_nand3_1");
    CHECK(off_stack_devices(nand3, input_levels(nand3, "!A&B&C")) == Names{"XN0"});
    CHECK(off_stack_devices(nand3, input_levels(nand3, "A&!B&C")) == Names{"XN1"});
    CHECK(off_stack_devices(nand3, input_levels(nand3, "A&B&!C")) == Names{"XN2"});
    CHECK(off_stack_devices(nand3, input_levels(nand3, "!A&!B&!C")) == Names{"XN1", "XN2", "XN0"});
    CHECK(off_stack_devices(nand3, input_levels(nand3, "A&B&C")).empty());

    const Subckt& nor2 = kit().cell("sg13g2_nor2_1");
    CHECK(off_stack_devices(nor2, input_levels(nor2, "A&B")) == Names{"XP0", "XP1"});
    CHECK(off_stack_devices(nor2, input_levels(nor2, "A&!B")) == Names{"XP0"});
    CHECK(off_stack_devices(nor2, input_levels(nor2, "!A&!B")).empty());
}

TEST_CASE("an off branch beside a conducting one is not an off stack", "[shift]")
{
    // S high and A1 low: net6 is pulled up through XP3 and XP4, so XP1 and XP2 are off but not in an off network
    const Subckt& mux2 = kit().cell("sg13g2_mux2_2");
    Names measured = off_stack_devices(mux2, input_levels(mux2, "A0&!A1&S", {{"Sb", '0'}, {"net6", '1'}}));
    CHECK(measured == Names{"XN2", "XN3"});

    // A1 high as well: both pMOS branches are off
    measured = off_stack_devices(mux2, input_levels(mux2, "A0&A1&S", {{"Sb", '0'}, {"net6", '0'}}));
    CHECK(measured == Names{"XP1", "XP4", "XP2"});
}

TEST_CASE("inner gate levels come from the leakage op", "[shift]")
{
    const Subckt& ebufn = kit().cell("sg13g2_ebufn_2");
    const unsigned state = state_of(ebufn, "A&!TE_B");
    Row row;
    row.values = {{"v_net1", 2e-8}, {"v_net3", 1.19999}, {"v_net2", 1.2}, {"v_net4", 0.05}, {"v_Z", 1.2}};
    std::map<std::string, char> levels = gate_levels(ebufn, typical, state, row);
    CHECK(levels.at("net1") == '0');
    CHECK(levels.at("net3") == '1');
    CHECK(levels.at("A") == '1');
    CHECK(levels.at("TE_B") == '0');
    CHECK(off_stack_devices(ebufn, levels) == Names{"XN2"});

    // just past 10% of VDD is undecided
    row.values["v_net1"] = 0.1 * 1.2 * (1 + 1e-6);
    CHECK_THAT(error_message([&] { gate_levels(ebufn, typical, state, row); }),
               ContainsSubstring("sg13g2_ebufn_2 at typ_1p20V_25C, state A&!TE_B: gate net net1 is at 0.12 V"));
    row.values["v_net1"] = 0.1 * 1.2 * (1 - 1e-6);
    CHECK(gate_levels(ebufn, typical, state, row).at("net1") == '0');

    row.values.erase("v_net3");
    CHECK_THAT(error_message([&] { gate_levels(ebufn, typical, state, row); }),
               ContainsSubstring("no voltage for the gate net net3"));
}

TEST_CASE("a series network that misses its rail is refused", "[shift]")
{
    Netlist netlist = parse_netlist(".subckt odd Y A B VDD VSS\n"
                                    "XN0 Y A mid VSS sg13_lv_nmos w=740n l=130n\n"
                                    "XN1 mid B Y VSS sg13_lv_nmos w=740n l=130n\n"
                                    "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n\n"
                                    ".ends\n",
                                    "odd.spice");
    const Subckt& odd = netlist.cell("odd");
    CHECK_THAT(error_message([&] { off_stack_devices(odd, input_levels(odd, "!A&!B")); }),
               ContainsSubstring("odd.spice:2: odd XN0 is in a series network that does not reach VSS"));
}

TEST_CASE("doubled length in the device record and the deck text", "[shift]")
{
    const Subckt& nand3 = kit().cell("sg13g2_nand3_1");
    Subckt doubled = doubled_length(nand3, "XN0");
    CHECK(doubled.devices.back().name == "XN0");
    CHECK(doubled.devices.back().l == Catch::Approx(260e-9));
    CHECK(doubled.devices.front().l == Catch::Approx(130e-9));
    CHECK_THAT(doubled.text, ContainsSubstring("XN0 Y A net2 VSS sg13_lv_nmos w=740.00n l=2.6e-07 ng=1"));
    CHECK(doubled.text == replaced(nand3.text, "XN0 Y A net2 VSS sg13_lv_nmos w=740.00n l=130.00n",
                                   "XN0 Y A net2 VSS sg13_lv_nmos w=740.00n l=2.6e-07"));

    // the reader takes the text back with the same length
    Netlist again = parse_netlist(doubled.text, "doubled.spice");
    CHECK(again.cell("sg13g2_nand3_1").devices.back().l == Catch::Approx(260e-9));

    Job base = leakage_job(nand3, typical, deck_settings());
    Job longer = leakage_job(doubled, typical, deck_settings());
    CHECK(longer.deck == replaced(base.deck, "l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1\n.ends",
                                  "l=2.6e-07 ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1\n.ends"));

    CHECK_THAT(error_message([&] { doubled_length(nand3, "XN9"); }), ContainsSubstring("sg13g2_nand3_1 has no device XN9"));
}

TEST_CASE("state power from a leakage row", "[shift]")
{
    const Subckt& nor2 = kit().cell("sg13g2_nor2_1");
    std::vector<Row> rows = nor2_rows();
    CellResult saved = saved_nor2();
    for (const Row& row : rows) {
        unsigned state = static_cast<unsigned>(std::stoul(row.tags.at("state")));
        CHECK(state_power(nor2, typical, state, row) == Catch::Approx(saved.state(state).power).epsilon(1e-5));
    }

    Row missing = rows[1];
    missing.values.erase("i_B");
    CHECK_THAT(error_message([&] { state_power(nor2, typical, 1, missing); }),
               ContainsSubstring("sg13g2_nor2_1 at typ_1p20V_25C, state !A&B: the leakage row has no current i_B"));
}

TEST_CASE("shift against the playback bound, just inside and just outside", "[shift]")
{
    // floor at 100 pW, 3% at 1 nW
    CHECK(shift_bound(100e-12, 1.2) == Catch::Approx(12e-12));
    CHECK(shift_bound(1000e-12, 1.2) == Catch::Approx(30e-12));
    CHECK(shift_bound(-1000e-12, 1.2) == Catch::Approx(30e-12));

    for (double power : {100e-12, 1000e-12}) {
        double bound = shift_bound(power, 1.2);
        double floor = playback_floor_amps * 1.2;
        CHECK(within_bound(power + bound * (1 - 1e-9), power, floor));
        CHECK_FALSE(within_bound(power + bound * (1 + 1e-9), power, floor));

        for (double sign : {1.0, -1.0}) {
            Shift inside = shift_of("sg13g2_nor2_1", "A&B", power, power + sign * 2 * bound * (1 - 1e-9));
            Shift outside = shift_of("sg13g2_nor2_1", "A&B", power, power + sign * 2 * bound * (1 + 1e-9));
            CHECK(inside.margin() < 1);
            CHECK(outside.margin() >= 1);
            CHECK_FALSE(chosen_shift({inside}));
            CHECK(chosen_shift({outside}));
        }
    }
}

TEST_CASE("the chosen shift is the largest of at least twice the bound, in either order", "[shift]")
{
    // largest shift but inside twice the 3% bound, then two over it
    Shift wide = shift_of("sg13g2_a221oi_1", "A1", 10000e-12, 10500e-12);
    Shift larger = shift_of("sg13g2_nand3_1", "!A&B&C", 89e-12, 161e-12);
    Shift smaller = shift_of("sg13g2_nor2_1", "!A&B", 100e-12, 56e-12);
    REQUIRE(wide.margin() < 1);
    REQUIRE(larger.margin() >= 1);
    REQUIRE(smaller.margin() >= 1);

    std::vector<Shift> shifts{wide, smaller, larger};
    CHECK(chosen_shift(shifts)->cell == "sg13g2_nand3_1");
    std::reverse(shifts.begin(), shifts.end());
    CHECK(chosen_shift(shifts)->cell == "sg13g2_nand3_1");
    CHECK_FALSE(chosen_shift({wide}));
    CHECK_FALSE(chosen_shift({}));

    sort_shifts(shifts);
    CHECK(shifts[0].cell == "sg13g2_a221oi_1");
    CHECK(shifts[2].cell == "sg13g2_nor2_1");
}

TEST_CASE("the shift report reads back what it wrote", "[shift]")
{
    ShiftReport report = parse_shift_report(sample_report(), "stack_shift.txt");
    CHECK(report.origin == "generated by udleaksheet shift (sample)");
    REQUIRE(report.chosen);
    CHECK(report.chosen->state == "!A&B&C");
    CHECK(report.without == Names{"sg13g2_inv_1"});
    REQUIRE(report.shifts.size() == 3);
    CHECK(report.shifts[0].state == "!A&B&C");
    CHECK(report.shifts[2].cell == "sg13g2_nor2_1");
    CHECK(report.shifts[2].power == Catch::Approx(63.7613e-12));
    REQUIRE(report.largest.size() == 2);
    CHECK(report.largest[1].device == "XP0");

    std::vector<Shift> none{shift_of("sg13g2_nor2_1", "A&B", 63.7613e-12, 57.3530e-12)};
    CHECK_FALSE(parse_shift_report(shift_report_text(none, {}, ""), "stack_shift.txt").chosen);
}

TEST_CASE("a garbled or short shift report fails", "[shift]")
{
    const std::string good = sample_report();
    CHECK_THAT(report_error(""), ContainsSubstring("stack_shift.txt:1: the first line does not begin with"));
    CHECK_THAT(report_error(replaced(good, "generated by", "made by")), ContainsSubstring("stack_shift.txt:1:"));
    CHECK_THAT(report_error(replaced(good, "chosen: sg13g2_nand3_1 typ_1p20V_25C !A&B&C XN0",
                                     "chosen: sg13g2_nand3_1 typ_1p20V_25C A&!B&C XN0")),
               ContainsSubstring("stack_shift.txt:2: chosen sg13g2_nand3_1 typ_1p20V_25C A&!B&C XN0, but the largest"));
    CHECK_THAT(report_error(replaced(good, "chosen: sg13g2_nand3_1 typ_1p20V_25C !A&B&C XN0", "chosen: none")),
               ContainsSubstring("stack_shift.txt:2:"));
    CHECK_THAT(report_error(replaced(good, "89.2120", "89.2x20")),
               ContainsSubstring("power_pW '89.2x20' is not a number"));
    CHECK_THAT(report_error(replaced(good, "161.7802", "161.7812")),
               ContainsSubstring("shift_pW 72.5682 does not match 72.5692"));
    CHECK_THAT(report_error(replaced_after(good, "every measured", "3.0237\n", "3.0247\n")),
               ContainsSubstring("margin 3.0247 does not match"));
    CHECK_THAT(report_error(replaced(good, "3.0237\n", "3.0247\n")),
               ContainsSubstring("sg13g2_nand3_1 typ_1p20V_25C does not match its largest measured row"));
    CHECK_THAT(report_error(replaced_after(good, "every measured", "  XP0", "  XP0  extra")),
               ContainsSubstring("11 fields, expected 10"));
    CHECK_THAT(report_error(replaced(good, "  XP0", "  XP0  extra")), ContainsSubstring("8 fields, expected 7"));
    CHECK_THAT(report_error(good.substr(0, good.find("every measured"))), ContainsSubstring("the report ends before"));
    CHECK_THAT(report_error(good + "\nleft over\n"), ContainsSubstring("unexpected line after the last table"));
    CHECK_THAT(report_error(replaced(good, "no series device: sg13g2_inv_1", "no series device: sg13g2_nor2_1")),
               ContainsSubstring("sg13g2_nor2_1 is listed as having no series device"));

    // rows out of order
    std::string swapped = good;
    std::size_t first = swapped.find("\nsg13g2_nand3_1", swapped.find("every measured")) + 1;
    std::size_t second = swapped.find('\n', first) + 1;
    std::size_t end = swapped.find('\n', second) + 1;
    std::string one = swapped.substr(first, second - first), two = swapped.substr(second, end - second);
    swapped.replace(first, end - first, two + one);
    CHECK_THAT(report_error(swapped), ContainsSubstring("not in order of falling shift"));

    CHECK_THAT(error_message([] { read_shift_report("tests/cases/shift/missing.txt"); }),
               ContainsSubstring("tests/cases/shift/missing.txt"));
}

TEST_CASE("the committed stack shift report holds the fault's margin", "[shift]")
{
    ShiftReport report = read_shift_report(committed);
    CHECK_THAT(report.origin, ContainsSubstring("(udleaksheet --jobs 2 shift, ngspice-45"));
    CHECK_THAT(report.origin, ContainsSubstring("7 cells at 7 corners"));
    REQUIRE(report.chosen);
    const Shift& chosen = *report.chosen;

    // the margin again, from the row's own figures and the playback bound
    const double floor = playback_floor_amps * chosen.vdd;
    const double bound = std::max(playback_relative * std::fabs(chosen.power), floor);
    const double shift = std::fabs(chosen.doubled - chosen.power);
    INFO(chosen.cell << " " << chosen.corner << " " << chosen.state << " " << chosen.device);
    CHECK(shift / (2 * bound) >= 1);
    CHECK_FALSE(within_bound(chosen.doubled, chosen.power, floor));

    // no larger shift reaches twice its bound
    for (const Shift& row : report.shifts) {
        const double row_bound = std::max(playback_relative * std::fabs(row.power), playback_floor_amps * row.vdd);
        const double row_shift = std::fabs(row.doubled - row.power);
        if (row_shift / (2 * row_bound) >= 1) {
            INFO(row.cell << " " << row.corner << " " << row.state << " " << row.device);
            CHECK(row_shift <= shift);
        }
    }

    // nor2_1's two-device pMOS stack at typ stays under the bound
    int stack = 0;
    for (const Shift& row : report.shifts)
        if (row.cell == "sg13g2_nor2_1" && row.corner == "typ_1p20V_25C" && row.state == "A&B") {
            CHECK(row.margin() < 1);
            ++stack;
        }
    CHECK(stack == 2);

    // the planted fault doubles the chosen device of the chosen cell
    REQUIRE(fs::is_regular_file(fault_patch));
    const std::string patch = read_text(fault_patch);
    CHECK_THAT(patch, ContainsSubstring("deliberate test bug: the netlist reader doubles l of " + chosen.device +
                                        " in " + chosen.cell));
    CHECK_THAT(patch, ContainsSubstring("open->name == \"" + chosen.cell + "\""));
    CHECK_THAT(patch, ContainsSubstring("device.name == \"" + chosen.device + "\""));
}

TEST_CASE("shift command on nor2_1 and nand3_1 at typ", "[shift][ngspice]")
{
    fs::remove_all(fs::path(UDL_SOURCE_DIR) / "build/test-shift");
    Options options;
    options.config = "tests/cases/shift/nor2_nand3.toml";
    options.jobs = 2;
    std::ostringstream out, err;
    int status = shift_command(options, out, err);
    INFO(out.str() << err.str());
    REQUIRE(status == 0);

    ShiftReport report = read_shift_report("build/test-shift/reports/stack_shift.txt");
    CHECK(report.without == Names{"sg13g2_inv_1"});
    REQUIRE(report.chosen);
    CHECK(report.chosen->cell == "sg13g2_nand3_1");
    CHECK(report.chosen->state == "!A&B&C");
    CHECK(report.chosen->device == "XN0");

    // the longer device leaks more
    CHECK(report.chosen->doubled > report.chosen->power);
    CHECK_THAT(out.str(), ContainsSubstring("chosen: sg13g2_nand3_1 typ_1p20V_25C !A&B&C XN0"));
    fs::remove_all(fs::path(UDL_SOURCE_DIR) / "build/test-shift");
}

TEST_CASE("shift command without ngspice writes no report", "[shift]")
{
    Options options;
    options.config = "tests/cases/shift/no_ngspice.toml";
    std::ostringstream out, err;
    CHECK(shift_command(options, out, err) == 2);
    CHECK_THAT(err.str(), ContainsSubstring("ngspice-not-installed"));
    CHECK_FALSE(fs::exists("build/test-shift-no-ngspice/reports/stack_shift.txt"));
}
