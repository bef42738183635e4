#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <string>
#include <vector>

#include "kit/netlist.hpp"
#include "spice/decks.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

namespace {

const Subckt& ebufn2()
{
    static const Netlist netlist = read_netlist(kit_netlist());
    return netlist.cell("sg13g2_ebufn_2");
}

// ngspice raises itl1 and itl2 below 100 to 100, so the failure is forced with tolerances no newton step can meet
const std::string unreachable = "option reltol=1e-20 vntol=1e-20 abstol=1e-25\n";
const std::string reachable = "option reltol=1e-3 vntol=1e-6 abstol=1e-12\n";

// text placed before the first mark that follows the anchor
std::string insert_after(std::string deck, const std::string& anchor, const std::string& mark, const std::string& text)
{
    std::size_t start = deck.find(anchor);
    REQUIRE(start != std::string::npos);
    std::size_t at = deck.find(mark, start);
    REQUIRE(at != std::string::npos);
    return deck.insert(at, text);
}

std::string leakage_begin(unsigned state)
{
    return "echo @begin cell=sg13g2_ebufn_2 corner=typ_1p20V_25C temp=25 state=" + std::to_string(state) + "\n";
}

std::string logic_begin(unsigned state)
{
    return "echo @begin cell=sg13g2_ebufn_2 corner=typ_1p20V_25C state=" + std::to_string(state) + "\n";
}

JobResult run_one(const Job& job, const std::string& name)
{
    auto results = run_jobs_in({job}, "test-convergence/" + name);
    REQUIRE(results.size() == 1);
    return results[0];
}

}

TEST_CASE("leakage and logic decks switch off only the transient op", "[convergence]")
{
    DeckSettings settings = deck_settings();
    for (const Job& job : {leakage_job(ebufn2(), typical, settings), logic_job(ebufn2(), typical, settings),
                           leakage_sweep_job(ebufn2(), typical, {-40, 125}, settings)}) {
        CAPTURE(job.kind);
        CHECK_THAT(job.deck, ContainsSubstring("\nset num_threads=1\n*"));
        CHECK_THAT(job.deck, ContainsSubstring("\noptran 1 1 1 0 1u 0\n"));
        CHECK_THAT(job.deck, !ContainsSubstring("noopiter") && !ContainsSubstring("gminsteps")
                                 && !ContainsSubstring("srcsteps"));
    }
}

TEST_CASE("iteration limits under 100 leave the op unchanged", "[convergence][ngspice]")
{
    DeckSettings tight = deck_settings();
    tight.limits.itl1 = 1;
    tight.limits.itl2 = 1;
    Job job = leakage_job(ebufn2(), typical, tight);
    CHECK_THAT(job.deck, ContainsSubstring("itl1=1 itl2=1 "));

    JobResult limited = run_one(job, "itl_1");
    JobResult usual = run_one(leakage_job(ebufn2(), typical, deck_settings()), "itl_default");
    INFO(limited.error << usual.error);
    REQUIRE(limited.ok);
    REQUIRE(usual.ok);
    REQUIRE(limited.rows.size() == usual.rows.size());
    for (std::size_t i = 0; i < usual.rows.size(); ++i)
        CHECK(limited.rows[i].values == usual.rows[i].values);
    CHECK_THAT(limited.output, !ContainsSubstring("stepping"));
}

TEST_CASE("a leakage op that does not converge fails the job and names its state", "[convergence][ngspice]")
{
    Job job = leakage_job(ebufn2(), typical, deck_settings());
    job.deck = replaced(job.deck, leakage_begin(2), unreachable + leakage_begin(2));
    job.deck = replaced(job.deck, leakage_begin(3), reachable + leakage_begin(3));

    JobResult result = run_one(job, "leakage");
    CHECK_FALSE(result.ok);
    CHECK(result.rows.empty());
    CHECK_THAT(result.error, StartsWith("leakage sg13g2_ebufn_2 typ_1p20V_25C state A&!TE_B: "));
    CHECK_THAT(result.error, ContainsSubstring("operating point could not be simulated"));

    // gmin and source stepping were tried, the transient op was not, and nothing stale was printed
    CHECK_THAT(result.output, ContainsSubstring("Warning: source stepping failed"));
    CHECK_THAT(result.output, ContainsSubstring("Too many iterations without convergence"));
    CHECK_THAT(result.output, !ContainsSubstring("Transient op"));
    CHECK_THAT(result.output, ContainsSubstring("state=2 i_VDD= i_VSS= i_A= i_TE_B= v_Z= "));
    CHECK_THAT(result.output, ContainsSubstring("state=3 i_VDD=-1."));
}

TEST_CASE("a logic op that does not converge fails the job and names its state", "[convergence][ngspice]")
{
    SECTION("every op of the state")
    {
        Job job = logic_job(ebufn2(), typical, deck_settings());
        job.deck = replaced(job.deck, logic_begin(2), unreachable + logic_begin(2));
        job.deck = replaced(job.deck, logic_begin(3), reachable + logic_begin(3));

        JobResult result = run_one(job, "logic");
        CHECK_FALSE(result.ok);
        CHECK(result.rows.empty());
        CHECK_THAT(result.error, StartsWith("logic sg13g2_ebufn_2 typ_1p20V_25C state A&!TE_B: "));
        CHECK_THAT(result.output, ContainsSubstring("state=2 v_Z= v_Z_up= v_Z_down=\n"));
    }
    SECTION("only the op pulled to VDD, after an unloaded op that converged")
    {
        Job job = logic_job(ebufn2(), typical, deck_settings());
        job.deck = insert_after(job.deck, logic_begin(2), "* pulled to VDD\n", unreachable);
        job.deck = insert_after(job.deck, logic_begin(2), "* pulled to VSS\n", reachable);

        JobResult result = run_one(job, "logic_pulled");
        CHECK_FALSE(result.ok);
        CHECK_THAT(result.error, StartsWith("logic sg13g2_ebufn_2 typ_1p20V_25C state A&!TE_B: "));
        CHECK_THAT(result.output, ContainsSubstring("state=2 v_Z=1.2 v_Z_up= v_Z_down=1.19"));
    }
}

TEST_CASE("a floating state that only the transient op could solve fails", "[convergence][ngspice]")
{
    // newton, gmin and source stepping skipped for the last state, A&TE_B, where Z floats
    const std::string skip = "option noopiter gminsteps=0 srcsteps=0\n";
    Job job = leakage_job(ebufn2(), typical, deck_settings());
    job.deck = replaced(job.deck, leakage_begin(3), skip + leakage_begin(3));

    JobResult result = run_one(job, "optran_off");
    CHECK_FALSE(result.ok);
    CHECK_THAT(result.error, StartsWith("leakage sg13g2_ebufn_2 typ_1p20V_25C state A&TE_B: "));
    CHECK_THAT(result.output, ContainsSubstring("state=3 i_VDD= "));
    CHECK_THAT(result.output, !ContainsSubstring("Transient op"));

    // with ngspice's default transient op the state prints numbers, and the parser still fails the job
    Job fallback = job;
    fallback.deck = replaced(fallback.deck, "optran 1 1 1 0 1u 0\n", "");
    JobResult rescued = run_one(fallback, "optran_on");
    CHECK_FALSE(rescued.ok);
    CHECK(rescued.rows.empty());
    CHECK_THAT(rescued.error, ContainsSubstring("transient op"));
    CHECK_THAT(rescued.output, ContainsSubstring("Note: Transient op finished successfully"));
    CHECK_THAT(rescued.output, ContainsSubstring("state=3 i_VDD=") && !ContainsSubstring("state=3 i_VDD= "));
}
