#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "spice/parser.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

namespace {

// the expected rows of tests/cases/spice/nor2_leakage.sp
Job nor2_job()
{
    Job job;
    job.kind = "leakage";
    job.cell = "sg13g2_nor2_1";
    job.corner = "typ_1p20V_25C";
    const char* labels[] = {"state !A&!B", "state !A&B", "state A&!B", "state A&B"};
    for (int state = 0; state < 4; ++state) {
        ExpectedRow row;
        row.tags = {{"cell", job.cell}, {"corner", job.corner}, {"temp", "25"}, {"state", std::to_string(state)}};
        row.values = {"i_VDD", "i_VSS", "i_A", "i_B", "v_Y", "v_net1"};
        row.label = labels[state];
        job.expected.push_back(row);
    }
    return job;
}

// expects x and steps
Job small_job(int max_steps = 0)
{
    Job job;
    job.kind = "capacitance";
    job.cell = "sg13g2_inv_1";
    job.corner = "typ_1p20V_25C";
    job.max_steps = max_steps;
    ExpectedRow row;
    row.tags = {{"pin", "A"}, {"side", "0"}};
    row.values = {"q_rise", "steps"};
    row.label = "pin A";
    job.expected.push_back(row);
    return job;
}

const std::string begin_line = "@begin pin=A side=0\n";

}

TEST_CASE("parser reads every row of a real leakage run", "[parser]")
{
    auto result = parse_output(nor2_job(), case_text("spice/nor2_leakage.out"), "", 0);
    REQUIRE(result.ok);
    REQUIRE(result.rows.size() == 4);
    CHECK(result.rows[3].tags.at("state") == "3");
    CHECK(result.rows[3].values.at("i_VDD") == Approx(-1.16683e-11));
    CHECK(result.rows[2].values.at("v_net1") == Approx(0.18914));
    CHECK(result.rows[0].line > 0);
    CHECK(result.error.empty());
}

TEST_CASE("parser fails a garbled output and names the state", "[parser]")
{
    auto result = parse_output(nor2_job(), case_text("spice/nor2_garbled.out"), "", 0);
    CHECK_FALSE(result.ok);
    CHECK(result.rows.empty());
    CHECK_THAT(result.error, StartsWith("leakage sg13g2_nor2_1 typ_1p20V_25C state A&!B: "));
    CHECK_THAT(result.error, ContainsSubstring("i_VSS"));
}

TEST_CASE("parser fails a truncated output and names the state", "[parser]")
{
    auto result = parse_output(nor2_job(), case_text("spice/nor2_truncated.out"), "", 0);
    CHECK_FALSE(result.ok);
    CHECK(result.rows.empty());
    CHECK_THAT(result.error, StartsWith("leakage sg13g2_nor2_1 typ_1p20V_25C state A&!B: "));
}

TEST_CASE("parser puts a stderr error in the state whose row it emptied", "[parser]")
{
    // missing net in state 2
    auto result =
        parse_output(nor2_job(), case_text("spice/nor2_bad_probe.out"), case_text("spice/nor2_bad_probe.err"), 0);
    CHECK_FALSE(result.ok);
    CHECK(result.rows.empty());
    CHECK_THAT(result.error, StartsWith("leakage sg13g2_nor2_1 typ_1p20V_25C state A&!B: Error: "));
}

TEST_CASE("parser puts a stderr error in the state whose row is missing or repeated", "[parser]")
{
    const std::string out = case_text("spice/nor2_leakage.out");
    const std::string err = case_text("spice/nor2_bad_probe.err");
    auto row_line = [&](int state) {
        std::size_t start = out.find("@row cell=sg13g2_nor2_1 corner=typ_1p20V_25C temp=25 state=" +
                                     std::to_string(state) + " ");
        REQUIRE(start != std::string::npos);
        return out.substr(start, out.find('\n', start) + 1 - start);
    };

    auto missing = parse_output(nor2_job(), replaced(out, row_line(2), ""), err, 0);
    CHECK_FALSE(missing.ok);
    CHECK_THAT(missing.error, StartsWith("leakage sg13g2_nor2_1 typ_1p20V_25C state A&!B: Error: RHS"));

    auto repeated = parse_output(nor2_job(), replaced(out, row_line(1), row_line(1) + row_line(1)), err, 0);
    CHECK_FALSE(repeated.ok);
    CHECK_THAT(repeated.error, StartsWith("leakage sg13g2_nor2_1 typ_1p20V_25C state !A&B: Error: RHS"));
}

TEST_CASE("parser names the block of an error line in stdout", "[parser]")
{
    std::string out = case_text("spice/nor2_leakage.out");
    auto block = out.find("@begin cell=sg13g2_nor2_1 corner=typ_1p20V_25C temp=25 state=1");
    REQUIRE(block != std::string::npos);
    out.insert(out.find('\n', block) + 1, "  Error: no such vector vvdd#branch\n");

    auto result = parse_output(nor2_job(), out, "", 0);
    CHECK_FALSE(result.ok);
    CHECK_THAT(result.error,
               StartsWith("leakage sg13g2_nor2_1 typ_1p20V_25C state !A&B: Error: no such vector vvdd#branch"));
}

TEST_CASE("parser fails on every error prefix", "[parser]")
{
    const std::string row = "@row pin=A side=0 q_rise=-4.5e-15 steps=1000\n";
    REQUIRE(parse_output(small_job(), begin_line + row, "", 0).ok);

    for (const char* line : {"Error: RHS invalid", "ERROR: fatal error in ngspice, exit(1)",
                             "doAnalyses: TRAN:  Timestep too small", "Warning: singular matrix:  check node a"}) {
        CAPTURE(line);
        CHECK_FALSE(parse_output(small_job(), begin_line + row, std::string(line) + "\n", 0).ok);
        CHECK_FALSE(parse_output(small_job(), begin_line + std::string(line) + "\n" + row, "", 0).ok);
    }

    // other warnings and notes pass
    const std::string notes = "Warning from checkvalid: none\nNote: va: dc value used\n";
    CHECK(parse_output(small_job(), begin_line + row, notes, 0).ok);
}

TEST_CASE("parser fails an op that ngspice took from its transient op", "[parser]")
{
    const std::string row = "@row pin=A side=0 q_rise=-4.5e-15 steps=1000\n";
    const std::string notes = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                              "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                              "Note: Starting source stepping\nWarning: source stepping failed\n";

    auto result = parse_output(small_job(), begin_line + row,
                               notes + "Note: Transient op started\nNote: Transient op finished successfully\n", 0);
    CHECK_FALSE(result.ok);
    CHECK(result.rows.empty());
    CHECK_THAT(result.error, StartsWith("capacitance sg13g2_inv_1 typ_1p20V_25C pin A: the op did not converge, and "
                                        "ngspice fell back to its transient op"));
    CHECK_FALSE(parse_output(small_job(), begin_line + "Note: Transient op started\n" + row, "", 0).ok);

    // a fallback that ends in a newton solve passes
    CHECK(parse_output(small_job(), begin_line + row,
                       "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", 0).ok);
    CHECK(parse_output(small_job(), begin_line + row,
                       notes.substr(0, notes.find("Note: Starting source")) +
                           "Note: Starting source stepping\nNote: Source stepping completed\n", 0).ok);
}

TEST_CASE("parser splits lines on carriage returns", "[parser]")
{
    const std::string row = "@row pin=A side=0 q_rise=-4.5e-15 steps=1000\n";
    auto in_stderr = parse_output(small_job(), begin_line + row, "Reference value : 1.0e-09\rError: node a\n", 0);
    CHECK_FALSE(in_stderr.ok);
    CHECK_THAT(in_stderr.error, ContainsSubstring("pin A: Error: node a"));

    auto in_stdout = parse_output(small_job(), begin_line + "50%\rError: node a\r" + row, "", 0);
    CHECK_FALSE(in_stdout.ok);
    CHECK_THAT(in_stdout.error, ContainsSubstring("pin A: Error: node a"));

    // row after \r counts
    CHECK(parse_output(small_job(), begin_line + "50%\r" + row, "", 0).ok);
}

TEST_CASE("parser fails a value that is not a finite number", "[parser]")
{
    for (const char* value : {"nan", "NaN", "inf", "-inf", "1.2.3", "", "1e999", "1.0x", "--1"}) {
        CAPTURE(value);
        auto out = begin_line + "@row pin=A side=0 q_rise=" + value + " steps=10\n";
        auto result = parse_output(small_job(), out, "", 0);
        CHECK_FALSE(result.ok);
        CHECK(result.rows.empty());
        CHECK_THAT(result.error, ContainsSubstring("capacitance sg13g2_inv_1 typ_1p20V_25C pin A: q_rise"));
    }
    CHECK(parse_output(small_job(), "@row pin=A side=0 q_rise=-4.56117E-15 steps=10\n", "", 0).ok);
}

TEST_CASE("parser fails a missing value", "[parser]")
{
    auto result = parse_output(small_job(), "@row pin=A side=0 steps=10\n", "", 0);
    CHECK_FALSE(result.ok);
    CHECK_THAT(result.error, ContainsSubstring("pin A: q_rise missing"));

    // other keys must be numbers
    CHECK_FALSE(parse_output(small_job(), "@row pin=A side=0 q_rise=1 steps=10 extra=\n", "", 0).ok);
    CHECK_FALSE(parse_output(small_job(), "@row pin=A side=0 q_rise=1 steps=10 loose\n", "", 0).ok);
}

TEST_CASE("parser fails a non-zero exit status", "[parser]")
{
    auto result = parse_output(nor2_job(), case_text("spice/nor2_leakage.out"), "", 1);
    CHECK_FALSE(result.ok);
    CHECK(result.rows.empty());
    CHECK_THAT(result.error, ContainsSubstring("exit status 1"));
}

TEST_CASE("parser fails a missing, repeated or unknown row", "[parser]")
{
    const std::string row = "@row pin=A side=0 q_rise=1e-15 steps=10\n";
    CHECK_THAT(parse_output(small_job(), "", "", 0).error, ContainsSubstring("pin A: row missing"));
    CHECK_THAT(parse_output(small_job(), row + row, "", 0).error, ContainsSubstring("pin A: row present 2 times"));
    CHECK_FALSE(parse_output(small_job(), row + "@row pin=A side=1 q_rise=1e-15 steps=10\n", "", 0).ok);

    // error before any block
    auto early = parse_output(small_job(), "", "Error: Could not find library file cornerMOSlv.lib\n", 1);
    CHECK_THAT(early.error,
               StartsWith("capacitance sg13g2_inv_1 typ_1p20V_25C before any block: Error: Could not find"));
}

TEST_CASE("parser limits the transient step count", "[parser]")
{
    auto rows = [](int steps) { return "@row pin=A side=0 q_rise=1e-15 steps=" + std::to_string(steps) + "\n"; };
    CHECK(parse_output(small_job(1000), rows(999), "", 0).ok);
    CHECK(parse_output(small_job(1000), rows(1000), "", 0).ok);
    auto over = parse_output(small_job(1000), rows(1001), "", 0);
    CHECK_FALSE(over.ok);
    CHECK_THAT(over.error, ContainsSubstring("pin A: transient took 1001 steps, over the limit of 1000"));
    CHECK(parse_output(small_job(0), rows(5000000), "", 0).ok);
}

TEST_CASE("tags and values are told apart", "[parser]")
{
    for (const char* tag : {"cell", "corner", "temp", "state", "pin", "side", "edge", "point"})
        CHECK(is_tag(tag));
    CHECK_FALSE(is_tag("i_VDD"));
    CHECK_FALSE(is_tag("steps"));
}

TEST_CASE("parser fails a row that gives a tag or a value twice", "[parser]")
{
    auto tag = parse_output(small_job(), "@row pin=A pin=A side=0 q_rise=1e-15 steps=10\n", "", 0);
    CHECK_FALSE(tag.ok);
    CHECK_THAT(tag.error, ContainsSubstring("pin A: pin given twice at line 1"));

    auto value = parse_output(small_job(), "@row pin=A side=0 q_rise=1e-15 steps=10 q_rise=2e-15\n", "", 0);
    CHECK_FALSE(value.ok);
    CHECK(value.rows.empty());
    CHECK_THAT(value.error, ContainsSubstring("pin A: q_rise given twice at line 1"));
}
