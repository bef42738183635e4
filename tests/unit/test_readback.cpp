#include <catch2/catch_test_macros.hpp>

#include <algorithm>

#include "check/check.hpp"
#include "liberty/tree.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;

namespace {

// the values nor2_readback.lib prints
CellResult nor2_result()
{
    CellResult result;
    result.cell = "sg13g2_nor2_1";
    result.corner = "typ_1p20V_25C";
    result.section = "mos_tt";
    result.vdd = 1.2;
    result.temperature = 25;
    result.inputs = {"A", "B"};
    result.outputs = {"Y"};
    const char* whens[] = {"!A&!B", "!A&B", "A&!B", "A&B"};
    const double powers[] = {80.1234e-12, 100.5678e-12, 70.4321e-12, 63.8767e-12};
    for (unsigned index = 0; index < 4; ++index) {
        StateResult state;
        state.index = index;
        state.when = whens[index];
        state.power = powers[index];
        result.states.push_back(state);
    }
    result.pins = {{"A", {}, 3.7e-15, 3.6e-15, 3.65e-15}, {"B", {}, 4.2e-15, 4.1e-15, 4.15e-15}};
    return result;
}

Report check(const std::string& text)
{
    return read_back(parse_liberty(text, "nor2_readback.lib"), nor2_result());
}

std::vector<std::string> failed_states(const Report& report)
{
    std::vector<std::string> states;
    for (const Item& item : report.failures())
        states.push_back(item.state);
    std::sort(states.begin(), states.end());
    return states;
}

}

TEST_CASE("read-back passes the written values", "[readback]")
{
    Report report = check(case_text("check/nor2_readback.lib"));
    CHECK(report.pass());
    // four states, the mean, three per pin
    CHECK(report.items.size() == 4 + 1 + 6);
}

TEST_CASE("read-back fails both states of a swapped when pair", "[readback]")
{
    std::string text = case_text("check/nor2_readback.lib");
    text = replaced(text, "when : \"A&!B\";", "when : \"SWAP\";");
    text = replaced(text, "when : \"A&B\";", "when : \"A&!B\";");
    text = replaced(text, "when : \"SWAP\";", "when : \"A&B\";");

    Report report = check(text);
    CHECK_FALSE(report.pass());
    CHECK(failed_states(report) == std::vector<std::string>{"A&!B", "A&B"});
}

TEST_CASE("read-back fails a missing state", "[readback]")
{
    std::string text = case_text("check/nor2_readback.lib");
    text = replaced(text, "    leakage_power () {\n      when : \"A&B\";\n      value : 63.8767;\n      related_pg_pin : VDD;\n    }\n",
                    "");
    Report report = check(text);
    CHECK_FALSE(report.pass());
    CHECK(failed_states(report) == std::vector<std::string>{"A&B"});
}

TEST_CASE("read-back fails a when that holds for two states", "[readback]")
{
    std::string text = replaced(case_text("check/nor2_readback.lib"), "when : \"A&!B\";", "when : \"A\";");
    Report report = check(text);
    CHECK_FALSE(report.pass());
    // the group and unclaimed A&!B
    CHECK(failed_states(report) == std::vector<std::string>{"A", "A&!B"});
}

TEST_CASE("read-back fails a value off in the last printed digit", "[readback]")
{
    SECTION("state power")
    {
        Report report = check(replaced(case_text("check/nor2_readback.lib"), "value : 63.8767;", "value : 63.8768;"));
        CHECK_FALSE(report.pass());
        std::vector<Item> failures = report.failures();
        REQUIRE(failures.size() == 1);
        const Item& item = failures.front();
        CHECK(item.state == "A&B");
        for (const char* part : {"sg13g2_nor2_1", "typ_1p20V_25C", "A&B", "63.8768", "63.8767"})
            CHECK(item.message.find(part) != std::string::npos);
    }
    SECTION("state power, one digit down")
    {
        Report report = check(replaced(case_text("check/nor2_readback.lib"), "value : 80.1234;", "value : 80.1233;"));
        CHECK(failed_states(report) == std::vector<std::string>{"!A&!B"});
    }
    SECTION("cell_leakage_power")
    {
        Report report = check(replaced(case_text("check/nor2_readback.lib"), "cell_leakage_power : 78.7500;",
                                       "cell_leakage_power : 78.7501;"));
        REQUIRE(report.failures().size() == 1);
        CHECK(report.failures().front().what == "cell_leakage_power");
    }
    SECTION("rise capacitance")
    {
        Report report = check(replaced(case_text("check/nor2_readback.lib"), "rise_capacitance : 0.0042000;",
                                       "rise_capacitance : 0.0042001;"));
        REQUIRE(report.failures().size() == 1);
        CHECK(report.failures().front().state == "B");
        CHECK(report.failures().front().what == "rise_capacitance");
    }
}

TEST_CASE("read-back fails a garbled or incomplete library", "[readback]")
{
    SECTION("a when naming a pin the cell does not have")
    {
        Report report = check(replaced(case_text("check/nor2_readback.lib"), "when : \"A&B\";", "when : \"A&C\";"));
        CHECK_FALSE(report.pass());
        CHECK(failed_states(report) == std::vector<std::string>{"A&B", "A&C"});
    }
    SECTION("no leakage_power_unit")
    {
        Report report = check(replaced(case_text("check/nor2_readback.lib"), "leakage_power_unit : \"1pW\";", ""));
        CHECK_FALSE(report.pass());
    }
    SECTION("a pin without capacitance")
    {
        Report report = check(replaced(case_text("check/nor2_readback.lib"), "fall_capacitance : 0.0036000;", ""));
        REQUIRE(report.failures().size() == 1);
        CHECK(report.failures().front().what == "fall_capacitance");
    }
    SECTION("a library of another corner")
    {
        CellResult result = nor2_result();
        result.corner = "slow_1p08V_125C";
        CHECK_FALSE(read_back(parse_liberty(case_text("check/nor2_readback.lib"), "nor2_readback.lib"), result).pass());
    }
    SECTION("another cell")
    {
        CellResult result = nor2_result();
        result.cell = "sg13g2_nand2_1";
        CHECK_FALSE(read_back(parse_liberty(case_text("check/nor2_readback.lib"), "nor2_readback.lib"), result).pass());
    }
}
