#include <filesystem>
#include <regex>
#include <sstream>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "app/flow.hpp"

#include "support.hpp"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

struct Outcome {
    int status = 0;
    std::string out, err;
};

Outcome leakage(udl::Options options)
{
    std::ostringstream out, err;
    Outcome outcome;
    outcome.status = udl::leakage_command(options, out, err);
    outcome.out = out.str();
    outcome.err = err.str();
    return outcome;
}

udl::Options stage_options(const std::string& config = "leakage")
{
    udl::Options options;
    options.config = "tests/cases/bench/" + config + ".toml";
    return options;
}

// seconds of the stage line, or -1
double wall(const std::string& out)
{
    std::smatch match;
    static const std::regex line("\nleakage stage: .* wall ([0-9.]+) s\n");
    return std::regex_search(out, match, line) ? std::stod(match[1]) : -1;
}

}

TEST_CASE("the leakage command times the leakage decks alone and writes no result", "[bench][ngspice]")
{
    fs::remove_all("build/test-leakage-stage");
    udl::Options options = stage_options();
    options.no_cache = true;
    Outcome whole = leakage(options);
    INFO(whole.out << whole.err);
    REQUIRE(whole.status == 0);
    CHECK_THAT(whole.out, ContainsSubstring("leakage sg13g2_nor2_1 typ_1p20V_25C run "));
    CHECK_THAT(whole.out, ContainsSubstring("leakage stage: 2 cells and corners, 2 jobs, 2 ngspice processes, "
                                            "2 workers, wall "));
    CHECK(wall(whole.out) > 0);

    options.split_states = true;
    Outcome split = leakage(options);
    INFO(split.out << split.err);
    REQUIRE(split.status == 0);
    CHECK_THAT(split.out, ContainsSubstring("leakage stage: 2 cells and corners, 6 jobs, 6 ngspice processes, "));
    CHECK(wall(split.out) > 0);

    for (const char* folder : {"stage", "lib", "datasheet", "reports", "cache"})
        CHECK_FALSE(fs::exists(fs::path("build/test-leakage-stage") / folder));
    fs::remove_all("build/test-leakage-stage");
}

TEST_CASE("the leakage command counts only the processes that ran", "[bench][ngspice]")
{
    fs::remove_all("build/test-leakage-cached");
    Outcome cold = leakage(stage_options("leakage_cached"));
    REQUIRE(cold.status == 0);
    CHECK_THAT(cold.out, ContainsSubstring("cache: 0 read, 2 run"));
    Outcome warm = leakage(stage_options("leakage_cached"));
    REQUIRE(warm.status == 0);
    CHECK_THAT(warm.out, ContainsSubstring("cache: 2 read, 0 run"));
    CHECK_THAT(warm.out, ContainsSubstring("2 jobs, 0 ngspice processes"));
    fs::remove_all("build/test-leakage-cached");
}

TEST_CASE("a failed leakage job leaves the stage without a wall time", "[bench][ngspice]")
{
    fs::remove_all("build/test-leakage-failed");
    udl::Options options = stage_options("leakage_failed");
    options.no_cache = true;
    // ngspice answers its version, then every deck exits with 3
    options.launcher = "sh -c 'if [ \"$1\" = --version ]; then exec \"$0\" \"$@\"; fi; exit 3'";
    Outcome failed = leakage(options);
    INFO(failed.out << failed.err);
    CHECK(failed.status == 1);
    CHECK_THAT(failed.err, ContainsSubstring("FAIL leakage sg13g2_inv_1 typ_1p20V_25C"));
    CHECK_THAT(failed.err, ContainsSubstring("a leakage job failed, so the stage has no wall time"));
    CHECK_THAT(failed.out, !ContainsSubstring("leakage stage:"));
    CHECK(wall(failed.out) < 0);
    fs::remove_all("build/test-leakage-failed");
}

TEST_CASE("the leakage command stops on a bad configuration before it runs", "[bench]")
{
    fs::remove_all("build/test-unknown-cell");
    udl::Options options;
    options.config = "tests/cases/config/unknown_cell.toml";
    Outcome outcome = leakage(options);
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("unknown_cell.toml:2"));
    CHECK_THAT(outcome.out, !ContainsSubstring("leakage stage:"));
    CHECK_FALSE(fs::exists("build/test-unknown-cell"));

    options.config = "tests/cases/bench/absent.toml";
    outcome = leakage(options);
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("absent.toml"));
}
