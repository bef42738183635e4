#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sstream>
#include <vector>

#include "check/check.hpp"
#include "check/report.hpp"
#include "liberty/tree.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::EndsWith;

namespace {

Item item(const std::string& check, const std::string& state, const std::string& what, const std::string& unit,
          double written, double measured, double bound, bool pass)
{
    Item made;
    made.check = check;
    made.cell = "sg13g2_nor2_1";
    made.corner = "typ_1p20V_25C";
    made.state = state;
    made.what = what;
    made.unit = unit;
    made.written = written;
    made.measured = measured;
    made.bound = bound;
    made.pass = pass;
    return made;
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);
    return lines;
}

}

TEST_CASE("kit state rows print their error alone and the corner row its median", "[report]")
{
    std::vector<Group> ours{parse_liberty(case_text("check/kit_ours_inv.lib"), "kit_ours_inv.lib")};
    Group kit = parse_liberty(case_text("check/kit_like.lib"), "kit_like.lib");
    KitComparison comparison = compare_with_kit(ours, kit, "typ_1p20V_25C");
    std::vector<std::string> lines = lines_of(checks_table(comparison.report.items));
    REQUIRE(lines.size() == 4);

    // state row without verdict
    CHECK_THAT(lines[1], ContainsSubstring("90.0000 pW  100.0000 pW  -10.000%"));
    CHECK(lines[1].substr(lines[1].size() - 4) == "-  -");
    CHECK(lines[1].find("40.0%") == std::string::npos);

    // corner row with verdict
    CHECK_THAT(lines[3], ContainsSubstring("kit    *"));
    CHECK_THAT(lines[3], ContainsSubstring("median       10.0%"));
    CHECK(lines[3].substr(lines[3].size() - 11) == "40.0%  pass");
}

TEST_CASE("checks table keeps its columns aligned for a long figure name", "[report]")
{
    std::vector<Item> items{item("read-back", "A&B", "power", "W", 63.7613e-12, 63.7613e-12, 0, true),
                            item("read-back", "mean", "cell_leakage_power", "W", 82.3e-12, 82.3e-12, 0, true),
                            item("playback", "!A&!B", "VDD", "A", 1e-9, 1.2e-9, 1e-11, false)};
    std::vector<std::string> lines = lines_of(checks_table(items));
    REQUIRE(lines.size() == 4);

    std::size_t verdict = lines[0].find("verdict");
    std::size_t written = lines[0].find("written") + std::string("written").size();
    CHECK(lines[1].substr(verdict) == "pass");
    CHECK(lines[2].substr(verdict) == "pass");
    CHECK(lines[3].substr(verdict) == "FAIL");
    CHECK(lines[1].substr(written - 10, 10) == "63.7613 pW");
    CHECK(lines[2].substr(written - 10, 10) == "82.3000 pW");
    CHECK(lines[3].substr(written - 12, 12) == "1000.0000 pA");
}

TEST_CASE("worst errors name the item nearest its bound, in either order", "[report]")
{
    Item near = item("playback", "A&B", "power", "W", 64e-12, 60e-12, 8e-12, true);        // half the bound
    Item far = item("playback", "!A&B", "power", "W", 101e-12, 100e-12, 5e-12, true);     // a fifth
    Item capacitance = item("capacitance", "A", "rise_capacitance", "F", 2.63e-15, 2.60e-15, 0.078e-15, true);
    Item kit = item("kit", "A&B", "power", "W", 200e-12, 100e-12, 0, true);
    kit.judged = false;

    for (const auto& items : {std::vector<Item>{near, far, capacitance, kit}, std::vector<Item>{kit, capacitance, far, near}}) {
        std::vector<std::string> lines = worst_errors(items);
        REQUIRE(lines.size() == 2);
        CHECK(lines[0] == "capacitance worst error: 0.0300 fF, 1.154% (0.38 of its bound) at sg13g2_nor2_1 "
                          "typ_1p20V_25C A rise_capacitance");
        CHECK(lines[1] == "playback worst error: 4.0000 pW, 6.667% (0.50 of its bound) at sg13g2_nor2_1 "
                          "typ_1p20V_25C A&B power");
    }
}

TEST_CASE("of two items with equal shares the first is named the worst, in either order", "[report]")
{
    Item first = item("playback", "A&B", "power", "W", 64e-12, 60e-12, 8e-12, true);
    Item second = item("playback", "!A&B", "power", "W", 64e-12, 60e-12, 8e-12, true);
    CHECK_THAT(worst_errors({first, second}).at(0), EndsWith("at sg13g2_nor2_1 typ_1p20V_25C A&B power"));
    CHECK_THAT(worst_errors({second, first}).at(0), EndsWith("at sg13g2_nor2_1 typ_1p20V_25C !A&B power"));

    // corner rows
    auto corner_row = [](const std::string& state) {
        Item made = item("sta", state, "leakage", "W", 2e-9, 1e-9, 3e-11, false);
        made.cell.clear();
        made.message = "sta " + state + " at typ_1p20V_25C";
        return made;
    };
    Item one = corner_row("own cells v1"), two = corner_row("own cells v2");
    CHECK_THAT(corner_failures({one, two}).at(0), EndsWith("worst sta own cells v1 at typ_1p20V_25C"));
    CHECK_THAT(corner_failures({two, one}).at(0), EndsWith("worst sta own cells v2 at typ_1p20V_25C"));
}

TEST_CASE("worst errors leave out a check with no figures", "[report]")
{
    CHECK(worst_errors({}).empty());
    Item failed = item("playback", "A", "power", "W", 0, 0, 0, false);
    CHECK(worst_errors({failed}).empty());
}

TEST_CASE("a corner withheld by several rows is named once with its worst row, in either order", "[report]")
{
    auto corner_row = [](const std::string& state, double written, double measured, bool pass) {
        Item made = item("sta", state, "leakage", "W", written, measured, 0.03 * measured, pass);
        made.cell.clear();
        made.message = "sta " + state + " at typ_1p20V_25C";
        return made;
    };
    Item small = corner_row("own cells v1", 1.05e-9, 1e-9, false);
    Item large = corner_row("own cells v2", 2.00e-9, 1e-9, false);
    Item fine = corner_row("own cells v3", 1.01e-9, 1e-9, true);

    for (const auto& items : {std::vector<Item>{small, large, fine}, std::vector<Item>{large, fine, small}}) {
        std::vector<std::string> lines = corner_failures(items);
        REQUIRE(lines.size() == 1);
        CHECK(lines[0] == "typ_1p20V_25C withheld by sta: 2 of 3 rows fail, worst sta own cells v2 at typ_1p20V_25C");
    }

    // one failing row stays in the cell's line, cell rows never count
    Item cell_row = item("sta", "own cells v4", "leakage", "W", 2e-9, 1e-9, 3e-11, false);
    CHECK(corner_failures({small, fine, cell_row}).empty());
    CHECK(corner_failures({}).empty());
}
