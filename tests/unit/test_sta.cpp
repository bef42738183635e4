#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "app/flow.hpp"
#include "check/sta.hpp"
#include "check/stage.hpp"
#include "liberty/tree.hpp"
#include "logic/logic.hpp"

#include "support.hpp"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using namespace udl::test;

namespace {

const std::string kit_typical = "sg13g2_stdcell_typ_1p20V_25C";

fs::path source(const std::string& name)
{
    return fs::path(UDL_SOURCE_DIR) / name;
}

// a committed sample, its datasheet totals taken from its leakage_power groups
udl::StagedCell sample_cell(const std::string& cell)
{
    udl::StagedCell staged;
    staged.cell = cell;
    staged.corner = typical.name;
    staged.lib = source("lib/typ_1p20V_25C/" + cell + ".lib");
    staged.library = udl::read_liberty(staged.lib);
    double unit = udl::leakage_unit(staged.library);
    for (const udl::Group* leakage : udl::only_cell(staged.library).children("leakage_power")) {
        udl::DatasheetRow row;
        row.cell = cell;
        row.corner = typical.name;
        row.state = leakage->value("when");
        row.source = "total";
        row.power = leakage->number("value") * unit;
        staged.datasheet.push_back(row);
    }
    return staged;
}

struct Samples {
    udl::StagedCell inv = sample_cell("sg13g2_inv_1");
    udl::StagedCell nor = sample_cell("sg13g2_nor2_1");
    udl::StagedCell nand = sample_cell("sg13g2_nand3_1");
    std::vector<const udl::StagedCell*> all() const { return {&inv, &nor, &nand}; }
};

udl::StaInput sta_input(const std::vector<const udl::StagedCell*>& cells, const std::string& label,
                        const std::string& netlist, const std::string& folder)
{
    udl::StaInput input;
    input.corner = typical.name;
    input.cells = cells;
    input.netlists.push_back({label, case_file("sta/" + netlist), ""});
    input.vectors = case_file("sta/stage_one_vector.txt");
    input.script = source("sta/power.tcl");
    input.work = scratch_folder(folder);
    return input;
}

// stands in for OpenSTA and prints a log
std::string printing(const fs::path& log)
{
    return "sh -c 'cat " + log.string() + "' sta";
}

const udl::Item& item_of(const udl::Report& report, const std::string& state)
{
    for (const udl::Item& item : report.items)
        if (item.state == state)
            return item;
    static const udl::Item none;
    FAIL("no item " << state);
    return none;
}

std::string text_of(const udl::Report& report)
{
    REQUIRE(report.texts.size() == 1);
    return report.texts.front().second;
}

udl::Item leakage_item(const std::string& state, double written, double measured, bool judged = true)
{
    udl::Item item;
    item.check = "sta";
    item.state = state;
    item.what = "leakage";
    item.unit = "W";
    item.written = written;
    item.measured = measured;
    item.judged = judged;
    return item;
}

}

TEST_CASE("the sta bound passes 3% high and 3% low and fails just beyond", "[sta]")
{
    const double expected = 440.0913e-12;
    CHECK(udl::sta_within(1.0299 * expected, expected));
    CHECK_FALSE(udl::sta_within(1.0301 * expected, expected));
    CHECK(udl::sta_within(0.9701 * expected, expected));
    CHECK_FALSE(udl::sta_within(0.9699 * expected, expected));
    CHECK_FALSE(udl::sta_within(std::nan(""), expected));
    CHECK_FALSE(udl::sta_within(expected, std::nan("")));
    CHECK_FALSE(udl::sta_within(0, 0));
}

TEST_CASE("report_power's leakage total is read from each marked report", "[sta]")
{
    udl::LeakageTotals totals = udl::read_leakage_totals(case_text("sta/report_good.txt"), "report_good.txt");
    CHECK(totals.faults.empty());
    CHECK(totals.done);
    REQUIRE(totals.totals.count("chain v1"));
    CHECK(totals.totals.at("chain v1") == 4.40091297e-10);
}

TEST_CASE("a report without its leakage total, with a garbled total or cut short gives no figure", "[sta]")
{
    udl::LeakageTotals none = udl::read_leakage_totals(case_text("sta/report_no_total.txt"), "no_total.txt");
    CHECK(none.totals.empty());
    CHECK_THAT(none.faults.at("chain v1"), ContainsSubstring("no_total.txt:8: report_power of chain v1 printed no "
                                                             "Total line"));

    udl::LeakageTotals garbled = udl::read_leakage_totals(case_text("sta/report_garbled.txt"), "garbled.txt");
    CHECK(garbled.totals.empty());
    CHECK_THAT(garbled.faults.at("chain v1"), ContainsSubstring("garbled.txt:18: cannot read the leakage total of "
                                                                "chain v1"));

    udl::LeakageTotals cut = udl::read_leakage_totals(case_text("sta/report_truncated.txt"), "cut.txt");
    CHECK(cut.totals.empty());
    CHECK_FALSE(cut.done);
    CHECK_THAT(cut.faults.at("chain v1"), ContainsSubstring("cut.txt:8: report_power of chain v1 has no @end line"));
}

TEST_CASE("a report without its leakage total cannot be judged", "[sta]")
{
    Samples samples;
    udl::StaInput input = sta_input(samples.all(), "chain", "stage_chain.v", "test-sta-no-total");

    // the good log passes, so the failure below is the missing line's
    input.sta = printing(case_file("sta/report_good.txt"));
    udl::Report good = udl::sta_check(input);
    INFO(text_of(good));
    CHECK(good.pass());
    CHECK(item_of(good, "own chain v1").pass);

    input.sta = printing(case_file("sta/report_no_total.txt"));
    std::string message = error_message([&] { udl::sta_check(input); });
    CHECK_THAT(message, ContainsSubstring("printed no Total line"));
    CHECK_THAT(message, ContainsSubstring("sta_own.log:"));
}

TEST_CASE("OpenSTA killed by a signal or a log without its @done line cannot be judged", "[sta]")
{
    Samples samples;
    udl::StaInput input = sta_input(samples.all(), "chain", "stage_chain.v", "test-sta-crash");
    input.sta = "sh -c 'kill -SEGV $$' sta";
    CHECK_THAT(error_message([&] { udl::sta_check(input); }), ContainsSubstring("was killed by signal 11"));

    fs::path log = input.work.parent_path() / "test-sta-short.log";
    std::string good = case_text("sta/report_good.txt");
    std::ofstream(log) << good.substr(0, good.find("@done"));
    input.sta = printing(log);
    CHECK_THAT(error_message([&] { udl::sta_check(input); }), ContainsSubstring("ends before the @done line"));
}

TEST_CASE("OpenSTA that exits with an error judges the run failing", "[sta]")
{
    Samples samples;
    udl::StaInput input = sta_input(samples.all(), "chain", "stage_chain.v", "test-sta-refused");
    input.sta = "sh -c 'echo Error: cannot read a staged file; exit 1' sta";
    udl::Report report = udl::sta_check(input);
    const udl::Item& run = item_of(report, "own");
    CHECK(run.failed());
    CHECK_THAT(run.message, ContainsSubstring("exited with status 1"));
    CHECK_FALSE(report.pass());
}

TEST_CASE("an OpenSTA warning line fails the run and leaves its reports unjudged", "[sta]")
{
    CHECK(udl::sta_log_faults(case_text("sta/report_good.txt"), "good.txt").empty());

    Samples samples;
    udl::StaInput input = sta_input(samples.all(), "chain", "stage_chain.v", "test-sta-warning");
    fs::path log = input.work.parent_path() / "test-sta-warning.log";
    std::ofstream(log) << case_text("sta/report_good.txt")
                       << "Warning 366: power.tcl line 1, port 'p9' not found.\n";
    input.sta = printing(log);

    udl::Report report = udl::sta_check(input);
    const udl::Item& run = item_of(report, "own");
    CHECK(run.failed());
    CHECK_THAT(run.message, ContainsSubstring("sta_own.log:22: Warning 366: power.tcl line 1, port 'p9' not found."));
    CHECK_THAT(run.message, ContainsSubstring("so report_power cannot be trusted"));
    CHECK_FALSE(item_of(report, "own chain v1").judged);
    CHECK_FALSE(report.pass());
}

TEST_CASE("with the kit's Liberty read first only the two warnings of the mix are allowed", "[sta]")
{
    std::string log = case_text("sta/report_kit_first.txt");
    CHECK(udl::sta_log_faults(log, "kit.log", kit_typical).empty());
    CHECK(udl::sta_log_faults(log, "own.log").size() == 24);
    CHECK(udl::sta_log_faults(log, "kit.log", "sg13g2_stdcell_fast_1p32V_m40C").size() == 24);

    const std::string ours = "udleaksheet_typ_1p20V_25C_sg13g2_inv_1/sg13g2_inv_1";
    const std::string kit = kit_typical + "/sg13g2_inv_1";
    for (const std::string& line :
         {"Warning 1110: cell " + ours + " port A not found in cell " + kit + ".",
          "Warning 1110: cell " + ours + " port VDD not found in cell " + kit_typical + "/sg13g2_nor2_1.",
          "Warning 1111: cell " + kit_typical + "/sg13g2_nand3_1 A -> Y timing group combinational not found in cell " +
              ours + ".",
          "Warning 1111: cell " + ours + " A -> Y timing group combinational not found in cell " + kit + ".",
          std::string("Warning 198: stage_undefined.v line 7, module sg13g2_undefined_1 not found. Creating black box "
                      "for u1."),
          std::string("Error: stage_chain.v: cannot read 'case v1'")}) {
        INFO(line);
        std::vector<std::string> faults = udl::sta_log_faults(log + line + "\n", "kit.log", kit_typical);
        REQUIRE(faults.size() == 1);
        CHECK(faults.front() == "kit.log:46: " + line);
    }
}

TEST_CASE("a netlist cell that no Liberty defines fails in OpenSTA and in the evaluation", "[sta]")
{
    Samples samples;
    udl::StaInput input = sta_input({&samples.nor}, "undefined", "stage_undefined.v", "test-sta-undefined");
    udl::Report report = udl::sta_check(input);
    std::string text = text_of(report);
    INFO(text);

    const udl::Item& run = item_of(report, "own");
    CHECK(run.failed());
    CHECK_THAT(run.message, ContainsSubstring("Warning 198"));
    CHECK_THAT(run.message, ContainsSubstring("module sg13g2_undefined_1 not found"));

    const udl::Item& vector = item_of(report, "own undefined v1");
    CHECK(vector.failed());
    CHECK_THAT(vector.message, ContainsSubstring("sg13g2_undefined_1"));
    CHECK_THAT(text, ContainsSubstring("kit-first: not run, typ_1p20V_25C has no kit Liberty"));
    CHECK_FALSE(report.pass());
}

TEST_CASE("a staged cell that is in neither netlist fails the corner", "[sta]")
{
    Samples samples;
    udl::StaInput input = sta_input(samples.all(), "pair", "stage_inv_nor.v", "test-sta-unused");
    udl::Report report = udl::sta_check(input);
    INFO(text_of(report));

    const udl::Item& unused = item_of(report, "instances of sg13g2_nand3_1");
    CHECK(unused.failed());
    CHECK(unused.cell.empty());
    CHECK_THAT(unused.message, ContainsSubstring("staged cell sg13g2_nand3_1 is in no netlist"));
    CHECK(item_of(report, "own pair v1").pass);
    CHECK(report.failures().size() == 1);
}

TEST_CASE("one vector's expected sum is the datasheet power of its instances' states", "[sta]")
{
    std::vector<udl::InputVector> vectors = udl::read_vectors(source("sta/vectors.txt"));
    REQUIRE(vectors.front().name == "v1");
    REQUIRE(udl::read_vectors(case_file("sta/stage_one_vector.txt")).front().bits == vectors.front().bits);

    Samples samples;
    std::map<std::string, udl::CellLogic> logic;
    std::map<std::string, const udl::StagedCell*> cells;
    for (const udl::StagedCell* cell : samples.all()) {
        logic.emplace(cell->cell, udl::cell_logic(cell->library));
        cells.emplace(cell->cell, cell);
    }
    udl::VerilogNetlist netlist = udl::read_verilog(case_file("sta/stage_chain.v"));
    std::vector<udl::InstanceState> states =
        udl::evaluate(netlist, logic, udl::vector_inputs(vectors.front(), netlist));

    // v1 sets p0 = 1, p1 = 0, p2 = 1
    std::vector<std::string> whens;
    for (const udl::InstanceState& state : states)
        whens.push_back(state.instance + " " + udl::when_string(state.state, logic.at(state.cell).inputs));
    CHECK(whens == std::vector<std::string>{"u0 A", "u1 !A&!B", "u2 A&B&C", "u3 !A"});

    // lib/typ_1p20V_25C: inv_1 A, nor2_1 !A&!B, nand3_1 A&B&C, inv_1 !A
    const double by_hand = (79.5287 + 81.3175 + 238.5863 + 40.6588) * 1e-12;
    CHECK(udl::expected_leakage(states, logic, cells) == Catch::Approx(by_hand).epsilon(1e-12));

    // OpenSTA on the same vector
    udl::StaInput input = sta_input(samples.all(), "chain", "stage_chain.v", "test-sta-by-hand");
    udl::Report report = udl::sta_check(input);
    INFO(text_of(report));
    const udl::Item& item = item_of(report, "own chain v1");
    CHECK(item.pass);
    CHECK(item.measured == Catch::Approx(by_hand).epsilon(1e-12));
    CHECK(item.written == Catch::Approx(by_hand).epsilon(1e-6));
}

TEST_CASE("the worst error of an order is the largest in either order of the items", "[sta]")
{
    // binary fractions, so that the tie below is exact
    udl::Item small = leakage_item("own mapped v1", 1.125, 1);
    udl::Item large = leakage_item("own cells v2", 0.75, 1);
    udl::Item other = leakage_item("kit-first mapped v1", 2, 1);
    udl::Item unjudged = leakage_item("own mapped v3", 3, 1, false);

    const udl::Item* worst = udl::sta_worst({small, large, other, unjudged}, "own");
    REQUIRE(worst);
    CHECK(worst->state == "own cells v2");
    worst = udl::sta_worst({unjudged, other, large, small}, "own");
    REQUIRE(worst);
    CHECK(worst->state == "own cells v2");

    udl::Item twin = leakage_item("own cells v3", 1.25, 1);
    CHECK(udl::sta_worst({large, twin}, "own")->state == "own cells v2");
    CHECK(udl::sta_worst({twin, large}, "own")->state == "own cells v3");
    CHECK(udl::sta_worst({small}, "kit-first") == nullptr);
}

TEST_CASE("the committed vectors are what their generator writes", "[sta]")
{
    fs::path folder = scratch_folder("test-sta-vectors");
    udl::ProgramRun run = udl::run_program("tclsh", {source("sta/make-vectors").string()}, {}, folder,
                                           folder / "vectors.txt");
    REQUIRE(run.status == 0);
    std::string committed = read_text(source("sta/vectors.txt"));
    CHECK(read_text(folder / "vectors.txt") == committed);
    CHECK(committed.rfind("# generated by sta/make-vectors", 0) == 0);
    CHECK(udl::read_vectors(source("sta/vectors.txt")).size() == 8);
}

namespace {

struct StageRun {
    std::vector<udl::Corner> corners{typical};
    Samples samples;
    udl::Group kit = udl::read_liberty(kit_liberty());
};

udl::Report judge_samples(StageRun& setup, const std::string& folder, const std::string& yosys, const std::string& sta)
{
    udl::StageContext context{setup.corners.front(), setup.corners, setup.samples.all(), kit_netlist(), &setup.kit,
                              deck_settings(), kit_liberty(), scratch_folder(folder), yosys, sta};
    return udl::sta_stage()->judge(context, {});
}

}

TEST_CASE("the sta stage maps the test design onto the committed samples and passes in both orders", "[sta]")
{
    StageRun setup;
    udl::Report report = judge_samples(setup, "test-sta-samples", "yosys", "sta");
    std::string text = text_of(report);
    INFO(text);
    CHECK(report.pass());
    CHECK(report.items.size() == 2 * 2 * 8);
    CHECK(report.texts.front().first == "sta_typ_1p20V_25C.txt");
    CHECK_THAT(text, ContainsSubstring("worst error own: "));
    CHECK_THAT(text, ContainsSubstring("worst error kit-first: "));

    std::string mapped = read_text(fs::path(UDL_BINARY_DIR) / "test-sta-samples/mapped.v");
    for (const char* cell : {"sg13g2_inv_1 ", "sg13g2_nor2_1 ", "sg13g2_nand3_1 "})
        CHECK_THAT(mapped, ContainsSubstring(cell));
}

TEST_CASE("a Yosys or OpenSTA that cannot start leaves the stage unjudged", "[sta]")
{
    StageRun setup;
    CHECK_THAT(error_message([&] { judge_samples(setup, "test-sta-no-yosys", "yosys-not-installed", "sta"); }),
               ContainsSubstring("cannot start 'yosys-not-installed -c "));
    CHECK_THAT(error_message([&] { judge_samples(setup, "test-sta-no-sta", "yosys", "sta-not-installed"); }),
               ContainsSubstring("cannot start 'sta-not-installed -no_init -exit "));
    CHECK(udl::sta_stage()->programs(udl::Config{}) == std::vector<std::string>{"yosys", "sta"});
}

namespace {

struct Outcome {
    int status = 0;
    std::string out, err;
};

Outcome run_config(const char* config, const char* check = nullptr)
{
    udl::Options options;
    options.config = config;
    std::ostringstream out, err;
    Outcome outcome;
    outcome.status = check ? udl::check_command(options, check, out, err) : udl::run_command(options, out, err);
    outcome.out = out.str();
    outcome.err = err.str();
    return outcome;
}

}

TEST_CASE("cells the tool characterised pass the sta gate, and check sta runs it again", "[sta][flow]")
{
    fs::path build = "build/test-sta-flow";
    fs::remove_all(build);
    Outcome run = run_config("tests/cases/config/sta_flow.toml");
    INFO(run.out << run.err);
    CHECK(run.status == 0);
    CHECK(fs::exists(build / "lib/typ_1p20V_125C/sg13g2_nand2_1.lib"));

    std::string typical_report = read_text(build / "reports/sta_typ_1p20V_25C.txt");
    CHECK_THAT(typical_report, ContainsSubstring("worst error kit-first: "));
    std::string hot = read_text(build / "reports/sta_typ_1p20V_125C.txt");
    CHECK_THAT(hot, ContainsSubstring("kit-first: not run, typ_1p20V_125C has no kit Liberty (the kit ships typical "
                                      "Liberty at 25 degC only)"));

    Outcome check = run_config("tests/cases/config/sta_flow.toml", "sta");
    INFO(check.out << check.err);
    CHECK(check.status == 0);
    CHECK_THAT(check.out, ContainsSubstring("sg13g2_nand2_1 typ_1p20V_125C passes"));
    fs::remove_all(build);
}

TEST_CASE("a corner whose cells ABC cannot map publishes nothing", "[sta][flow]")
{
    fs::path build = "build/test-sta-unmapped";
    fs::remove_all(build);
    Outcome run = run_config("tests/cases/config/sta_unmapped.toml");
    INFO(run.out << run.err);
    CHECK(run.status == 1);
    CHECK_THAT(run.out, ContainsSubstring("sg13g2_inv_1 typ_1p20V_25C not published: sta fails on"));
    CHECK_THAT(run.err, ContainsSubstring("FAIL sta own mapped at typ_1p20V_25C: 'yosys -c "));
    CHECK_THAT(read_text(build / "sta/typ_1p20V_25C/yosys.log"), ContainsSubstring("cell classes cannot be used"));
    CHECK(fs::exists(build / "stage/typ_1p20V_25C/sg13g2_inv_1.lib"));
    CHECK_FALSE(fs::exists(build / "lib/typ_1p20V_25C/sg13g2_inv_1.lib"));
    fs::remove_all(build);
}
