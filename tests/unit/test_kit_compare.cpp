#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "check/check.hpp"
#include "liberty/tree.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace {

std::vector<Group> ours()
{
    return {parse_liberty(case_text("check/kit_ours_inv.lib"), "kit_ours_inv.lib"),
            parse_liberty(case_text("check/kit_ours_nor2.lib"), "kit_ours_nor2.lib")};
}

Group kit(const std::string& text)
{
    return parse_liberty(text, "kit_like.lib");
}

const Item* item_of(const KitComparison& comparison, const std::string& cell, const std::string& state)
{
    for (const Item& item : comparison.report.items)
        if (item.cell == cell && item.state == state)
            return &item;
    return nullptr;
}

}

TEST_CASE("kit comparison matches when strings that name the output", "[kit]")
{
    KitComparison comparison = compare_with_kit(ours(), kit(case_text("check/kit_like.lib")), "typ_1p20V_25C");
    REQUIRE(comparison.report.items.size() == 7);
    CHECK(comparison.report.items.back().state.empty());
    CHECK(comparison.report.items.back().what == "median");
    CHECK(comparison.report.pass());
    CHECK(comparison.pass);

    // |errors| 10, 10, 20, 5, 30, 0 %
    CHECK_THAT(comparison.median, WithinAbs(0.10, 1e-12));
    const Item* inv_high = item_of(comparison, "sg13g2_inv_1", "A");
    REQUIRE(inv_high);
    CHECK_THAT(inv_high->measured, WithinAbs(100e-12, 1e-18));
    const Item* nor_high = item_of(comparison, "sg13g2_nor2_1", "A&!B");
    REQUIRE(nor_high);
    CHECK_THAT(nor_high->measured, WithinAbs(70e-12, 1e-18));

    CHECK(comparison.histogram.find("typ_1p20V_25C") != std::string::npos);
    CHECK(comparison.histogram.find("6 states") != std::string::npos);
    CHECK(comparison.histogram.find("10.0%") != std::string::npos);
}

TEST_CASE("kit comparison leaves out a state that no kit when holds for", "[kit]")
{
    // nor2_1 "!A&!B" at +20% drops out, leaving |errors| 10, 10, 5, 30, 0 %
    std::string text = replaced(case_text("check/kit_like.lib"), "when : \"!A&!B&Y\";", "when : \"!A&!B&!Y\";");
    KitComparison comparison = compare_with_kit(ours(), kit(text), "typ_1p20V_25C");
    CHECK(comparison.pass);
    CHECK(comparison.report.failures().empty());
    CHECK_THAT(comparison.median, WithinAbs(0.10, 1e-12));
    const Item* state = item_of(comparison, "sg13g2_nor2_1", "!A&!B");
    REQUIRE(state);
    CHECK_FALSE(state->judged);
    CHECK_THAT(state->message, ContainsSubstring("not compared, no kit leakage_power group holds for it"));
    CHECK_THAT(comparison.histogram, ContainsSubstring("6 states, 5 matched, 1 not compared, median |error| 10.0%"));
}

TEST_CASE("kit comparison lists the three-stated states of a cell without their kit groups as not compared", "[kit]")
{
    std::vector<Group> einvn{parse_liberty(case_text("check/kit_ours_einvn.lib"), "kit_ours_einvn.lib")};
    KitComparison comparison = compare_with_kit(einvn, kit(case_text("check/kit_like.lib")), "typ_1p20V_25C");
    CHECK(comparison.pass);
    CHECK(comparison.report.failures().empty());
    REQUIRE(comparison.report.items.size() == 5);

    // the driven states alone, at +5% and -5%
    CHECK_THAT(comparison.median, WithinAbs(0.05, 1e-12));
    const Item* driven = item_of(comparison, "sg13g2_einvn_2", "A&!TE_B");
    REQUIRE(driven);
    CHECK_THAT(driven->measured, WithinAbs(300e-12, 1e-18));
    for (const char* when : {"!A&TE_B", "A&TE_B"}) {
        const Item* off = item_of(comparison, "sg13g2_einvn_2", when);
        REQUIRE(off);
        CHECK_FALSE(off->judged);
        CHECK_FALSE(off->failed());
        CHECK(off->message == std::string("kit sg13g2_einvn_2 typ_1p20V_25C when \"") + when +
                                  "\": not compared, no kit leakage_power group holds for it");
    }
    CHECK(comparison.histogram ==
          "kit comparison typ_1p20V_25C: 4 states, 2 matched, 2 not compared, median |error| 5.0%\n"
          "    -10% to    0%    1 #\n"
          "      0% to   10%    1 #\n"
          "  not compared: sg13g2_einvn_2 when \"!A&TE_B\", no kit leakage_power group holds for it\n"
          "  not compared: sg13g2_einvn_2 when \"A&TE_B\", no kit leakage_power group holds for it\n");
}

TEST_CASE("kit comparison fails a three-state cell state that two kit whens hold for", "[kit]")
{
    std::string text = replaced(case_text("check/kit_like.lib"), "when : \"!A&!TE_B&Z\";", "when : \"!TE_B|Z\";");
    std::vector<Group> einvn{parse_liberty(case_text("check/kit_ours_einvn.lib"), "kit_ours_einvn.lib")};
    KitComparison comparison = compare_with_kit(einvn, kit(text), "typ_1p20V_25C");
    CHECK_FALSE(comparison.pass);
    REQUIRE(comparison.report.failures().size() == 1);
    CHECK(comparison.report.failures().front().state == "A&!TE_B");
    CHECK_THAT(comparison.report.failures().front().message, ContainsSubstring("2 kit leakage_power groups hold"));
}

TEST_CASE("kit comparison fails a cell of which the kit holds no state", "[kit]")
{
    // both kit whens name the output at the level the function never gives
    std::string text = replaced(case_text("check/kit_like.lib"), "when : \"!A&!TE_B&Z\";", "when : \"!A&!TE_B&!Z\";");
    text = replaced(text, "when : \"A&!TE_B&!Z\";", "when : \"A&!TE_B&Z\";");
    std::vector<Group> libraries = ours();
    libraries.push_back(parse_liberty(case_text("check/kit_ours_einvn.lib"), "kit_ours_einvn.lib"));
    KitComparison comparison = compare_with_kit(libraries, kit(text), "typ_1p20V_25C");
    CHECK_FALSE(comparison.pass);
    REQUIRE(comparison.report.failures().size() == 1);
    const Item failure = comparison.report.failures().front();
    CHECK(failure.cell == "sg13g2_einvn_2");
    CHECK(failure.state.empty());
    CHECK(failure.message == "kit sg13g2_einvn_2 typ_1p20V_25C: no kit leakage_power group holds for any of its "
                             "4 states");
    CHECK_THAT(comparison.histogram, ContainsSubstring("10 states, 6 matched, 4 not compared, median |error| 10.0%"));
}

TEST_CASE("kit comparison fails a state that two kit whens hold for", "[kit]")
{
    std::string text = replaced(case_text("check/kit_like.lib"), "when : \"!A&!B&Y\";", "when : \"!A\";");
    KitComparison comparison = compare_with_kit(ours(), kit(text), "typ_1p20V_25C");
    CHECK_FALSE(comparison.pass);
    REQUIRE(comparison.report.failures().size() == 1);
    CHECK(comparison.report.failures().front().state == "!A&B");
}

TEST_CASE("kit comparison fails a cell the kit lacks", "[kit]")
{
    std::string text = replaced(case_text("check/kit_like.lib"), "cell (sg13g2_inv_1)", "cell (sg13g2_inv_2)");
    KitComparison comparison = compare_with_kit(ours(), kit(text), "typ_1p20V_25C");
    CHECK_FALSE(comparison.pass);
    REQUIRE(comparison.report.failures().size() == 2);
    CHECK(comparison.report.failures().front().message.find("no cell sg13g2_inv_1") != std::string::npos);
}

TEST_CASE("kit comparison gates the median at 40%", "[kit]")
{
    // both inv_1 states off by the same amount against kit values 100 and 50
    auto inv = [](const char* high, const char* low) {
        std::string text = case_text("check/kit_ours_inv.lib");
        text = replaced(text, "value : 90.0000;", std::string("value : ") + high + ";");
        text = replaced(text, "value : 55.0000;", std::string("value : ") + low + ";");
        return std::vector<Group>{parse_liberty(text, "kit_ours_inv.lib")};
    };
    Group reference = kit(case_text("check/kit_like.lib"));

    KitComparison inside = compare_with_kit(inv("139.0000", "69.5000"), reference, "typ_1p20V_25C");
    CHECK_THAT(inside.median, WithinAbs(0.39, 1e-9));
    CHECK(inside.pass);

    KitComparison outside = compare_with_kit(inv("141.0000", "70.5000"), reference, "typ_1p20V_25C");
    CHECK_THAT(outside.median, WithinAbs(0.41, 1e-9));
    CHECK_FALSE(outside.pass);
    REQUIRE(outside.report.failures().size() == 1);
    CHECK(outside.report.failures().front().what == "median");
    CHECK(outside.report.failures().front().cell.empty());

    KitComparison below = compare_with_kit(inv("59.0000", "29.5000"), reference, "typ_1p20V_25C");
    CHECK_THAT(below.median, WithinAbs(0.41, 1e-9));
    CHECK_FALSE(below.pass);
}

TEST_CASE("kit comparison fails a library of another corner and an empty set", "[kit]")
{
    Group reference = kit(case_text("check/kit_like.lib"));
    CHECK_FALSE(compare_with_kit(ours(), reference, "slow_1p08V_125C").pass);

    KitComparison none = compare_with_kit({}, reference, "typ_1p20V_25C");
    CHECK_FALSE(none.pass);
}

TEST_CASE("kit comparison fails a kit library without a power unit", "[kit]")
{
    std::string text = replaced(case_text("check/kit_like.lib"), "leakage_power_unit : \"1pW\";", "");
    KitComparison comparison = compare_with_kit(ours(), kit(text), "typ_1p20V_25C");
    CHECK_FALSE(comparison.pass);
    CHECK_FALSE(comparison.report.pass());
}

TEST_CASE("kit comparison histogram bins signed errors by tens of percent", "[kit]")
{
    // inv_1 at -15% and +25%, nor2_1 at +2.5%, -5%, +15% and +150% against kit_like.lib
    std::string inv = case_text("check/kit_ours_inv.lib");
    inv = replaced(inv, "value : 90.0000;", "value : 85.0000;");
    inv = replaced(inv, "value : 55.0000;", "value : 62.5000;");
    std::string nor2 = case_text("check/kit_ours_nor2.lib");
    nor2 = replaced(nor2, "value : 96.0000;", "value : 82.0000;");
    nor2 = replaced(nor2, "value : 91.0000;", "value : 80.5000;");
    nor2 = replaced(nor2, "value : 60.0000;", "value : 150.0000;");
    std::vector<Group> libraries{parse_liberty(inv, "kit_ours_inv.lib"), parse_liberty(nor2, "kit_ours_nor2.lib")};

    KitComparison comparison = compare_with_kit(libraries, kit(case_text("check/kit_like.lib")), "typ_1p20V_25C");
    CHECK(comparison.histogram == "kit comparison typ_1p20V_25C: 6 states, 6 matched, median |error| 15.0%\n"
                                  "    -20% to  -10%    1 #\n"
                                  "    -10% to    0%    1 #\n"
                                  "      0% to   10%    1 #\n"
                                  "     10% to   20%    1 #\n"
                                  "     20% to   30%    1 #\n"
                                  "     30% to   40%    0\n"
                                  "     40% to   50%    0\n"
                                  "     50% to   60%    0\n"
                                  "     60% to   70%    0\n"
                                  "     70% to   80%    0\n"
                                  "     80% to   90%    0\n"
                                  "     90% to  100%    0\n"
                                  "    100% and up      1 #\n");
}

TEST_CASE("kit comparison pairs every ebufn_2 state with the kit's TE_B state", "[kit]")
{
    Group sample = read_liberty("lib/typ_1p20V_25C/sg13g2_ebufn_2.lib");
    Group reference = read_liberty(kit_liberty());
    KitComparison comparison = compare_with_kit({sample}, reference, "typ_1p20V_25C");
    CHECK(comparison.report.failures().empty());

    const Group* kit_cell = reference.child("cell", "sg13g2_ebufn_2");
    REQUIRE(kit_cell);
    int matched = 0;
    for (const Group* leakage : only_cell(sample).children("leakage_power")) {
        std::string when = leakage->value("when");
        const Item* state = item_of(comparison, "sg13g2_ebufn_2", when);
        REQUIRE(state);
        INFO(when);

        // the kit names TE_B in every when, so each state has its own kit group
        const Group* twin = nullptr;
        for (const Group* group : kit_cell->children("leakage_power"))
            if (group->value("when") == when)
                twin = group;
        REQUIRE(twin);
        CHECK_THAT(state->measured, WithinAbs(twin->number("value") * 1e-12, 1e-18));
        CHECK_THAT(state->written, WithinAbs(leakage->number("value") * 1e-12, 1e-18));
        ++matched;
    }
    CHECK(matched == 4);
}
