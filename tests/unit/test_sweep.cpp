#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include "app/flow.hpp"
#include "check/stage.hpp"
#include "check/sweep.hpp"
#include "common/error.hpp"
#include "kit/netlist.hpp"
#include "liberty/tree.hpp"
#include "report/datasheet.hpp"
#include "report/sweep.hpp"
#include "spice/batch.hpp"
#include "spice/cache.hpp"
#include "spice/decks.hpp"
#include "spice/parser.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Matchers::ContainsSubstring;

namespace fs = std::filesystem;

namespace {

const Corner slow{"slow_1p08V_125C", "mos_ss", 1.08, 125, "", 0};

const Netlist& kit_cells()
{
    static const Netlist netlist = read_netlist(kit_netlist());
    return netlist;
}

JobResult run_one(const Job& job, const std::string& name)
{
    auto results = run_jobs_in({job}, "test-sweep/" + name);
    REQUIRE(results.size() == 1);
    return results[0];
}

// points in pW by state, NaN for a missing point
CellSweep hand_sweep(const std::vector<double>& temperatures,
                     const std::vector<std::pair<std::string, std::vector<double>>>& states, double corner_temperature)
{
    CellSweep sweep;
    sweep.cell = "sg13g2_inv_1";
    sweep.corner = "typ_1p20V_25C";
    sweep.vdd = 1.2;
    sweep.corner_temperature = corner_temperature;
    for (const auto& [when, powers] : states) {
        SweepState& state = sweep.states.emplace_back();
        state.when = when;
        REQUIRE(powers.size() == temperatures.size());
        for (std::size_t i = 0; i < powers.size(); ++i) {
            SweepPoint& point = state.points.emplace_back();
            point.temperature = temperatures[i];
            point.ok = !std::isnan(powers[i]);
            point.power = point.ok ? powers[i] * 1e-12 : 0;
            point.error = point.ok ? "" : "op failed";
        }
    }
    return sweep;
}

Group sample(const std::string& corner, const std::string& cell)
{
    return read_liberty(fs::path(UDL_SOURCE_DIR) / "lib" / corner / (cell + ".lib"));
}

// written value of one state, in the file's unit
double written_value(const Group& library, const std::string& when)
{
    for (const Group* leakage : library.children("cell").front()->children("leakage_power"))
        if (leakage->value("when") == when)
            return leakage->number("value");
    FAIL("no leakage_power group for " << when);
    return 0;
}

std::string garbled(std::string out, const std::string& row_start)
{
    std::size_t row = out.find(row_start);
    REQUIRE(row != std::string::npos);
    std::size_t value = out.find("i_VDD=", row) + 6;
    std::size_t end = out.find(' ', value);
    return out.replace(value, end - value, "garbled");
}

const SweepPoint& point_at(const CellSweep& sweep, const std::string& when, double temperature)
{
    for (const SweepState& state : sweep.states)
        if (state.when == when)
            for (const SweepPoint& point : state.points)
                if (point.temperature == temperature)
                    return point;
    FAIL("no point " << when << " at " << temperature);
    return sweep.states.front().points.front();
}

std::map<std::string, std::string> snapshot(const fs::path& folder)
{
    std::map<std::string, std::string> files;
    if (fs::is_directory(folder))
        for (const auto& entry : fs::recursive_directory_iterator(folder))
            if (entry.is_regular_file())
                files[entry.path().lexically_relative(folder).string()] = read_text(entry.path());
    return files;
}

struct Outcome {
    int status = 0;
    std::string out, err;
};

template <typename Command>
Outcome outcome_of(Command command)
{
    std::ostringstream out, err;
    Outcome outcome;
    outcome.status = command(out, err);
    outcome.out = out.str();
    outcome.err = err.str();
    return outcome;
}

// every gate but sta, which cannot map a design onto inv_1 alone
Stages gates_without_sta()
{
    Stages gates;
    for (const auto& gate : gate_stages())
        if (gate->name() != "sta")
            gates.push_back(gate);
    return gates;
}

}

TEST_CASE("sweep temperatures of a corner include its own once", "[sweep]")
{
    CHECK(corner_sweep_temperatures(25) == sweep_temperatures());
    CHECK(corner_sweep_temperatures(-40) == sweep_temperatures());
    CHECK(corner_sweep_temperatures(27) == std::vector<double>{-55, -40, 0, 25, 27, 55, 85, 105, 125, 150});

    Job job = sweep_job(kit_cells().cell("sg13g2_nor2_1"), typical, deck_settings());
    CHECK(job.kind == "leakage_sweep");
    CHECK(job.expected.size() == 4 * 9);

    // the benchmark's split leaves the sweep whole
    DeckSettings split = deck_settings();
    split.split_states = true;
    split.states.assign(1, 2);
    CHECK(sweep_job(kit_cells().cell("sg13g2_nor2_1"), typical, split).deck == job.deck);
}

TEST_CASE("rows judged apart: a bad row fails alone and stderr goes to the rows that failed", "[sweep][parser]")
{
    Job job;
    job.kind = "leakage_sweep";
    job.cell = "sg13g2_inv_1";
    job.corner = "typ_1p20V_25C";
    for (const char* state : {"0", "1", "2"}) {
        ExpectedRow row;
        row.tags = {{"state", state}};
        row.values = {"i_VDD"};
        row.label = std::string("state ") + state;
        job.expected.push_back(row);
    }
    auto block = [](const std::string& state, const std::string& value, const std::string& extra = "") {
        return "@begin state=" + state + "\n" + extra + "@row state=" + state + " i_VDD=" + value + "\n";
    };
    const std::string good = block("0", "-1e-11") + block("1", "-2e-11") + block("2", "-3e-11");

    SECTION("every row whole")
    {
        auto rows = parse_rows(job, good, "", 0);
        REQUIRE(rows.size() == 3);
        for (const RowOutcome& row : rows)
            CHECK(row.ok);
        CHECK(rows[1].row.values.at("i_VDD") == -2e-11);
    }
    SECTION("a garbled value")
    {
        auto rows = parse_rows(job, block("0", "-1e-11") + block("1", "-2e-1l") + block("2", "-3e-11"), "", 0);
        CHECK(rows[0].ok);
        CHECK_FALSE(rows[1].ok);
        CHECK(rows[2].ok);
        CHECK_THAT(rows[1].error, ContainsSubstring("leakage_sweep sg13g2_inv_1 typ_1p20V_25C state 1: i_VDD is not "
                                                    "a finite number (\"-2e-1l\")"));
    }
    SECTION("a missing and a repeated row")
    {
        auto rows = parse_rows(job, block("0", "-1e-11") + block("0", "-1e-11") + block("2", "-3e-11"), "", 0);
        CHECK_THAT(rows[0].error, ContainsSubstring("row present 2 times"));
        CHECK_THAT(rows[1].error, ContainsSubstring("state 1: row missing"));
        CHECK(rows[2].ok);
    }
    SECTION("an error line in one block")
    {
        auto rows = parse_rows(job, block("0", "-1e-11") + block("1", "-2e-11", "doAnalyses: no convergence\n") +
                                        block("2", "-3e-11"),
                               "", 0);
        CHECK(rows[0].ok);
        CHECK_THAT(rows[1].error, ContainsSubstring("state 1: doAnalyses: no convergence"));
        CHECK(rows[2].ok);
    }
    SECTION("stderr goes to the row that failed on its own")
    {
        auto rows = parse_rows(job, block("0", "-1e-11") + block("1", "") + block("2", "-3e-11"),
                               "Error: The operating point could not be simulated successfully.\n", 0);
        CHECK(rows[0].ok);
        CHECK_THAT(rows[1].error, ContainsSubstring("state 1: stderr: Error: The operating point"));
        CHECK(rows[2].ok);
    }
    SECTION("stderr with no row to blame fails every row")
    {
        auto rows = parse_rows(job, good, "Error: something went wrong\n", 0);
        for (const RowOutcome& row : rows) {
            CHECK_FALSE(row.ok);
            CHECK_THAT(row.error, ContainsSubstring("stderr: Error: something went wrong"));
        }
    }
    SECTION("a non-zero exit after every row fails every row")
    {
        auto rows = parse_rows(job, good, "", 1);
        for (const RowOutcome& row : rows)
            CHECK_THAT(row.error, ContainsSubstring("ngspice exit status 1"));
    }
    SECTION("a crash keeps the rows printed before it")
    {
        auto rows = parse_rows(job, block("0", "-1e-11") + "@begin state=1\n", "Segmentation fault\n", 139);
        CHECK(rows[0].ok);
        CHECK_THAT(rows[1].error, ContainsSubstring("ngspice exit status 139 after \"Segmentation fault\""));
        CHECK_FALSE(rows[2].ok);
        CHECK_THAT(rows[2].error, ContainsSubstring("(1 more problem)"));
    }
}

TEST_CASE("a garbled sweep row leaves that point missing and listed, and the rest of the sweep", "[sweep][ngspice]")
{
    const Subckt& cell = kit_cells().cell("sg13g2_inv_1");
    Job job = sweep_job(cell, typical, deck_settings());
    JobResult clean = run_one(job, "inv_clean");
    INFO(clean.error);
    REQUIRE(clean.ok);
    std::string out, err;
    REQUIRE(unpack_output(clean.output, out, err));

    // through the batch, as the stage gets it
    Batch batch;
    batch.add(JobGroup{{job}, ""});
    JobResult failed = batch.merged({parse_output(job, garbled(out, "temp=-55 state=1 "), err, 0)}, 0);
    REQUIRE_FALSE(failed.ok);

    CellSweep good = judge_sweep(cell, typical, job, batch.merged({clean}, 0));
    CellSweep sweep = judge_sweep(cell, typical, job, failed);
    const SweepPoint& lost = point_at(sweep, "A", -55);
    CHECK_FALSE(lost.ok);
    CHECK_THAT(lost.error, ContainsSubstring("temp -55 state A: i_VDD is not a finite number (\"garbled\")"));
    std::size_t kept = 0;
    for (std::size_t s = 0; s < sweep.states.size(); ++s)
        for (std::size_t t = 0; t < sweep.states[s].points.size(); ++t) {
            const SweepPoint& point = sweep.states[s].points[t];
            if (&point == &lost)
                continue;
            REQUIRE(point.ok);
            CHECK(point.power == good.states[s].points[t].power);
            ++kept;
        }
    CHECK(kept == 2 * 9 - 1);

    // listed in the report and the datasheet, printed through its item
    JudgedSweep judged;
    judged.result.sweep = sweep;
    judged.result.plot = "plots/sg13g2_inv_1_typ_1p20V_25C.svg";
    judged.agreement = compare_with_liberty(sweep, sample("typ_1p20V_25C", "sg13g2_inv_1"), cell.inputs);
    Report report = sweep_corner_report(typical, {judged});
    std::vector<Item> failures = report.failures();
    REQUIRE(failures.size() == 1);
    CHECK(failures[0].state == "A");
    CHECK_THAT(failures[0].message, ContainsSubstring("sweep sg13g2_inv_1 typ_1p20V_25C A at -55 degC is missing: "));
    REQUIRE(report.texts.size() == 1);
    CHECK(report.texts[0].first == "sweep_typ_1p20V_25C.txt");
    CHECK_THAT(report.texts[0].second, ContainsSubstring(", 18 points, 1 missing\n"));
    CHECK_THAT(report.texts[0].second, ContainsSubstring("\n  A      missing  "));
    CHECK_THAT(report.texts[0].second, ContainsSubstring("missing points\n  " + failures[0].message + "\n"));

    CellResult inverter = saved_nor2();
    inverter.cell = "sg13g2_inv_1";
    std::string page = datasheet_rst({inverter}, report.sweeps);
    CHECK_THAT(page, ContainsSubstring("1 point did not run and is shown as missing"));
    CHECK_THAT(page, ContainsSubstring("\n``A``   missing "));
}

TEST_CASE("an op that fails at one sweep point leaves the other points", "[sweep][ngspice]")
{
    // ngspice raises itl1 and itl2 below 100 to 100, so the failure is forced with tolerances no newton step can meet
    const Subckt& cell = kit_cells().cell("sg13g2_inv_1");
    Job job = sweep_job(cell, typical, deck_settings());
    const std::string begin = "echo @begin cell=sg13g2_inv_1 corner=typ_1p20V_25C temp=0 state=";
    job.deck = replaced(job.deck, begin + "1\n", "option reltol=1e-20 vntol=1e-20 abstol=1e-25\n" + begin + "1\n");
    job.deck = replaced(job.deck, "option temp=25\n", "option reltol=1e-3 vntol=1e-6 abstol=1e-12\noption temp=25\n");

    JobResult result = run_one(job, "inv_op_fails");
    REQUIRE_FALSE(result.ok);
    CellSweep sweep = judge_sweep(cell, typical, job, result);
    const SweepPoint& lost = point_at(sweep, "A", 0);
    CHECK_FALSE(lost.ok);
    CHECK_THAT(lost.error, ContainsSubstring("temp 0 state A: "));
    CHECK_THAT(lost.error, ContainsSubstring("operating point could not be simulated"));

    // the points before the failure are the clean run's, and an op after it starts from what the failed one left,
    // which moved the 25 degC points by 3.6e-5 of their power
    JobResult clean = run_one(sweep_job(cell, typical, deck_settings()), "inv_op_clean");
    REQUIRE(clean.ok);
    CellSweep good = judge_sweep(cell, typical, job, clean);
    for (std::size_t s = 0; s < sweep.states.size(); ++s)
        for (std::size_t t = 0; t < sweep.states[s].points.size(); ++t) {
            const SweepPoint& point = sweep.states[s].points[t];
            if (&point == &lost)
                continue;
            CAPTURE(s, point.temperature, point.error);
            REQUIRE(point.ok);
            if (point.temperature <= 0)
                CHECK(point.power == good.states[s].points[t].power);
            else
                CHECK(std::fabs(point.power / good.states[s].points[t].power - 1) < 1e-4);
        }
}

TEST_CASE("extrapolation is flagged just outside -40 and 125 degC", "[sweep]")
{
    CHECK(extrapolated(-40.001));
    CHECK_FALSE(extrapolated(-40));
    CHECK_FALSE(extrapolated(125));
    CHECK(extrapolated(125.001));
    CHECK(extrapolated(std::nan("")));

    CellSweep sweep = hand_sweep({-40.001, -40, 125, 125.001}, {{"!A", {1, 2, 3, 4}}, {"A", {2, 3, 4, 5}}}, 125);
    JudgedSweep judged;
    judged.result.sweep = sweep;
    judged.result.plot = "plots/sg13g2_inv_1_typ_1p20V_25C.svg";
    Report report = sweep_corner_report(typical, {judged});

    // standard error
    REQUIRE(report.notes.size() == 1);
    CHECK(report.notes[0] == "sweep sg13g2_inv_1 typ_1p20V_25C: -40.001 and 125.001 degC lie outside the models' -40 "
                             "to 125 degC, so those points are model extrapolation");

    // report
    const std::string& text = report.texts.at(0).second;
    CHECK_THAT(text, ContainsSubstring("points at -40.001 and 125.001 degC (marked *) are model extrapolation"));
    CHECK_THAT(text, ContainsSubstring("  state  -40.001*     -40     125  125.001*\n"));

    // datasheet
    CellResult result = saved_nor2();
    result.cell = "sg13g2_inv_1";
    std::string page = datasheet_rst({result}, report.sweeps);
    CHECK_THAT(page, ContainsSubstring("  -40.001 °C *  -40 °C  125 °C  125.001 °C *\n"));
    CHECK_THAT(page, ContainsSubstring(".. image:: plots/sg13g2_inv_1_typ_1p20V_25C.svg\n"));

    // within the range, no note and no mark
    judged.result.sweep = hand_sweep({-40, 125}, {{"!A", {1, 2}}}, 125);
    Report inside = sweep_corner_report(typical, {judged});
    CHECK(inside.notes.empty());
    CHECK_THAT(inside.texts.at(0).second, !ContainsSubstring("*") && !ContainsSubstring("extrapolation"));
}

TEST_CASE("worst and least of the sweep on unequal values in both orders", "[sweep]")
{
    CellResult result = saved_nor2();
    result.cell = "sg13g2_inv_1";
    JudgedSweep judged;
    judged.result.plot = "plots/sg13g2_inv_1_typ_1p20V_25C.svg";

    // ranked at the corner's 25 degC, where the order differs from 125 degC
    judged.result.sweep = hand_sweep({25, 125}, {{"!A", {10, 900}}, {"A", {20, 800}}}, 25);
    CHECK(sweep_worst_least(judged.result.sweep) == std::pair<std::size_t, std::size_t>{1, 0});
    CHECK_THAT(datasheet_rst({result}, {judged.result}),
               ContainsSubstring("Ranked at 25 °C, the worst state of the sweep is ``A`` and the least is ``!A``."));
    CHECK_THAT(sweep_corner_report(typical, {judged}).texts.at(0).second,
               ContainsSubstring("  worst A, least !A, ranked at 25 degC\n"));

    judged.result.sweep = hand_sweep({25, 125}, {{"!A", {20, 800}}, {"A", {10, 900}}}, 25);
    CHECK_THAT(datasheet_rst({result}, {judged.result}),
               ContainsSubstring("Ranked at 25 °C, the worst state of the sweep is ``!A`` and the least is ``A``."));
    CHECK_THAT(sweep_corner_report(typical, {judged}).texts.at(0).second,
               ContainsSubstring("  worst !A, least A, ranked at 25 degC\n"));

    // the corner's point missing, so the hottest temperature where every state has one
    judged.result.sweep = hand_sweep({25, 85, 125}, {{"!A", {NAN, 30, NAN}}, {"A", {10, 40, 900}}}, 25);
    CHECK(ranking_temperature(judged.result.sweep) == 85);
    CHECK_THAT(datasheet_rst({result}, {judged.result}),
               ContainsSubstring("Ranked at 85 °C, the worst state of the sweep is ``A`` and the least is ``!A``."));

    judged.result.sweep = hand_sweep({25, 125}, {{"!A", {NAN, 1}}, {"A", {1, NAN}}}, 25);
    CHECK_THROWS_AS(ranking_temperature(judged.result.sweep), Error);
    CHECK_THAT(datasheet_rst({result}, {judged.result}), ContainsSubstring("names no worst or least state"));
}

TEST_CASE("the sweep at the corner's own temperature equals the Liberty at its printed decimals", "[sweep]")
{
    const Group library = sample("typ_1p20V_25C", "sg13g2_inv_1");
    const double off = written_value(library, "!A");
    const double on = written_value(library, "A");

    auto compare = [&](double first, double second) {
        return compare_with_liberty(hand_sweep({-55, 25}, {{"!A", {1, first}}, {"A", {1, second}}}, 25), library,
                                    {"A"});
    };
    auto verdicts = [](const SweepAgreement& agreement) {
        std::vector<bool> passes;
        for (const Item& item : agreement.report.items)
            passes.push_back(item.pass);
        return passes;
    };

    // just inside and just outside half a unit of the fourth decimal, above and below
    CHECK(verdicts(compare(off + 0.000049, on - 0.000049)) == std::vector<bool>{true, true});
    CHECK(verdicts(compare(off + 0.000051, on)) == std::vector<bool>{false, true});
    CHECK(verdicts(compare(off, on - 0.000051)) == std::vector<bool>{true, false});

    SweepAgreement agreement = compare(off + 0.000049, on - 0.00002);
    CHECK(agreement.compared);
    CHECK(agreement.largest_state == "!A");
    CHECK(std::fabs(agreement.largest - 0.000049e-12) < 1e-20);

    SweepAgreement miss = compare(off + 0.001, on);
    REQUIRE(miss.report.failures().size() == 1);
    CHECK_THAT(miss.report.failures()[0].message,
               ContainsSubstring("sweep sg13g2_inv_1 typ_1p20V_25C !A: ") &&
                   ContainsSubstring("at 25 degC against the Liberty's") && ContainsSubstring("sg13g2_inv_1.lib:"));

    // a missing point is not compared, and a sweep without the corner's temperature fails
    SweepAgreement lost = compare(NAN, on);
    REQUIRE(lost.report.items.size() == 2);
    CHECK_FALSE(lost.report.items[0].judged);
    CHECK_THAT(lost.report.items[0].message, ContainsSubstring("the point at 25 degC is missing"));
    SweepAgreement elsewhere =
        compare_with_liberty(hand_sweep({-55, 85}, {{"!A", {1, off}}, {"A", {1, on}}}, 25), library, {"A"});
    REQUIRE(elsewhere.report.failures().size() == 1);
    CHECK_THAT(elsewhere.report.failures()[0].message, ContainsSubstring("no point at the corner's own 25 degC"));

    // a garbled Liberty fails, it is not skipped
    Group empty = library;
    empty.groups.clear();
    CHECK(compare_with_liberty(hand_sweep({25}, {{"!A", {off}}, {"A", {on}}}, 25), empty, {"A"})
              .report.failures()
              .size() == 1);
}

TEST_CASE("a sweep point that differs from the Liberty is marked in the datasheet table", "[sweep][datasheet]")
{
    const Group library = sample("typ_1p20V_25C", "sg13g2_inv_1");
    const double off = written_value(library, "!A");
    const double on = written_value(library, "A");

    // !A differs at 25 degC, its -55 degC point and A are plain
    CellSweep sweep = hand_sweep({-55, 25}, {{"!A", {1, off + 0.001}}, {"A", {2, on}}}, 25);
    mark_misses(sweep, compare_with_liberty(sweep, library, {"A"}));
    CHECK_THAT(sweep.states[0].points[1].miss, ContainsSubstring("sweep sg13g2_inv_1 typ_1p20V_25C !A: "));
    CHECK(sweep.states[0].points[0].miss.empty());
    CHECK(sweep.states[1].points[1].miss.empty());

    CellResult result = load_result(case_file("liberty_writer/sg13g2_nor2_1_typ_1p20V_25C.json"));
    result.cell = "sg13g2_inv_1";
    SweepResult swept;
    swept.sweep = sweep;
    std::string page = datasheet_rst({result}, {swept});
    CHECK_THAT(page, ContainsSubstring(fmt::format("{:.4f} (differs)", off + 0.001)));
    CHECK_THAT(page, !ContainsSubstring(fmt::format("{:.4f} (differs)", on)));
    CHECK_THAT(page, ContainsSubstring("1 point at the corner's own temperature differs from the Liberty"));

    // a failure that names no state marks every state at the corner's temperature
    Group empty = library;
    empty.groups.clear();
    CellSweep whole = hand_sweep({-55, 25}, {{"!A", {1, off}}, {"A", {2, on}}}, 25);
    mark_misses(whole, compare_with_liberty(whole, empty, {"A"}));
    CHECK_FALSE(whole.states[0].points[1].miss.empty());
    CHECK_FALSE(whole.states[1].points[1].miss.empty());
    CHECK(whole.states[0].points[0].miss.empty());
}

TEST_CASE("a deck at .temp 85 agrees with the sweep's option temp at 85 degC", "[sweep][ngspice]")
{
    const Subckt& cell = kit_cells().cell("sg13g2_nand3_1");
    Job sweep = sweep_job(cell, slow, deck_settings());

    // the same deck at 85 degC only, its temperature set in the netlist instead of the control block
    Job netlist_temperature = leakage_sweep_job(cell, slow, {85}, deck_settings());
    netlist_temperature.deck = replaced(netlist_temperature.deck, "option temp=85\n", "");
    netlist_temperature.deck = replaced(netlist_temperature.deck, "\n.control\n", "\n.temp 85\n\n.control\n");
    REQUIRE_THAT(netlist_temperature.deck, !ContainsSubstring("option temp"));

    // 85 K read as degC
    const Corner kelvin{slow.name, slow.section, slow.vdd, -188.15, "", 0};
    Job cold = leakage_sweep_job(cell, kelvin, {-188.15}, deck_settings());

    auto results = run_jobs_in({sweep, netlist_temperature, cold}, "test-sweep/temp_route", 2);
    for (const JobResult& result : results) {
        INFO(result.error);
        REQUIRE(result.ok);
    }
    REQUIRE_THAT(results[1].output, ContainsSubstring("Doing analysis at TEMP = 85.000000"));
    CellSweep swept = judge_sweep(cell, slow, sweep, results[0]);
    CellSweep routed = judge_sweep(cell, slow, netlist_temperature, results[1]);
    CellSweep frozen = judge_sweep(cell, kelvin, cold, results[2]);

    // both routes printed the same digits in every state. At 85 degC the states draw 15.57 to 214.54 pW, and at
    // 25 degC every state draws at least 35% less (!A&!B&!C, 12.30 against 18.91 pW) and at -188 degC at least
    // 92% less, so a bound of 1e-4 leaves a margin of over 3000 to either mistake
    const double bound = 1e-4;
    double worst = 0, nearest_25 = HUGE_VAL, nearest_kelvin = HUGE_VAL;
    for (const SweepState& state : swept.states) {
        const double at_85 = point_at(swept, state.when, 85).power;
        const double routed_85 = point_at(routed, state.when, 85).power;
        const double at_25 = point_at(swept, state.when, 25).power;
        const double at_kelvin = point_at(frozen, state.when, -188.15).power;
        CAPTURE(state.when, at_85, routed_85, at_25, at_kelvin);
        REQUIRE(point_at(routed, state.when, 85).ok);
        worst = std::max(worst, std::fabs(routed_85 / at_85 - 1));
        nearest_25 = std::min(nearest_25, std::fabs(at_25 / at_85 - 1));
        nearest_kelvin = std::min(nearest_kelvin, std::fabs(at_kelvin / at_85 - 1));
    }
    INFO("largest difference of the two routes " << worst << ", smallest change to 25 degC " << nearest_25
                                                 << ", to -188.15 degC " << nearest_kelvin);
    CHECK(worst < bound);
    CHECK(nearest_25 > 100 * bound);
    CHECK(nearest_kelvin > 100 * bound);
}

TEST_CASE("run writes the sweep report, plots and datasheet tables, and sweep alone writes them again",
          "[sweep][flow]")
{
    const fs::path build = "build/test-sweep-flow";
    fs::remove_all(build);
    udl::Options options;
    options.config = "tests/cases/sweep/flow.toml";
    Outcome run = outcome_of([&](std::ostream& out, std::ostream& err) { return run_command(options, out, err); });
    INFO(run.out << run.err);
    REQUIRE(run.status == 0);

    const std::vector<std::string> cells{"sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_nand2_1"};
    const std::string report = read_text(build / "reports/sweep_typ_1p20V_25C.txt");
    CHECK_THAT(report, ContainsSubstring("3 cells at 9 temperatures, 90 points, 0 missing"));
    CHECK_THAT(report, ContainsSubstring("missing points\n  none\n"));
    CHECK_THAT(run.out, ContainsSubstring(report));
    for (const std::string& cell : cells) {
        CAPTURE(cell);
        const std::string plot = cell + "_typ_1p20V_25C.svg";
        CHECK_THAT(read_text(build / "plots" / plot), ContainsSubstring("</svg>"));
        std::string page = read_text(build / "datasheet" / (cell + ".rst"));
        CHECK_THAT(page, ContainsSubstring("Temperature sweep at typ_1p20V_25C\n" + std::string(34, '~') + "\n"));
        CHECK_THAT(page, ContainsSubstring(".. image:: ../plots/" + plot + "\n"));
        CHECK_THAT(page, !ContainsSubstring("missing"));
        CHECK_THAT(run.err, ContainsSubstring("sweep " + cell + " typ_1p20V_25C: -55 and 150 degC lie outside"));
        CHECK_THAT(report, ContainsSubstring("\n  " + cell + "  "));
    }
    CHECK_THAT(report, ContainsSubstring("pass\n"));
    CHECK_THAT(report, !ContainsSubstring("FAIL"));

    // the sweep alone, through the command line
    const auto lib = snapshot(build / "lib");
    REQUIRE(lib.size() == 3);
    fs::remove_all(build / "plots");
    fs::remove(build / "reports/sweep_typ_1p20V_25C.txt");
    fs::remove(build / "datasheet/sg13g2_nor2_1.rst");
    const char* tool = std::getenv("UDL_TOOL");
    REQUIRE(tool);
    std::string command = std::string(tool) + " --config tests/cases/sweep/flow.toml sweep > " +
                          (build / "sweep.out").string() + " 2> " + (build / "sweep.err").string();
    CHECK(std::system(command.c_str()) == 0);
    INFO(read_text(build / "sweep.out") << read_text(build / "sweep.err"));
    CHECK_THAT(read_text(build / "sweep.out"), ContainsSubstring("cache: 3 read, 0 run"));
    CHECK(read_text(build / "reports/sweep_typ_1p20V_25C.txt") == report);
    CHECK(fs::exists(build / "plots/sg13g2_nor2_1_typ_1p20V_25C.svg"));
    CHECK_THAT(read_text(build / "datasheet/sg13g2_nor2_1.rst"), ContainsSubstring("Temperature sweep"));
    CHECK(snapshot(build / "lib") == lib);

    // a plot that cannot be drawn is a miss that names it, and the rest is written
    Outcome blind = outcome_of([&](std::ostream& out, std::ostream& err) {
        return sweep_command(options, out, err, {sweep_stage("gnuplot-not-installed")});
    });
    INFO(blind.out << blind.err);
    CHECK(blind.status == 1);
    CHECK_THAT(blind.err, ContainsSubstring("MISS sweep sg13g2_nor2_1 typ_1p20V_25C: plot " +
                                            (build / "plots/sg13g2_nor2_1_typ_1p20V_25C.svg").string() +
                                            " not drawn: "));
    CHECK_THAT(blind.err, ContainsSubstring("gnuplot-not-installed"));
    CHECK_THAT(read_text(build / "datasheet/sg13g2_nor2_1.rst"), ContainsSubstring("The plot could not be drawn"));
    CHECK(read_text(build / "reports/sweep_typ_1p20V_25C.txt") != report);
    CHECK(snapshot(build / "lib") == lib);

    // a staged record that is not the published one stops the sweep
    std::ofstream(build / "lib/typ_1p20V_25C/sg13g2_inv_1.lib", std::ios::app) << "/* edited */\n";
    Outcome edited = outcome_of([&](std::ostream& out, std::ostream& err) { return sweep_command(options, out, err); });
    CHECK(edited.status == 1);
    CHECK_THAT(edited.err, ContainsSubstring("differs from the published " +
                                             (build / "lib/typ_1p20V_25C/sg13g2_inv_1.lib").string()));

    fs::remove_all(build / "lib");
    Outcome none = outcome_of([&](std::ostream& out, std::ostream& err) { return sweep_command(options, out, err); });
    CHECK(none.status == 1);
    CHECK_THAT(none.err, ContainsSubstring("no cell is published in " + (build / "lib").string()));
}

TEST_CASE("a garbled sweep point in a run is missing and listed, and build/lib is untouched", "[sweep][flow]")
{
    const fs::path build = fs::path(UDL_SOURCE_DIR) / "build/test-sweep-garbled";
    fs::remove_all(build);
    fs::create_directories(build);
    const std::string corner = "\n[kit]\nname = \"ihp-sg13g2\"\n\n[[corner]]\nname = \"typ_1p20V_25C\"\n"
                               "section = \"mos_tt\"\nvdd = 1.2\ntemperature = 25\n\n[run]\nbuild = \"" +
                               build.string() + "\"\n";
    std::ofstream(build / "clean.toml") << "cells = [\"sg13g2_inv_1\"]\n" << corner;
    std::ofstream(build / "garbled.toml") << "cells = [\"sg13g2_inv_1\"]\n"
                                          << corner << "ngspice = \"" << case_file("sweep/ngspice_garbled").string()
                                          << "\"\n";

    udl::Options options;
    options.config = build / "clean.toml";
    Outcome clean = outcome_of([&](std::ostream& out, std::ostream& err) {
        return run_command(options, out, err, gates_without_sta(), report_stages());
    });
    INFO(clean.out << clean.err);
    REQUIRE(clean.status == 0);
    const auto lib = snapshot(build / "lib");
    REQUIRE(lib.size() == 1);

    // every job run again through the garbling ngspice
    options.config = build / "garbled.toml";
    options.no_cache = true;
    Outcome garbled = outcome_of([&](std::ostream& out, std::ostream& err) {
        return run_command(options, out, err, gates_without_sta(), report_stages());
    });
    INFO(garbled.out << garbled.err);
    CHECK(garbled.status == 1);
    CHECK_THAT(garbled.out, ContainsSubstring("sg13g2_inv_1 typ_1p20V_25C published"));
    const std::string miss = "sweep sg13g2_inv_1 typ_1p20V_25C A at -55 degC is missing: leakage_sweep sg13g2_inv_1 "
                             "typ_1p20V_25C temp -55 state A: i_VDD is not a finite number (\"garbled\")";
    CHECK_THAT(garbled.err, ContainsSubstring("MISS " + miss));
    const std::string report = read_text(build / "reports/sweep_typ_1p20V_25C.txt");
    CHECK_THAT(report, ContainsSubstring("18 points, 1 missing"));
    CHECK_THAT(report, ContainsSubstring("missing points\n  " + miss));
    CHECK_THAT(read_text(build / "datasheet/sg13g2_inv_1.rst"), ContainsSubstring("is shown as missing"));
    CHECK(fs::exists(build / "plots/sg13g2_inv_1_typ_1p20V_25C.svg"));

    // the Liberty byte for byte as the clean run published it
    CHECK(snapshot(build / "lib") == lib);
    fs::remove_all(build);
}
