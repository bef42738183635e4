#include <cstdlib>
#include <filesystem>
#include <regex>
#include <sstream>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/wait.h>

#include "app/flow.hpp"

#include "support.hpp"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using namespace udl::test;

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

// bench/run on the stand-in tool, with FAKE_ settings in the environment
struct Bench {
    int status = -1;
    std::string log, report;
    bool reported = false;
};

Bench bench(const std::string& name, const std::string& settings, const std::string& tool = "fake_udleaksheet")
{
    fs::path folder = scratch_folder("test-bench/" + name);
    fs::path report = folder / "benchmark.rst";
    std::string command = "BENCH_FOLDER=" + (folder / "logs").string() + " BENCH_REPORT=" + report.string() + " " +
                          settings + " bench/run tests/cases/bench/" + tool +
                          " tests/cases/bench/leakage.toml > " + (folder / "out.txt").string() + " 2>&1";
    Bench result;
    int raw = std::system(command.c_str());
    result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    result.log = read_text(folder / "out.txt");
    result.reported = fs::exists(report);
    if (result.reported)
        result.report = read_text(report);
    return result;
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

TEST_CASE("bench/run meets the leakage target at a ratio of exactly 3 and misses it just under", "[bench]")
{
    Bench at = bench("ratio-at", "FAKE_WALL=1.000 FAKE_SPLIT_WALL=3.000");
    INFO(at.log);
    REQUIRE(at.reported);
    CHECK_THAT(at.report, ContainsSubstring("Per state over per cell and corner: 3.00 (target at least 3, met)."));
    CHECK_THAT(at.report, ContainsSubstring("per state                      3.00            1"));

    // cut, not rounded, so 2.999 does not show as 3.00
    Bench under = bench("ratio-under", "FAKE_WALL=1.000 FAKE_SPLIT_WALL=2.999");
    INFO(under.log);
    REQUIRE(under.reported);
    CHECK_THAT(under.report, ContainsSubstring("Per state over per cell and corner: 2.99 (target at least 3, missed)."));

    // the stand-in's cold and warm runs take equal time, so the warm target is missed on both
    CHECK(at.status == 1);
    CHECK_THAT(at.log, ContainsSubstring("bench/run: 1 of 4 targets missed"));
    CHECK(under.status == 1);
    CHECK_THAT(under.log, ContainsSubstring("bench/run: 2 of 4 targets missed"));
}

TEST_CASE("bench/run divides the per-state wall by the per-cell wall, not the other way", "[bench]")
{
    Bench faster = bench("ratio-order", "FAKE_WALL=8.000 FAKE_SPLIT_WALL=1.000");
    INFO(faster.log);
    REQUIRE(faster.reported);
    CHECK_THAT(faster.report, ContainsSubstring("Per state over per cell and corner: 0.12 (target at least 3, missed)."));
    Bench slower = bench("ratio-order-2", "FAKE_WALL=1.000 FAKE_SPLIT_WALL=8.000");
    REQUIRE(slower.reported);
    CHECK_THAT(slower.report, ContainsSubstring("Per state over per cell and corner: 8.00 (target at least 3, met)."));
    CHECK_THAT(slower.report, ContainsSubstring("(target under 1 GB for the\ntool, met)."));
    CHECK_THAT(slower.report, ContainsSubstring("Cold over warm: "));
}

TEST_CASE("bench/run writes no report when a run fails or a figure is missing or garbled", "[bench]")
{
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"FAKE_FAIL=leakage", "failed, see"},
        {"FAKE_FAIL=split", "--split-states leakage' failed, see"},
        {"FAKE_FAIL=run", "run' failed, see"},
        {"FAKE_DROP=stage", "has no leakage stage line"},
        {"FAKE_GARBLE=stage", "has no leakage stage line"},
        {"FAKE_WALL=0.000", "a leakage stage wall time is zero"},
        {"FAKE_DROP=published", "cold.log has no published line"},
        {"FAKE_DROP=memory", "cold.log has no memory line"},
        {"FAKE_GARBLE=memory", "cannot read the tool's memory"},
    };
    int index = 0;
    for (const auto& [settings, message] : cases) {
        CAPTURE(settings);
        Bench failed = bench("failed-" + std::to_string(index++), settings);
        INFO(failed.log);
        CHECK(failed.status == 1);
        CHECK_THAT(failed.log, ContainsSubstring("bench/run: ") && ContainsSubstring(message));
        CHECK_FALSE(failed.reported);
    }

    Bench missing = bench("no-tool", "", "absent_tool");
    CHECK(missing.status == 1);
    CHECK_THAT(missing.log, ContainsSubstring("tests/cases/bench/absent_tool is not an executable tool"));
    CHECK_FALSE(missing.reported);
}
