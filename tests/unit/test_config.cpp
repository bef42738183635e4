#include <cstdlib>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "common/error.hpp"
#include "config/config.hpp"

#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
using namespace udl::test;

namespace {

std::string failure(const char* file)
{
    setenv("PDK_ROOT", std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "kit-root", 1);
    return error_message([&] { udl::load_config(file); });
}

}

TEST_CASE("default configuration", "[config]")
{
    REQUIRE(std::getenv("PDK_ROOT"));
    udl::Config config = udl::load_config("udleaksheet.toml");
    CHECK(config.kit == "ihp-sg13g2");
    CHECK(config.cells == std::vector<std::string>{"sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_nand3_1",
                                                   "sg13g2_a221oi_1", "sg13g2_mux2_2", "sg13g2_xnor2_1",
                                                   "sg13g2_ebufn_2"});
    CHECK(config.cell_lines == std::vector<int>{1, 1, 1, 1, 1, 1, 2});
    CHECK(config.yosys == "yosys");
    CHECK(config.sta == "sta");
    std::vector<std::string> names;
    for (const udl::Corner& corner : config.corners)
        names.push_back(corner.name);
    CHECK(names == std::vector<std::string>{"typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C", "typ_1p50V_25C",
                                            "slow_1p35V_125C", "fast_1p65V_m40C", "typ_1p20V_125C"});
    CHECK(config.corner("slow_1p08V_125C").section == "mos_ss");
    CHECK(config.corner("fast_1p65V_m40C").vdd == 1.65);
    CHECK(config.corner("fast_1p32V_m40C").temperature == -40);
    CHECK_FALSE(config.corner("typ_1p20V_125C").no_kit_reference.empty());
    CHECK(config.corner("typ_1p20V_125C").temperature == 125);
    CHECK(config.corner("typ_1p20V_25C").section == "mos_tt");
    CHECK(config.corner("typ_1p20V_25C").vdd == 1.2);
    CHECK(config.corner("typ_1p20V_25C").temperature == 25);
    CHECK(config.jobs == 2);
    CHECK(config.cache == "build/cache");
    CHECK(config.launcher.empty());
    CHECK_THROWS_AS(config.corner("sf_1p20V_25C"), udl::Error);
}

TEST_CASE("configuration faults name file and line", "[config]")
{
    CHECK_THAT(failure("tests/cases/config/malformed.toml"), ContainsSubstring("malformed.toml:3"));
    CHECK_THAT(failure("tests/cases/config/unknown_key.toml"), ContainsSubstring("unknown_key.toml:5"));
    CHECK_THAT(failure("tests/cases/config/unknown_key.toml"), ContainsSubstring("flavour"));
    CHECK_THAT(failure("tests/cases/config/nokit.toml"), ContainsSubstring("nokit.toml:4"));
    CHECK_THAT(failure("tests/cases/config/nokit.toml"), ContainsSubstring("nokit"));
    CHECK_THAT(failure("tests/cases/config/bad_section.toml"), ContainsSubstring("bad_section.toml:8"));
    CHECK_THAT(failure("tests/cases/config/twice.toml"), ContainsSubstring("twice.toml:1"));
    CHECK_THAT(failure("tests/cases/config/absent.toml"), ContainsSubstring("absent.toml"));
}

TEST_CASE("configuration needs PDK_ROOT", "[config]")
{
    try {
        udl::parse_config("cells = [\"sg13g2_inv_1\"]\n[kit]\nname = \"ihp-sg13g2\"\n"
                          "[[corner]]\nname = \"t\"\nsection = \"mos_tt\"\nvdd = 1.2\ntemperature = 25\n",
                          "inline.toml", "");
        FAIL("no error");
    } catch (const udl::Error& fault) {
        CHECK_THAT(std::string(fault.what()), ContainsSubstring("PDK_ROOT"));
    }
}

namespace {

// error of an edited fixture
std::string swapped_failure(const std::string& fixture, const std::string& from, const std::string& to)
{
    std::string text = replaced(case_text("config/" + fixture), from, to);
    return error_message([&] { udl::parse_config(text, fixture, "kit-root"); });
}

}

TEST_CASE("cell and corner names of letters, digits and underscores are accepted", "[config]")
{
    udl::Config config = udl::parse_config(case_text("config/names.toml"), "names.toml", "kit-root");
    CHECK(config.cells == std::vector<std::string>{"sg13g2_inv_1", "sg13g2_nor2_1"});
    CHECK(config.cell_lines == std::vector<int>{1, 2});
    REQUIRE(config.corners.size() == 1);
    CHECK(config.corners[0].name == "typ_1p20V_25C");
}

TEST_CASE("a cell name with any other character is rejected at its line", "[config]")
{
    for (const char* name : {"sg13g2-nor2_1", "sg13g2.nor2_1", "cells/sg13g2_nor2_1", "sg13g2 nor2_1", "",
                             "../../../escape"}) {
        INFO(name);
        std::string message = swapped_failure("names.toml", "sg13g2_nor2_1", name);
        CHECK_THAT(message, ContainsSubstring("names.toml:2:"));
        CHECK_THAT(message, ContainsSubstring("cell name"));
    }
}

TEST_CASE("a corner name with any other character is rejected at its line", "[config]")
{
    for (const char* name : {"typ-1p20V_25C", "typ_1.20V_25C", "corners/typ_1p20V_25C", "typ 1p20V_25C", "",
                             "../../../escape"}) {
        INFO(name);
        std::string message = swapped_failure("names.toml", "typ_1p20V_25C", name);
        CHECK_THAT(message, ContainsSubstring("names.toml:8:"));
        CHECK_THAT(message, ContainsSubstring("corner name"));
    }
}

TEST_CASE("a corner without a kit reference gives its reason", "[config]")
{
    udl::Config config = udl::parse_config(case_text("config/no_kit_reference.toml"), "no_kit_reference.toml",
                                           "kit-root");
    REQUIRE(config.corners.size() == 2);
    CHECK(config.corners[0].no_kit_reference.empty());
    CHECK(config.corners[0].line == 6);
    CHECK(config.corners[1].no_kit_reference == "the kit ships typical Liberty at 25 degC only");
    CHECK(config.corners[1].line == 12);
    CHECK(udl::load_config("udleaksheet.toml").corners[0].no_kit_reference.empty());
}

TEST_CASE("an empty or non-string kit reference reason is rejected at its line", "[config]")
{
    const std::string reason = "\"the kit ships typical Liberty at 25 degC only\"";
    for (const char* value : {"\"\"", "\"  \"", "true", "125"}) {
        INFO(value);
        std::string message = swapped_failure("no_kit_reference.toml", reason, value);
        CHECK_THAT(message, ContainsSubstring("no_kit_reference.toml:17:"));
        CHECK_THAT(message, ContainsSubstring("no_kit_reference"));
    }
}

TEST_CASE("the sta programs are read from [run] and an empty one is rejected at its line", "[config]")
{
    const std::string head = "cells = [\"sg13g2_inv_1\"]\n[kit]\nname = \"ihp-sg13g2\"\n"
                             "[[corner]]\nname = \"typ_1p20V_25C\"\nsection = \"mos_tt\"\nvdd = 1.2\n"
                             "temperature = 25\n[run]\n";
    std::string base = head + "yosys = \"/opt/yosys/bin/yosys\"\nsta = \"sta-3.1\"\n";
    udl::Config config = udl::parse_config(base, "tools.toml", "kit-root");
    CHECK(config.yosys == "/opt/yosys/bin/yosys");
    CHECK(config.sta == "sta-3.1");

    for (const char* key : {"yosys", "sta"}) {
        INFO(key);
        std::string text = head + key + " = \"\"\n";
        std::string message = error_message([&] { udl::parse_config(text, "tools.toml", "kit-root"); });
        CHECK_THAT(message, ContainsSubstring("tools.toml:10:"));
        CHECK_THAT(message, ContainsSubstring(key));
    }
}

TEST_CASE("op iteration limits under the 100 that ngspice enforces are rejected at their line", "[config]")
{
    const std::string head = "cells = [\"sg13g2_inv_1\"]\n[kit]\nname = \"ihp-sg13g2\"\n"
                             "[[corner]]\nname = \"typ_1p20V_25C\"\nsection = \"mos_tt\"\nvdd = 1.2\n"
                             "temperature = 25\n[limits]\n";
    for (const char* key : {"itl1", "itl2"}) {
        INFO(key);
        udl::Config config = udl::parse_config(head + key + " = 100\n", "limits.toml", "kit-root");
        CHECK((std::string(key) == "itl1" ? config.limits.itl1 : config.limits.itl2) == 100);

        std::string message = error_message(
            [&] { udl::parse_config(head + key + " = 99\n", "limits.toml", "kit-root"); });
        CHECK_THAT(message, ContainsSubstring("limits.toml:10:"));
        CHECK_THAT(message, ContainsSubstring(std::string("'") + key + "' must be at least 100"));
    }
}
