#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <fstream>

#include "common/error.hpp"
#include "logic/logic.hpp"
#include "kit/netlist.hpp"
#include "spice/decks.hpp"
#include "spice/render.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

namespace {

const Netlist& kit_cells()
{
    static const Netlist netlist = read_netlist(kit_netlist());
    return netlist;
}

JobResult run_one(const Job& job, const std::string& name)
{
    auto results = run_jobs_in({job}, "test-decks/" + name);
    REQUIRE(results.size() == 1);
    INFO(results[0].error);
    REQUIRE(results[0].ok);
    return results[0];
}

int count(const std::string& text, const std::string& word)
{
    int found = 0;
    for (auto at = text.find(word); at != std::string::npos; at = text.find(word, at + 1))
        ++found;
    return found;
}

}

TEST_CASE("spice_number prints six significant digits", "[decks]")
{
    CHECK(spice_number(1.2) == "1.2");
    CHECK(spice_number(1.08) == "1.08");
    CHECK(spice_number(-40) == "-40");
    CHECK(spice_number(1e-15) == "1e-15");
    CHECK(spice_number(1.0000001) == "1");
    CHECK(spice_number(123456.7) == "123457");
    CHECK_THROWS_AS(spice_number(std::nan("")), Error);
    CHECK_THROWS_AS(spice_number(INFINITY), Error);
}

TEST_CASE("render_template leaves markup unescaped and names a missing file", "[decks]")
{
    auto folder = scratch_folder("test-decks/render");
    std::ofstream(folder / "plain.sp") << "* {{title}}\n{{#rows}}echo {{{text}}}\n{{/rows}}";
    kainjow::mustache::data data;
    data.set("title", "a<b & \"c\"");
    kainjow::mustache::list rows;
    rows.push_back(kainjow::mustache::object{{"text", "$&v1#branch"}});
    data.set("rows", rows);
    CHECK(render_template(folder / "plain.sp", data) == "* a<b & \"c\"\necho $&v1#branch\n");

    CHECK_THROWS_WITH(render_template(folder / "absent.sp", data), ContainsSubstring("absent.sp"));
    std::ofstream(folder / "broken.sp") << "{{#rows}}unclosed\n";
    CHECK_THROWS_WITH(render_template(folder / "broken.sp", data), ContainsSubstring("broken.sp"));
}

TEST_CASE("leakage deck of nor2_1 names every state, source and net", "[decks]")
{
    Job job = leakage_job(kit_cells().cell("sg13g2_nor2_1"), typical, deck_settings());
    CHECK(job.kind == "leakage");
    CHECK_THAT(job.deck, StartsWith("* udleaksheet leakage sg13g2_nor2_1 typ_1p20V_25C\n"));
    CHECK_THAT(job.deck, ContainsSubstring(".option gmin=1e-15 itl1=200 itl2=100 itl4=50\n"));
    CHECK_THAT(job.deck, ContainsSubstring(".lib cornerMOSlv.lib mos_tt\n"));
    CHECK_THAT(job.deck, ContainsSubstring("xdut Y A B VDD VSS sg13g2_nor2_1\n"));
    CHECK(count(job.deck, "\nop\n") == 4);
    CHECK(count(job.deck, "destroy all\necho @begin") == 4);

    REQUIRE(job.expected.size() == 4);
    CHECK(job.expected[1].label == "state !A&B");
    CHECK(job.expected[2].label == "state A&!B");
    CHECK(job.expected[2].tags.at("state") == "2");
    CHECK(job.expected[2].tags.at("temp") == "25");
    std::vector<std::string> values{"i_VDD", "i_VSS", "i_A", "i_B", "v_Y", "v_net1"};
    for (const char* device : {"XN0", "XN1", "XP0", "XP1"})
        for (const char* quantity : {"ids_", "igs_", "igd_", "igb_"})
            values.push_back(quantity + std::string(device));
    CHECK(job.expected[0].values == values);
    CHECK(count(job.deck, "let device_0 = @n.xdut.xn0.nsg13_lv_nmos[ids]\n") == 4);
    CHECK(count(job.deck, "let device_15 = @n.xdut.xp1.nsg13_lv_pmos[igb]\n") == 4);
}

TEST_CASE("leakage of inv_1 runs and gives both states", "[decks]")
{
    auto result = run_one(leakage_job(kit_cells().cell("sg13g2_inv_1"), typical, deck_settings()), "inv_leakage");
    REQUIRE(result.rows.size() == 2);
    for (const auto& row : result.rows) {
        CAPTURE(row.tags.at("state"));
        // tens of pA from VDD
        double supply = -row.values.at("i_VDD");
        CHECK(supply > 10e-12);
        CHECK(supply < 100e-12);
        double balance = row.values.at("i_VDD") + row.values.at("i_VSS") + row.values.at("i_A");
        CHECK(std::abs(balance) < 1e-15);
    }
    CHECK(result.rows[0].values.at("v_Y") > 1.19);
    CHECK(result.rows[1].values.at("v_Y") < 0.01);
}

TEST_CASE("leakage sweep runs one state list per temperature", "[decks]")
{
    Job job = leakage_sweep_job(kit_cells().cell("sg13g2_inv_1"), typical, {-40, 125}, deck_settings());
    CHECK(job.kind == "leakage_sweep");
    REQUIRE(job.expected.size() == 4);
    CHECK(job.expected[0].label == "temp -40 state !A");
    CHECK(job.expected[3].tags.at("temp") == "125");
    CHECK_THROWS_AS(leakage_sweep_job(kit_cells().cell("sg13g2_inv_1"), typical, {}, deck_settings()), Error);

    auto result = run_one(job, "inv_sweep");
    REQUIRE(result.rows.size() == 4);
    // leakage grows with temperature
    CHECK(-result.rows[2].values.at("i_VDD") > -result.rows[0].values.at("i_VDD") * 10);
}

TEST_CASE("logic deck tells a driven output from a three-state one", "[decks]")
{
    Job job = logic_job(kit_cells().cell("sg13g2_ebufn_2"), typical, deck_settings());
    REQUIRE(job.expected.size() == 4);
    CHECK(job.expected[1].label == "state !A&TE_B");
    CHECK(job.expected[0].values == std::vector<std::string>{"v_Z", "v_Z_up", "v_Z_down"});

    auto result = run_one(job, "ebufn_logic");
    REQUIRE(result.rows.size() == 4);
    for (const auto& row : result.rows) {
        const bool enabled = row.tags.at("state") == "0" || row.tags.at("state") == "2";
        CAPTURE(row.tags.at("state"));
        double swing = row.values.at("v_Z_up") - row.values.at("v_Z_down");
        if (enabled)
            CHECK(swing < 0.01);
        else
            CHECK(swing > 1.1);
    }
    CHECK(result.rows[2].values.at("v_Z") > 1.19);
    CHECK(result.rows[0].values.at("v_Z") < 0.01);
}

TEST_CASE("capacitance deck has one copy per side state of its pin", "[decks]")
{
    const Subckt& nor2 = kit_cells().cell("sg13g2_nor2_1");
    Job job = capacitance_job(nor2, typical, "B", deck_settings());
    REQUIRE(job.expected.size() == 2);
    CHECK(job.expected[0].label == "pin B side !A");
    CHECK(job.expected[1].label == "pin B side A");
    CHECK(job.expected[1].tags.at("pin") == "B");
    CHECK(job.expected[1].tags.at("side") == "2");
    CHECK(job.max_steps == 200000);
    CHECK(count(job.deck, "\ntran ") == 1);
    CHECK(count(job.deck, " sg13g2_nor2_1\n") == 2);
    CHECK(count(job.deck, "pwl(0 0 5e-10 0 6e-10 1.2 2.5e-09 1.2 2.6e-09 0)") == 2);
    CHECK_THAT(job.deck, ContainsSubstring("vA_c1 A_c1 0 dc 1.2\n"));

    std::vector<Job> jobs = capacitance_jobs(nor2, typical, {}, deck_settings());
    REQUIRE(jobs.size() == 2);
    CHECK(jobs[0].expected[0].label == "pin A side !B");
    CHECK(jobs[1].deck == job.deck);

    auto result = run_one(capacitance_job(kit_cells().cell("sg13g2_inv_1"), typical, "A", deck_settings()), "inv_cap");
    REQUIRE(result.rows.size() == 1);
    // a few fF per edge
    double rise = result.rows[0].values.at("q_rise");
    double fall = result.rows[0].values.at("q_fall");
    CHECK(-rise / 1.2 > 1e-15);
    CHECK(-rise / 1.2 < 10e-15);
    CHECK(std::abs(rise + fall) < 0.05 * std::abs(rise));
}

TEST_CASE("every characterisation deck holds ngspice to one thread", "[decks]")
{
    // ngspice 45 takes two threads at setup whatever OMP_NUM_THREADS says
    const Subckt& nor2 = kit_cells().cell("sg13g2_nor2_1");
    const std::vector<Job> jobs = {leakage_job(nor2, typical, deck_settings()),
                                   leakage_sweep_job(nor2, typical, {-40, 125}, deck_settings()),
                                   logic_job(kit_cells().cell("sg13g2_ebufn_2"), typical, deck_settings()),
                                   capacitance_job(nor2, typical, "A", deck_settings())};
    for (const Job& job : jobs) {
        CAPTURE(job.kind);
        CHECK(count(job.deck, "\n.control\n") == 1);
        CHECK(control_opening(job.deck) == "set num_threads=1");
    }

    CHECK(control_opening("* no control block\nr1 a 0 1k\n.end\n").empty());
    CHECK(control_opening(source_job("sg13g2_inv_1", "1").deck) == "destroy all");
}

TEST_CASE("capacitance jobs add one job for each output that floats", "[decks]")
{
    const Subckt& ebufn = kit_cells().cell("sg13g2_ebufn_2");
    std::vector<Job> jobs = capacitance_jobs(ebufn, typical, {{"Z", {1, 3}}}, deck_settings());
    REQUIRE(jobs.size() == 3);
    CHECK(jobs[0].expected.front().tags.at("pin") == "A");
    CHECK(jobs[1].expected.front().tags.at("pin") == "TE_B");

    const Job& output = jobs[2];
    REQUIRE(output.expected.size() == 2);
    CHECK(output.expected[0].label == "pin Z state !A&TE_B");
    CHECK(output.expected[1].label == "pin Z state A&TE_B");
    CHECK(output.expected[0].tags.at("side") == "1");
    CHECK(output.expected[1].tags.at("side") == "3");
    // inputs held at the Z state, the output stepped
    CHECK_THAT(output.deck, ContainsSubstring("xc0 Z_c0 A_c0 TE_B_c0 VDD VSS sg13g2_ebufn_2\n"));
    CHECK_THAT(output.deck, ContainsSubstring("vA_c0 A_c0 0 dc 0\nvTE_B_c0 TE_B_c0 0 dc 1.2\n"
                                              "vZ_c0 Z_c0 0 pwl(0 0 5e-10 0 6e-10 1.2 2.5e-09 1.2 2.6e-09 0)\n"));
    CHECK_THAT(output.deck, ContainsSubstring("vA_c1 A_c1 0 dc 1.2\nvTE_B_c1 TE_B_c1 0 dc 1.2\n"));
    CHECK_THAT(output.deck, ContainsSubstring("integ i(vZ_c1) from=2.5e-09 to=4.5e-09"));
    CHECK(count(output.deck, "pwl(0 0 5e-10 0 6e-10") == 2);
}

TEST_CASE("a driven output, a state out of range or an unknown pin gets no capacitance job", "[decks]")
{
    const Subckt& ebufn = kit_cells().cell("sg13g2_ebufn_2");
    const Subckt& inv = kit_cells().cell("sg13g2_inv_1");

    CHECK_THROWS_WITH(capacitance_job(ebufn, typical, "Z", deck_settings()),
                      ContainsSubstring("sg13g2_ebufn_2") && ContainsSubstring("driven in every state"));
    CHECK_THROWS_WITH(capacitance_jobs(inv, typical, {{"Y", {}}}, deck_settings()),
                      ContainsSubstring("output Y is driven"));
    CHECK_NOTHROW(capacitance_job(ebufn, typical, "Z", deck_settings(), {3}));
    CHECK_THROWS_WITH(capacitance_job(ebufn, typical, "Z", deck_settings(), {4}), ContainsSubstring("out of range"));
    CHECK_THROWS_WITH(capacitance_job(ebufn, typical, "Z", deck_settings(), {1, 1}), ContainsSubstring("twice"));
    CHECK_THROWS_WITH(capacitance_job(ebufn, typical, "A", deck_settings(), {1}), ContainsSubstring("input A"));
    CHECK_THROWS_WITH(capacitance_job(ebufn, typical, "Q", deck_settings()),
                      ContainsSubstring("sg13g2_stdcell.spice:") && ContainsSubstring("no input or output Q"));
    CHECK_THROWS_WITH(capacitance_jobs(ebufn, typical, {{"A", {1}}}, deck_settings()), ContainsSubstring("no output A"));
}

TEST_CASE("edge times are dense through each edge and grow between edges", "[decks]")
{
    auto near = [](const std::vector<double>& times, const std::vector<double>& expected) {
        REQUIRE(times.size() == expected.size());
        for (std::size_t i = 0; i < times.size(); ++i) {
            CAPTURE(i);
            CHECK(std::abs(times[i] - expected[i]) < 1e-18);
        }
    };
    const std::vector<double> through = {1e-9, 1.005e-9, 1.01e-9, 1.015e-9, 1.02e-9};
    std::vector<double> expected = through;
    for (double time : {1.025e-9, 1.035e-9, 1.055e-9})
        expected.push_back(time);

    SECTION("gaps double until the widest")
    {
        near(edge_times({1e-9}, 20e-12, 5e-12, 2, 40e-12, 2e-9), expected);
        expected.push_back(1.095e-9);
        near(edge_times({1e-9}, 20e-12, 5e-12, 2, 40.001e-12, 2e-9), expected);
    }
    SECTION("nothing at zero or from the stop on")
    {
        near(edge_times({1e-9}, 20e-12, 5e-12, 2, 40e-12, 1.0551e-9), expected);
        expected.pop_back();
        near(edge_times({1e-9}, 20e-12, 5e-12, 2, 40e-12, 1.055e-9), expected);
        std::vector<double> from_zero = edge_times({0}, 20e-12, 5e-12, 2, 6e-12, 1e-9);
        near(from_zero, {5e-12, 10e-12, 15e-12, 20e-12, 25e-12});
    }
    SECTION("overlapping edges give each time once, in order")
    {
        near(edge_times({1.01e-9, 1e-9}, 10e-12, 5e-12, 2, 6e-12, 2e-9),
             {1e-9, 1.005e-9, 1.01e-9, 1.015e-9, 1.02e-9, 1.025e-9});
        near(edge_times({1e-9, 1.0024e-9}, 10e-12, 5e-12, 2, 5e-12, 2e-9), {1e-9, 1.005e-9, 1.01e-9});
        near(edge_times({1e-9, 1.0026e-9}, 10e-12, 5e-12, 2, 5e-12, 2e-9),
             {1e-9, 1.0026e-9, 1.0076e-9, 1.0126e-9});
    }
    SECTION("a growth of 1, no spacing or a widest below the spacing fails")
    {
        CHECK_NOTHROW(edge_times({1e-9}, 20e-12, 5e-12, 1.001, 5e-12, 2e-9));
        CHECK_THROWS_AS(edge_times({1e-9}, 20e-12, 5e-12, 1, 40e-12, 2e-9), Error);
        CHECK_THROWS_AS(edge_times({1e-9}, 20e-12, 0, 2, 40e-12, 2e-9), Error);
        CHECK_THROWS_AS(edge_times({1e-9}, 20e-12, 5e-12, 2, 4.9e-12, 2e-9), Error);
    }

    CHECK(corner_pwl({1e-9, 1.5e-9}) == "0 0 1e-09 0 1.5e-09 0");
    Job job = capacitance_job(kit_cells().cell("sg13g2_inv_1"), typical, "A", deck_settings());
    CHECK_THAT(job.deck, ContainsSubstring("\nvedges edges 0 pwl(0 0 5e-10 0 5.05e-10 0 5.1e-10 0 "));
    CHECK_THAT(job.deck, ContainsSubstring("\ntran 1e-11 4.5e-09 0 1e-10\n"));
}

TEST_CASE("driver-off capacitance of ebufn_2 is a few fF in both Z states", "[decks][ngspice]")
{
    Job job = capacitance_job(kit_cells().cell("sg13g2_ebufn_2"), typical, "Z", deck_settings(), {1, 3});
    auto result = run_one(job, "ebufn_off");
    REQUIRE(result.rows.size() == 2);
    for (const auto& row : result.rows) {
        CAPTURE(row.tags.at("side"));
        double rise = -row.values.at("q_rise") / 1.2;
        double fall = row.values.at("q_fall") / 1.2;
        CHECK(rise > 1e-15);
        CHECK(rise < 10e-15);
        CHECK(fall > 1e-15);
        CHECK(fall < 10e-15);
        CHECK(row.values.at("steps") < 1000);
    }
}

namespace {

// the same deck with one 2 ps maximum step over the whole transient
Job fixed_step(Job job)
{
    std::string text = job.deck;
    auto begin = text.find("\nvedges ");
    REQUIRE(begin != std::string::npos);
    text.erase(begin + 1, text.find('\n', begin + 1) - begin);
    job.deck = replaced(text, "\ntran 1e-11 4.5e-09 0 1e-10\n", "\ntran 1e-12 4.5e-09 0 2e-12\n");
    return job;
}

}

TEST_CASE("small steps near the edges keep the charge within 0.5% of a 2 ps step", "[decks][ngspice]")
{
    const std::vector<Job> jobs = {capacitance_job(kit_cells().cell("sg13g2_nand3_1"), typical, "A", deck_settings()),
                                   capacitance_job(kit_cells().cell("sg13g2_ebufn_2"), typical, "Z",
                                                   deck_settings(), {1, 3})};
    std::vector<Job> both = jobs;
    for (const Job& job : jobs)
        both.push_back(fixed_step(job));
    CHECK_THAT(both[2].deck, !ContainsSubstring("\nvedges "));

    auto results = run_jobs_in(both, "test-decks/edge_steps", 2);
    for (const auto& result : results) {
        INFO(result.error);
        REQUIRE(result.ok);
    }
    for (std::size_t job = 0; job < jobs.size(); ++job) {
        const auto& paced = results[job].rows;
        const auto& fixed = results[job + jobs.size()].rows;
        REQUIRE(paced.size() == fixed.size());
        for (std::size_t row = 0; row < paced.size(); ++row) {
            CAPTURE(paced[row].tags.at("pin"), paced[row].tags.at("side"));
            for (const char* charge : {"q_rise", "q_fall"}) {
                double reference = fixed[row].values.at(charge);
                CHECK(std::abs(paced[row].values.at(charge) - reference) < 0.005 * std::abs(reference));
            }
            CHECK(paced[row].values.at("steps") * 4 < fixed[row].values.at("steps"));
        }
    }
}

TEST_CASE("a capacitance job just over its step limit fails", "[decks][ngspice]")
{
    const Subckt& inv = kit_cells().cell("sg13g2_inv_1");
    auto result = run_one(capacitance_job(inv, typical, "A", deck_settings()), "inv_steps");
    const int steps = static_cast<int>(result.rows.at(0).values.at("steps"));
    CHECK(steps > 100);

    DeckSettings settings = deck_settings();
    settings.limits.max_steps = steps;
    Job at_limit = capacitance_job(inv, typical, "A", settings);
    settings.limits.max_steps = steps - 1;
    Job over = capacitance_job(inv, typical, "A", settings);
    auto results = run_jobs_in({at_limit, over}, "test-decks/inv_step_limit", 2);
    CHECK(results[0].ok);
    CHECK_FALSE(results[1].ok);
    CHECK_THAT(results[1].error, ContainsSubstring("pin A") && ContainsSubstring("over the limit"));
}
