#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <map>

#include "check/check.hpp"
#include "common/error.hpp"
#include "liberty/tree.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;

namespace {

std::vector<Corner> corners()
{
    return {typical, {"slow_1p08V_125C", "mos_ss", 1.08, 125, "", 0}};
}

// passing rows from the datasheet
JobResult datasheet_rows(const std::vector<DatasheetRow>& datasheet)
{
    const std::map<std::string, std::string> index = {{"!A&!B", "0"}, {"!A&B", "1"}, {"A&!B", "2"}, {"A&B", "3"}};
    std::map<std::string, Row> rows;
    for (const DatasheetRow& entry : datasheet) {
        Row& row = rows[entry.state];
        row.tags = {{"cell", entry.cell}, {"corner", entry.corner}, {"state", index.at(entry.state)}};
        if (entry.source == "total") {
            row.values["p_early"] = entry.power;
            row.values["p_late"] = entry.power;
            row.values["steps"] = 300;
        } else
            row.values["i_" + entry.source] = -entry.current;
    }
    JobResult result;
    result.ok = true;
    for (const auto& [state, row] : rows)
        result.rows.push_back(row);
    return result;
}

Row& row_of(JobResult& result, const std::string& state)
{
    for (Row& row : result.rows)
        if (row.tags.at("state") == state)
            return row;
    FAIL("no row for state " + state);
    return result.rows.front();
}

std::vector<std::string> failed(const Report& report)
{
    std::vector<std::string> names;
    for (const Item& item : report.failures())
        names.push_back(item.state + " " + item.what);
    return names;
}

}

TEST_CASE("corner_of maps the operating conditions to the model section", "[corner]")
{
    Group library = parse_liberty(case_text("check/nor2_playback.lib"), "nor2_playback.lib");
    std::vector<Corner> table = corners();
    CHECK(corner_of(library, table).section == "mos_tt");
    CHECK(corner_of(library, table).name == "typ_1p20V_25C");
}

TEST_CASE("corner_of fails on an unknown or inconsistent corner", "[corner]")
{
    std::vector<Corner> table = corners();
    std::string text = case_text("check/nor2_playback.lib");

    SECTION("unknown name")
    {
        std::string odd = replaced(replaced(text, "operating_conditions (typ_1p20V_25C)", "operating_conditions (odd_1p20V_25C)"),
                                   "default_operating_conditions : typ_1p20V_25C;",
                                   "default_operating_conditions : odd_1p20V_25C;");
        Group library = parse_liberty(odd, "nor2_playback.lib");
        CHECK_THROWS_WITH(corner_of(library, table),
                          ContainsSubstring("nor2_playback.lib:") && ContainsSubstring("odd_1p20V_25C"));
    }
    SECTION("default names no group")
    {
        Group library = parse_liberty(
            replaced(text, "default_operating_conditions : typ_1p20V_25C;", "default_operating_conditions : slow_1p08V_125C;"),
            "nor2_playback.lib");
        CHECK_THROWS_AS(corner_of(library, table), Error);
    }
    SECTION("no default_operating_conditions")
    {
        Group library =
            parse_liberty(replaced(text, "default_operating_conditions : typ_1p20V_25C;", ""), "nor2_playback.lib");
        CHECK_THROWS_AS(corner_of(library, table), Error);
    }
    SECTION("voltage of another corner")
    {
        Group library = parse_liberty(replaced(text, "voltage : 1.2;", "voltage : 1.08;"), "nor2_playback.lib");
        CHECK_THROWS_WITH(corner_of(library, table), ContainsSubstring("nor2_playback.lib:") && ContainsSubstring("voltage"));
    }
    SECTION("temperature of another corner")
    {
        Group library = parse_liberty(replaced(text, "temperature : 25;", "temperature : 125;"), "nor2_playback.lib");
        CHECK_THROWS_AS(corner_of(library, table), Error);
    }
}

TEST_CASE("playback judge finds the state written 37 pW too high", "[playback]")
{
    Group library = parse_liberty(case_text("check/nor2_playback.lib"), "nor2_playback.lib");
    std::vector<DatasheetRow> datasheet = read_datasheet_csv(case_file("check/nor2_datasheet.csv"));
    JobResult result = datasheet_rows(datasheet);

    Report report = playback_judge(library, datasheet, result, corners());
    // six items per state
    CHECK(report.items.size() == 4 * 6);
    CHECK(failed(report) == std::vector<std::string>{"A&B power"});
    CHECK_THAT(report.failures().front().message, ContainsSubstring("sg13g2_nor2_1") && ContainsSubstring("A&B"));
}

TEST_CASE("playback judge limits", "[playback]")
{
    std::string text = replaced(case_text("check/nor2_playback.lib"), "value : 100.7613;", "value : 63.7613;");
    Group library = parse_liberty(text, "nor2_playback.lib");
    std::vector<DatasheetRow> datasheet = read_datasheet_csv(case_file("check/nor2_datasheet.csv"));
    JobResult result = datasheet_rows(datasheet);
    CHECK(playback_judge(library, datasheet, result, corners()).pass());

    SECTION("power just inside and just outside the 12 pW floor")
    {
        row_of(result, "3").values["p_early"] = 75.7e-12;
        row_of(result, "3").values["p_late"] = 75.7e-12;
        row_of(result, "0").values["p_early"] = 69.42e-12;
        row_of(result, "0").values["p_late"] = 69.42e-12;
        CHECK(playback_judge(library, datasheet, result, corners()).pass());
        row_of(result, "3").values["p_early"] = 75.8e-12;
        row_of(result, "3").values["p_late"] = 75.8e-12;
        row_of(result, "0").values["p_early"] = 69.31e-12;
        row_of(result, "0").values["p_late"] = 69.31e-12;
        CHECK(failed(playback_judge(library, datasheet, result, corners())) ==
              std::vector<std::string>{"!A&!B power", "A&B power"});
    }
    SECTION("source current just inside and just outside the 10 pA floor")
    {
        row_of(result, "3").values["i_VDD"] = -(11.6683e-12 + 9.9e-12);
        row_of(result, "1").values["i_B"] = -(21.195e-12 - 9.9e-12);
        CHECK(playback_judge(library, datasheet, result, corners()).pass());
        row_of(result, "3").values["i_VDD"] = -(11.6683e-12 + 10.1e-12);
        row_of(result, "1").values["i_B"] = -(21.195e-12 - 10.1e-12);
        CHECK(failed(playback_judge(library, datasheet, result, corners())) ==
              std::vector<std::string>{"!A&B B", "A&B VDD"});
    }
    SECTION("a state that has not settled")
    {
        row_of(result, "2").values["p_early"] = 70.3317e-12 * 1.006;
        CHECK(failed(playback_judge(library, datasheet, result, corners())) == std::vector<std::string>{"A&!B settle"});
    }
    SECTION("a datasheet row missing for a source")
    {
        std::vector<DatasheetRow> partial;
        for (const DatasheetRow& row : datasheet)
            if (!(row.state == "!A&!B" && row.source == "VSS"))
                partial.push_back(row);
        CHECK(failed(playback_judge(library, partial, result, corners())) == std::vector<std::string>{"!A&!B VSS"});
    }
    SECTION("a missing result row or value")
    {
        row_of(result, "1").values.erase("i_A");
        result.rows.erase(result.rows.begin());
        CHECK(failed(playback_judge(library, datasheet, result, corners())) ==
              std::vector<std::string>{"!A&!B power", "!A&B A"});
    }
    SECTION("a failed run")
    {
        result.ok = false;
        result.error = "playback sg13g2_nor2_1 typ_1p20V_25C state A&B: timestep too small";
        Report report = playback_judge(library, datasheet, result, corners());
        CHECK(report.items.size() == 4);
        CHECK_FALSE(report.pass());
    }
    SECTION("a library without a power unit")
    {
        Group garbled = parse_liberty(replaced(text, "leakage_power_unit : \"1pW\";", ""), "nor2_playback.lib");
        Report report = playback_judge(garbled, datasheet, result, corners());
        CHECK_FALSE(report.pass());
        CHECK_THAT(report.failures().front().message, ContainsSubstring("nor2_playback.lib"));
    }
    SECTION("an unknown corner")
    {
        CHECK_FALSE(playback_judge(library, datasheet, result, {corners().back()}).pass());
    }
}

TEST_CASE("playback of A&B matches its op value", "[playback][ngspice]")
{
    Group library =
        parse_liberty(case_text("check/nor2_one_state.lib"), case_file("check/nor2_one_state.lib").string());
    Job playback = playback_job(library, kit_netlist(), corners(), deck_settings());
    CHECK_THAT(playback.deck, ContainsSubstring("method=gear") && ContainsSubstring(".lib cornerMOSlv.lib mos_tt"));

    Job op;
    op.kind = "op";
    op.cell = "sg13g2_nor2_1";
    op.corner = "typ_1p20V_25C";
    op.deck = "op of sg13g2_nor2_1 in the state A&B\n"
              ".lib cornerMOSlv.lib mos_tt\n"
              ".include \"" + kit_netlist().string() + "\"\n"
              ".option gmin=1e-15\n"
              ".temp 25\n"
              "vvdd vdd 0 dc 1.2\nvvss vss 0 dc 0\nva a 0 dc 1.2\nvb b 0 dc 1.2\n"
              "x1 y a b vdd vss sg13g2_nor2_1\n"
              ".control\n"
              "echo @begin cell=sg13g2_nor2_1 corner=typ_1p20V_25C state=3\n"
              "destroy all\n"
              "op\n"
              "let p = -(v(vdd)*i(vvdd) + v(vss)*i(vvss) + v(a)*i(va) + v(b)*i(vb))\n"
              "echo @row state=3 p=$&p\n"
              ".endc\n.end\n";
    op.expected = {{{{"state", "3"}}, {"p"}, "state A&B"}};

    std::vector<JobResult> results = run_jobs_in({playback, op}, "test-runs/check-playback-op", 2);
    REQUIRE(results[0].ok);
    REQUIRE(results[1].ok);
    const Row& played = results[0].rows.at(0);
    double op_power = results[1].rows.at(0).values.at("p");
    CHECK_THAT(played.values.at("p_late"), WithinRel(op_power, 0.001));
    CHECK(settled(played.values.at("p_early"), played.values.at("p_late"), 1.2));
    CHECK(played.values.at("steps") < deck_settings().limits.max_steps);
}

TEST_CASE("playback of nor2_1 fails only the state written 37 pW too high", "[playback][ngspice]")
{
    Group library = parse_liberty(case_text("check/nor2_playback.lib"), case_file("check/nor2_playback.lib").string());
    std::vector<DatasheetRow> datasheet = read_datasheet_csv(case_file("check/nor2_datasheet.csv"));
    Job job = playback_job(library, kit_netlist(), corners(), deck_settings());
    CHECK(job.expected.size() == 4);

    std::vector<JobResult> results = run_jobs_in({job}, "test-runs/check-playback-nor2");
    REQUIRE(results[0].ok);
    Report report = playback_judge(library, datasheet, results[0], corners());
    CHECK(report.items.size() == 4 * 6);
    CHECK(failed(report) == std::vector<std::string>{"A&B power"});
}

TEST_CASE("playback job fails on a when it cannot decode", "[playback]")
{
    std::string text = case_text("check/nor2_playback.lib");
    SECTION("a when that holds for two states")
    {
        Group library = parse_liberty(replaced(text, "when : \"A&B\";", "when : \"A\";"), "nor2_playback.lib");
        CHECK_THROWS_AS(playback_job(library, kit_netlist(), corners(), deck_settings()), Error);
    }
    SECTION("two whens of one state")
    {
        Group library = parse_liberty(replaced(text, "when : \"A&B\";", "when : \"B&A\";"), "nor2_playback.lib");
        CHECK_NOTHROW(playback_job(library, kit_netlist(), corners(), deck_settings()));
        library = parse_liberty(replaced(text, "when : \"A&B\";", "when : \"A&!B\";"), "nor2_playback.lib");
        CHECK_THROWS_WITH(playback_job(library, kit_netlist(), corners(), deck_settings()),
                          ContainsSubstring("nor2_playback.lib:"));
    }
    SECTION("a cell the kit lacks")
    {
        Group library = parse_liberty(replaced(text, "cell (sg13g2_nor2_1)", "cell (sg13g2_nor2_7)"), "nor2_playback.lib");
        CHECK_THROWS_AS(playback_job(library, kit_netlist(), corners(), deck_settings()), Error);
    }
}

namespace {

// sides averaging the written values
JobResult nor2_rows()
{
    struct Side {
        const char* pin;
        const char* side;
        double rise;
        double fall;
    };
    const Side sides[] = {{"A", "0", 3.8e-15, 3.5e-15}, {"A", "1", 4.2e-15, 3.7e-15},
                          {"B", "0", 2.92e-15, 3.08e-15}, {"B", "2", 3.12e-15, 2.88e-15}};
    JobResult result;
    result.ok = true;
    for (const Side& side : sides) {
        Row row;
        row.tags = {{"cell", "sg13g2_nor2_1"}, {"corner", "typ_1p20V_25C"}, {"pin", side.pin}, {"side", side.side}};
        row.values = {{"q_rise", side.rise * 1.2}, {"q_fall", -side.fall * 1.2}, {"steps", 5300}};
        result.rows.push_back(row);
    }
    return result;
}

Group nor2_with(const std::vector<std::pair<std::string, std::string>>& changes)
{
    std::string text = case_text("check/nor2_capacitance.lib");
    for (const auto& [from, to] : changes)
        text = replaced(text, from, to);
    return parse_liberty(text, "nor2_capacitance.lib");
}

Row& capacitance_row(JobResult& result, const std::string& pin, const std::string& side)
{
    for (Row& row : result.rows)
        if (row.tags.at("pin") == pin && row.tags.at("side") == side)
            return row;
    FAIL("no row for pin " + pin + " side " + side);
    return result.rows.front();
}

}

TEST_CASE("capacitance judge takes each edge's mean over the sides", "[capacitance]")
{
    Report report = capacitance_playback_judge(nor2_with({}), nor2_rows(), corners());
    CHECK(report.pass());
    REQUIRE(report.items.size() == 6);
    CHECK(report.items[0].what == "rise_capacitance");
    CHECK_THAT(report.items[0].measured, WithinRel(4.0e-15, 1e-9));
    CHECK_THAT(report.items[1].measured, WithinRel(3.6e-15, 1e-9));
    CHECK_THAT(report.items[2].measured, WithinRel(3.8e-15, 1e-9));
    CHECK_THAT(report.items[3].measured, WithinRel(3.02e-15, 1e-9));
    CHECK_THAT(report.items[0].message,
               ContainsSubstring("sg13g2_nor2_1") && ContainsSubstring("typ_1p20V_25C") && ContainsSubstring("pin A") &&
                   ContainsSubstring("4 fF written") && ContainsSubstring("4 fF from the step"));
}

TEST_CASE("capacitance judge limits in both directions", "[capacitance]")
{
    JobResult rows = nor2_rows();
    const std::string rise = "rise_capacitance : 0.0040000;";
    const std::string fall = "fall_capacitance : 0.0036000;";
    const std::string mean = "  capacitance : 0.0038000;";

    SECTION("rise, bound 0.12 fF")
    {
        CHECK(capacitance_playback_judge(nor2_with({{rise, "rise_capacitance : 0.0041190;"}}), rows, corners()).pass());
        CHECK(capacitance_playback_judge(nor2_with({{rise, "rise_capacitance : 0.0038810;"}}), rows, corners()).pass());
        CHECK(failed(capacitance_playback_judge(nor2_with({{rise, "rise_capacitance : 0.0041210;"}}), rows,
                                                corners())) == std::vector<std::string>{"A rise_capacitance"});
        CHECK(failed(capacitance_playback_judge(nor2_with({{rise, "rise_capacitance : 0.0038790;"}}), rows,
                                                corners())) == std::vector<std::string>{"A rise_capacitance"});
    }
    SECTION("fall, bound 0.108 fF")
    {
        CHECK(capacitance_playback_judge(nor2_with({{fall, "fall_capacitance : 0.0037070;"}}), rows, corners()).pass());
        CHECK(capacitance_playback_judge(nor2_with({{fall, "fall_capacitance : 0.0034930;"}}), rows, corners()).pass());
        CHECK(failed(capacitance_playback_judge(nor2_with({{fall, "fall_capacitance : 0.0037090;"}}), rows,
                                                corners())) == std::vector<std::string>{"A fall_capacitance"});
        CHECK(failed(capacitance_playback_judge(nor2_with({{fall, "fall_capacitance : 0.0034910;"}}), rows,
                                                corners())) == std::vector<std::string>{"A fall_capacitance"});
    }
    SECTION("capacitance, bound 0.114 fF")
    {
        CHECK(capacitance_playback_judge(nor2_with({{mean, "  capacitance : 0.0039130;"}}), rows, corners()).pass());
        CHECK(capacitance_playback_judge(nor2_with({{mean, "  capacitance : 0.0036870;"}}), rows, corners()).pass());
        CHECK(failed(capacitance_playback_judge(nor2_with({{mean, "  capacitance : 0.0039150;"}}), rows, corners())) ==
              std::vector<std::string>{"A capacitance"});
        CHECK(failed(capacitance_playback_judge(nor2_with({{mean, "  capacitance : 0.0036850;"}}), rows, corners())) ==
              std::vector<std::string>{"A capacitance"});
    }
}

TEST_CASE("capacitance judge compares rise and fall each with its own edge", "[capacitance]")
{
    // A's edges differ by 11%, B's by 1.3%
    Group swapped = nor2_with({{"rise_capacitance : 0.0040000;", "rise_capacitance : 0.0036000;"},
                               {"fall_capacitance : 0.0036000;", "fall_capacitance : 0.0040000;"},
                               {"rise_capacitance : 0.0030200;", "rise_capacitance : 0.0029800;"},
                               {"fall_capacitance : 0.0029800;", "fall_capacitance : 0.0030200;"}});
    CHECK(failed(capacitance_playback_judge(swapped, nor2_rows(), corners())) ==
          std::vector<std::string>{"A rise_capacitance", "A fall_capacitance"});
}

TEST_CASE("capacitance judge fails a factor of 2", "[capacitance]")
{
    const std::vector<std::string> all_of_a = {"A rise_capacitance", "A fall_capacitance", "A capacitance"};
    Group doubled = nor2_with({{"rise_capacitance : 0.0040000;", "rise_capacitance : 0.0080000;"},
                               {"fall_capacitance : 0.0036000;", "fall_capacitance : 0.0072000;"},
                               {"  capacitance : 0.0038000;", "  capacitance : 0.0076000;"}});
    CHECK(failed(capacitance_playback_judge(doubled, nor2_rows(), corners())) == all_of_a);
    Group halved = nor2_with({{"rise_capacitance : 0.0040000;", "rise_capacitance : 0.0020000;"},
                              {"fall_capacitance : 0.0036000;", "fall_capacitance : 0.0018000;"},
                              {"  capacitance : 0.0038000;", "  capacitance : 0.0019000;"}});
    CHECK(failed(capacitance_playback_judge(halved, nor2_rows(), corners())) == all_of_a);
}

TEST_CASE("capacitance judge fails a missing or garbled result", "[capacitance]")
{
    const std::vector<std::string> all_of_b = {"B rise_capacitance", "B fall_capacitance", "B capacitance"};
    Group library = nor2_with({});
    JobResult result = nor2_rows();

    SECTION("a missing row")
    {
        result.rows.pop_back();
        Report report = capacitance_playback_judge(library, result, corners());
        CHECK(failed(report) == all_of_b);
        CHECK_THAT(report.failures().front().message, ContainsSubstring("pin B") && ContainsSubstring("side A"));
    }
    SECTION("a row twice")
    {
        result.rows.push_back(result.rows.back());
        CHECK(failed(capacitance_playback_judge(library, result, corners())) == all_of_b);
    }
    SECTION("a row without its fall")
    {
        capacitance_row(result, "B", "0").values.erase("q_fall");
        CHECK(failed(capacitance_playback_judge(library, result, corners())) == all_of_b);
    }
    SECTION("a charge of the wrong sign")
    {
        capacitance_row(result, "B", "2").values["q_rise"] *= -1;
        CHECK(failed(capacitance_playback_judge(library, result, corners())) == all_of_b);
    }
    SECTION("a failed run")
    {
        result.ok = false;
        result.error = "capacitance_playback sg13g2_nor2_1 typ_1p20V_25C: timestep too small";
        Report report = capacitance_playback_judge(library, result, corners());
        CHECK(report.items.size() == 6);
        CHECK(report.failures().size() == 6);
    }
    SECTION("a pin without rise_capacitance")
    {
        Group garbled = nor2_with({{"rise_capacitance : 0.0030200;", ""}});
        CHECK(failed(capacitance_playback_judge(garbled, result, corners())) ==
              std::vector<std::string>{"B rise_capacitance"});
    }
    SECTION("an unknown corner")
    {
        Report report = capacitance_playback_judge(library, result, {corners().back()});
        CHECK_FALSE(report.pass());
        CHECK_THAT(report.failures().front().message, ContainsSubstring("typ_1p20V_25C"));
    }
}

namespace {

// every pin's job, rows merged as the stage merges them
JobResult run_merged(const std::vector<Job>& jobs, const std::string& name)
{
    std::vector<JobResult> results = run_jobs_in(jobs, name, 2);
    JobResult merged;
    merged.ok = true;
    for (const JobResult& result : results) {
        INFO(result.error);
        CHECK(result.ok);
        merged.ok = merged.ok && result.ok;
        merged.rows.insert(merged.rows.end(), result.rows.begin(), result.rows.end());
    }
    return merged;
}

}

TEST_CASE("capacitance playback of inv_1 agrees with the ramp values", "[capacitance][ngspice]")
{
    Group library =
        parse_liberty(case_text("check/inv_capacitance.lib"), case_file("check/inv_capacitance.lib").string());
    std::vector<Job> jobs = capacitance_playback_jobs(library, kit_netlist(), corners(), deck_settings());
    REQUIRE(jobs.size() == 1);
    CHECK(jobs[0].expected.size() == 1);
    CHECK(jobs[0].max_steps == deck_settings().limits.max_steps);
    CHECK_THAT(jobs[0].deck, ContainsSubstring("gmin=1e-15") && ContainsSubstring(".lib cornerMOSlv.lib mos_tt") &&
                                 ContainsSubstring("destroy all"));

    JobResult result = run_merged(jobs, "test-runs/check-capacitance-inv");
    REQUIRE(result.ok);
    Report report = capacitance_playback_judge(library, result, corners());
    for (const Item& item : report.items)
        UNSCOPED_INFO(item.message);
    CHECK(report.pass());
    CHECK(report.items.size() == 3);
}

TEST_CASE("capacitance playback of nand3_1 tells rise from fall on pin A", "[capacitance][ngspice]")
{
    Group library =
        parse_liberty(case_text("check/nand3_capacitance.lib"), case_file("check/nand3_capacitance.lib").string());
    std::vector<Job> jobs = capacitance_playback_jobs(library, kit_netlist(), corners(), deck_settings());
    REQUIRE(jobs.size() == 3);
    for (const Job& job : jobs)
        CHECK(job.expected.size() == 4);

    JobResult result = run_merged(jobs, "test-runs/check-capacitance-nand3");
    REQUIRE(result.ok);
    Report report = capacitance_playback_judge(library, result, corners());
    for (const Item& item : report.items)
        UNSCOPED_INFO(item.message);
    CHECK(report.pass());
    REQUIRE(report.items.size() == 9);
    CHECK(report.items[1].measured - report.items[0].measured > 0.03 * report.items[0].measured);
}

TEST_CASE("capacitance playback fails a transient just over the step limit", "[capacitance][ngspice]")
{
    Group library =
        parse_liberty(case_text("check/inv_capacitance.lib"), case_file("check/inv_capacitance.lib").string());
    JobResult first = run_merged(capacitance_playback_jobs(library, kit_netlist(), corners(), deck_settings()),
                                 "test-runs/check-capacitance-steps");
    REQUIRE(first.rows.size() == 1);
    const int steps = static_cast<int>(first.rows[0].values.at("steps"));
    CHECK(steps > 100);

    DeckSettings settings = deck_settings();
    settings.limits.max_steps = steps;
    Job at_limit = capacitance_playback_jobs(library, kit_netlist(), corners(), settings).at(0);
    settings.limits.max_steps = steps - 1;
    Job over = capacitance_playback_jobs(library, kit_netlist(), corners(), settings).at(0);

    std::vector<JobResult> results = run_jobs_in({at_limit, over}, "test-runs/check-capacitance-steps", 2);
    CHECK(results[0].ok);
    CHECK_FALSE(results[1].ok);
    CHECK_THAT(results[1].error, ContainsSubstring("steps"));
}

TEST_CASE("playback fails a transient over the step limit", "[playback][ngspice]")
{
    Group library =
        parse_liberty(case_text("check/nor2_one_state.lib"), case_file("check/nor2_one_state.lib").string());
    std::vector<DatasheetRow> datasheet = read_datasheet_csv(case_file("check/nor2_datasheet.csv"));
    DeckSettings settings = deck_settings();
    settings.limits.max_steps = 200;
    Job job = playback_job(library, kit_netlist(), corners(), settings);
    CHECK(job.max_steps == 200);

    std::vector<JobResult> results = run_jobs_in({job}, "test-runs/check-playback-steps");
    CHECK_FALSE(results[0].ok);
    CHECK_THAT(results[0].error, ContainsSubstring("steps"));
    CHECK_FALSE(playback_judge(library, datasheet, results[0], corners()).pass());
}

TEST_CASE("both playback decks hold ngspice to one thread", "[playback][capacitance]")
{
    Group nor2 = parse_liberty(case_text("check/nor2_playback.lib"), case_file("check/nor2_playback.lib").string());
    Group inv =
        parse_liberty(case_text("check/inv_capacitance.lib"), case_file("check/inv_capacitance.lib").string());
    const std::vector<Job> jobs = {playback_job(nor2, kit_netlist(), corners(), deck_settings()),
                                   capacitance_playback_jobs(inv, kit_netlist(), corners(), deck_settings()).at(0)};
    for (const Job& job : jobs) {
        CAPTURE(job.kind);
        CHECK(control_opening(job.deck) == "set num_threads=1");
    }

    CHECK(control_opening("* no control block\nr1 a 0 1k\n.end\n").empty());
}

namespace {

// input sides and Z states averaging the made-up values
JobResult ebufn_rows()
{
    struct State {
        const char* pin;
        const char* side;
        double rise;
        double fall;
    };
    const State states[] = {{"A", "0", 3.3e-15, 3.3e-15},   {"A", "1", 3.3e-15, 3.3e-15},
                            {"TE_B", "0", 6.1e-15, 6.2e-15}, {"TE_B", "2", 6.2e-15, 6.1e-15},
                            {"Z", "1", 5.5e-15, 4.5e-15},    {"Z", "3", 5.3e-15, 4.7e-15}};
    JobResult result;
    result.ok = true;
    for (const State& state : states) {
        Row row;
        row.tags = {{"cell", "sg13g2_ebufn_2"}, {"corner", "typ_1p20V_25C"}, {"pin", state.pin}, {"side", state.side}};
        row.values = {{"q_rise", state.rise * 1.2}, {"q_fall", -state.fall * 1.2}, {"steps", 204}};
        result.rows.push_back(row);
    }
    return result;
}

Group ebufn_with(const std::vector<std::pair<std::string, std::string>>& changes)
{
    std::string text = case_text("check/ebufn_capacitance.lib");
    for (const auto& [from, to] : changes)
        text = replaced(text, from, to);
    return parse_liberty(text, "ebufn_capacitance.lib");
}

const std::string z_rise = "rise_capacitance : 0.0054000;";
const std::string z_fall = "fall_capacitance : 0.0046000;";
const std::string z_mean = "capacitance : 0.0050000;";
const std::vector<std::string> all_of_z = {"Z rise_capacitance", "Z fall_capacitance", "Z capacitance"};

}

TEST_CASE("capacitance playback steps a three-state output with its driver off", "[capacitance]")
{
    std::vector<Job> jobs = capacitance_playback_jobs(ebufn_with({}), kit_netlist(), corners(), deck_settings());
    REQUIRE(jobs.size() == 3);
    CHECK(jobs[0].expected.size() == 2);
    CHECK(jobs[1].expected.size() == 2);
    const Job& output = jobs[2];
    REQUIRE(output.expected.size() == 2);
    CHECK(output.expected[0].label == "pin Z state !A&TE_B");
    CHECK(output.expected[1].label == "pin Z state A&TE_B");
    CHECK(output.expected[1].tags.at("side") == "3");
    // every input held, the output driven through the resistor
    CHECK_THAT(output.deck, ContainsSubstring("rc0 c0_drive z_c0 10000\nva_c0 a_c0 0 dc 0\nvte_b_c0 te_b_c0 0 dc 1.2\n"
                                              "xc0 z_c0 a_c0 te_b_c0 vdd vss sg13g2_ebufn_2\n"));
    CHECK_THAT(output.deck, ContainsSubstring("va_c1 a_c1 0 dc 1.2\nvte_b_c1 te_b_c1 0 dc 1.2\n"));
    CHECK_THAT(output.deck, ContainsSubstring("\nvedges edges 0 pwl(0 0 5e-10 0 5.02e-10 0 "));

    SECTION("the condition is decoded, not copied")
    {
        std::vector<Job> same = capacitance_playback_jobs(ebufn_with({{"three_state : \"TE_B\";",
                                                                       "three_state : \"A&TE_B|TE_B&!A\";"}}),
                                                          kit_netlist(), corners(), deck_settings());
        CHECK(same[2].deck == output.deck);
        std::vector<Job> other = capacitance_playback_jobs(
            ebufn_with({{"three_state : \"TE_B\";", "three_state : \"!TE_B\";"}}), kit_netlist(), corners(),
            deck_settings());
        CHECK(other[2].expected[0].label == "pin Z state !A&!TE_B");
        CHECK(other[2].expected[1].label == "pin Z state A&!TE_B");
    }
}

TEST_CASE("capacitance judge covers the three-state output", "[capacitance]")
{
    Report report = capacitance_playback_judge(ebufn_with({}), ebufn_rows(), corners());
    for (const Item& item : report.items)
        UNSCOPED_INFO(item.message);
    CHECK(report.pass());
    REQUIRE(report.items.size() == 9);
    CHECK(report.items[6].state == "Z");
    CHECK_THAT(report.items[6].measured, WithinRel(5.4e-15, 1e-9));
    CHECK_THAT(report.items[7].measured, WithinRel(4.6e-15, 1e-9));
    CHECK_THAT(report.items[8].measured, WithinRel(5.0e-15, 1e-9));
    CHECK_THAT(report.items[6].message, ContainsSubstring("pin Z with its driver off"));
}

TEST_CASE("capacitance judge fails a factor of 2 on the driver-off capacitance", "[capacitance]")
{
    Group doubled = ebufn_with({{z_rise, "rise_capacitance : 0.0108000;"},
                                {z_fall, "fall_capacitance : 0.0092000;"},
                                {z_mean, "capacitance : 0.0100000;"}});
    CHECK(failed(capacitance_playback_judge(doubled, ebufn_rows(), corners())) == all_of_z);
    Group halved = ebufn_with({{z_rise, "rise_capacitance : 0.0027000;"},
                               {z_fall, "fall_capacitance : 0.0023000;"},
                               {z_mean, "capacitance : 0.0025000;"}});
    CHECK(failed(capacitance_playback_judge(halved, ebufn_rows(), corners())) == all_of_z);
}

TEST_CASE("capacitance judge fails swapped rise and fall of the three-state output", "[capacitance]")
{
    Group swapped = ebufn_with({{z_rise, "rise_capacitance : 0.0046000;"}, {z_fall, "fall_capacitance : 0.0054000;"}});
    CHECK(failed(capacitance_playback_judge(swapped, ebufn_rows(), corners())) ==
          std::vector<std::string>{"Z rise_capacitance", "Z fall_capacitance"});
}

TEST_CASE("capacitance judge limits on the three-state output in both directions", "[capacitance]")
{
    JobResult rows = ebufn_rows();

    SECTION("rise, bound 0.162 fF")
    {
        CHECK(capacitance_playback_judge(ebufn_with({{z_rise, "rise_capacitance : 0.0055610;"}}), rows, corners())
                  .pass());
        CHECK(capacitance_playback_judge(ebufn_with({{z_rise, "rise_capacitance : 0.0052390;"}}), rows, corners())
                  .pass());
        CHECK(failed(capacitance_playback_judge(ebufn_with({{z_rise, "rise_capacitance : 0.0055630;"}}), rows,
                                                corners())) == std::vector<std::string>{"Z rise_capacitance"});
        CHECK(failed(capacitance_playback_judge(ebufn_with({{z_rise, "rise_capacitance : 0.0052370;"}}), rows,
                                                corners())) == std::vector<std::string>{"Z rise_capacitance"});
    }
    SECTION("fall, bound 0.138 fF")
    {
        CHECK(capacitance_playback_judge(ebufn_with({{z_fall, "fall_capacitance : 0.0047370;"}}), rows, corners())
                  .pass());
        CHECK(capacitance_playback_judge(ebufn_with({{z_fall, "fall_capacitance : 0.0044630;"}}), rows, corners())
                  .pass());
        CHECK(failed(capacitance_playback_judge(ebufn_with({{z_fall, "fall_capacitance : 0.0047390;"}}), rows,
                                                corners())) == std::vector<std::string>{"Z fall_capacitance"});
        CHECK(failed(capacitance_playback_judge(ebufn_with({{z_fall, "fall_capacitance : 0.0044610;"}}), rows,
                                                corners())) == std::vector<std::string>{"Z fall_capacitance"});
    }
    SECTION("capacitance, bound 0.15 fF")
    {
        CHECK(capacitance_playback_judge(ebufn_with({{z_mean, "capacitance : 0.0051490;"}}), rows, corners()).pass());
        CHECK(capacitance_playback_judge(ebufn_with({{z_mean, "capacitance : 0.0048510;"}}), rows, corners()).pass());
        CHECK(failed(capacitance_playback_judge(ebufn_with({{z_mean, "capacitance : 0.0051510;"}}), rows, corners())) ==
              std::vector<std::string>{"Z capacitance"});
        CHECK(failed(capacitance_playback_judge(ebufn_with({{z_mean, "capacitance : 0.0048490;"}}), rows, corners())) ==
              std::vector<std::string>{"Z capacitance"});
    }
}

TEST_CASE("a three-state output without capacitance, a condition never true or a missing row fails",
          "[capacitance]")
{
    JobResult result = ebufn_rows();

    SECTION("no capacitance written")
    {
        Group bare = ebufn_with({{z_rise, ""}, {z_fall, ""}, {"  " + z_mean, ""}});
        Report report = capacitance_playback_judge(bare, result, corners());
        CHECK(failed(report) == all_of_z);
        CHECK_THAT(report.failures().front().message,
                   ContainsSubstring("ebufn_capacitance.lib:") && ContainsSubstring("the pin has no"));
    }
    SECTION("a condition never true")
    {
        Group never = ebufn_with({{"three_state : \"TE_B\";", "three_state : \"TE_B&!TE_B\";"}});
        CHECK_THROWS_WITH(capacitance_playback_jobs(never, kit_netlist(), corners(), deck_settings()),
                          ContainsSubstring("ebufn_capacitance.lib:") && ContainsSubstring("never true"));
        Report report = capacitance_playback_judge(never, result, corners());
        CHECK_FALSE(report.pass());
        CHECK_THAT(report.failures().front().message, ContainsSubstring("never true"));
    }
    SECTION("a condition on a pin the cell lacks, or garbled")
    {
        Group unknown = ebufn_with({{"three_state : \"TE_B\";", "three_state : \"EN\";"}});
        CHECK_THROWS_WITH(capacitance_playback_jobs(unknown, kit_netlist(), corners(), deck_settings()),
                          ContainsSubstring("EN"));
        CHECK_FALSE(capacitance_playback_judge(unknown, result, corners()).pass());
        Group garbled = ebufn_with({{"three_state : \"TE_B\";", "three_state : \"TE_B&\";"}});
        CHECK_THROWS_WITH(capacitance_playback_jobs(garbled, kit_netlist(), corners(), deck_settings()),
                          ContainsSubstring("ebufn_capacitance.lib:"));
        CHECK_FALSE(capacitance_playback_judge(garbled, result, corners()).pass());
    }
    SECTION("a missing Z state")
    {
        result.rows.pop_back();
        Report report = capacitance_playback_judge(ebufn_with({}), result, corners());
        CHECK(failed(report) == all_of_z);
        CHECK_THAT(report.failures().front().message, ContainsSubstring("state A&TE_B"));
    }
    SECTION("a driven state in place of a Z state")
    {
        capacitance_row(result, "Z", "3").tags["side"] = "2";
        CHECK(failed(capacitance_playback_judge(ebufn_with({}), result, corners())) == all_of_z);
    }
}

TEST_CASE("capacitance playback of ebufn_2 agrees with the driver-off values", "[capacitance][ngspice]")
{
    Group library =
        parse_liberty(case_text("check/ebufn_measured.lib"), case_file("check/ebufn_measured.lib").string());
    JobResult result = run_merged(capacitance_playback_jobs(library, kit_netlist(), corners(), deck_settings()),
                                  "test-runs/check-capacitance-ebufn");
    REQUIRE(result.ok);
    CHECK(result.rows.size() == 6);
    Report report = capacitance_playback_judge(library, result, corners());
    for (const Item& item : report.items)
        UNSCOPED_INFO(item.message);
    CHECK(report.pass());
    CHECK(report.items.size() == 9);
}
