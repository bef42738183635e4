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

TEST_CASE("capacitance playback of inv_1 agrees with the ramp values", "[capacitance][ngspice]")
{
    Group library =
        parse_liberty(case_text("check/inv_capacitance.lib"), case_file("check/inv_capacitance.lib").string());
    Job job = capacitance_playback_job(library, kit_netlist(), corners(), deck_settings());
    CHECK(job.expected.size() == 1);
    CHECK(job.max_steps == deck_settings().limits.max_steps);
    CHECK_THAT(job.deck, ContainsSubstring("gmin=1e-15") && ContainsSubstring(".lib cornerMOSlv.lib mos_tt") &&
                             ContainsSubstring("destroy all"));

    std::vector<JobResult> results = run_jobs_in({job}, "test-runs/check-capacitance-inv");
    REQUIRE(results[0].ok);
    Report report = capacitance_playback_judge(library, results[0], corners());
    for (const Item& item : report.items)
        UNSCOPED_INFO(item.message);
    CHECK(report.pass());
    CHECK(report.items.size() == 3);
}

TEST_CASE("capacitance playback of nand3_1 tells rise from fall on pin A", "[capacitance][ngspice]")
{
    Group library =
        parse_liberty(case_text("check/nand3_capacitance.lib"), case_file("check/nand3_capacitance.lib").string());
    Job job = capacitance_playback_job(library, kit_netlist(), corners(), deck_settings());
    CHECK(job.expected.size() == 12);

    std::vector<JobResult> results = run_jobs_in({job}, "test-runs/check-capacitance-nand3");
    REQUIRE(results[0].ok);
    Report report = capacitance_playback_judge(library, results[0], corners());
    for (const Item& item : report.items)
        UNSCOPED_INFO(item.message);
    CHECK(report.pass());
    REQUIRE(report.items.size() == 9);
    CHECK(report.items[1].measured - report.items[0].measured > 0.03 * report.items[0].measured);
}

TEST_CASE("capacitance playback fails a transient over the step limit", "[capacitance][ngspice]")
{
    Group library =
        parse_liberty(case_text("check/inv_capacitance.lib"), case_file("check/inv_capacitance.lib").string());
    DeckSettings settings = deck_settings();
    settings.limits.max_steps = 1000;
    Job job = capacitance_playback_job(library, kit_netlist(), corners(), settings);

    std::vector<JobResult> results = run_jobs_in({job}, "test-runs/check-capacitance-steps");
    CHECK_FALSE(results[0].ok);
    CHECK_THAT(results[0].error, ContainsSubstring("steps"));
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
                                   capacitance_playback_job(inv, kit_netlist(), corners(), deck_settings())};
    for (const Job& job : jobs) {
        CAPTURE(job.kind);
        CHECK(control_opening(job.deck) == "set num_threads=1");
    }

    CHECK(control_opening("* no control block\nr1 a 0 1k\n.end\n").empty());
}
