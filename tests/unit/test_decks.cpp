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
    CHECK(job.expected[0].values == std::vector<std::string>{"i_VDD", "i_VSS", "i_A", "i_B", "v_Y", "v_net1"});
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

TEST_CASE("capacitance deck has one copy per pin and side state", "[decks]")
{
    Job job = capacitance_job(kit_cells().cell("sg13g2_nor2_1"), typical, deck_settings());
    REQUIRE(job.expected.size() == 4);
    CHECK(job.expected[0].label == "pin A side !B");
    CHECK(job.expected[1].label == "pin A side B");
    CHECK(job.expected[1].tags.at("side") == "1");
    CHECK(job.expected[2].label == "pin B side !A");
    CHECK(job.expected[3].label == "pin B side A");
    CHECK(job.expected[3].tags.at("side") == "2");
    CHECK(job.max_steps == 200000);
    CHECK(count(job.deck, "\ntran ") == 1);
    CHECK(count(job.deck, " sg13g2_nor2_1\n") == 4);
    CHECK_THAT(job.deck, ContainsSubstring("pwl(0 0 5e-10 0 6e-10 1.2 2.5e-09 1.2 2.6e-09 0)"));

    auto result = run_one(capacitance_job(kit_cells().cell("sg13g2_inv_1"), typical, deck_settings()), "inv_cap");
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
                                   capacitance_job(nor2, typical, deck_settings())};
    for (const Job& job : jobs) {
        CAPTURE(job.kind);
        CHECK(count(job.deck, "\n.control\n") == 1);
        CHECK(control_opening(job.deck) == "set num_threads=1");
    }

    CHECK(control_opening("* no control block\nr1 a 0 1k\n.end\n").empty());
    CHECK(control_opening(source_job("sg13g2_inv_1", "1").deck) == "destroy all");
}
