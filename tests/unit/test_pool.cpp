#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <functional>
#include <csignal>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>

#include <pthread.h>

#include "common/command.hpp"
#include "common/error.hpp"
#include "spice/pool.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("split_command keeps quoted words together", "[pool]")
{
    using words = std::vector<std::string>;
    CHECK(split_command("") == words{});
    CHECK(split_command("  srun  --ntasks=1\t--cpus-per-task=1 ") == words{"srun", "--ntasks=1", "--cpus-per-task=1"});
    CHECK(split_command("env 'A=x y' \"B=p \\\"q\\\"\" C=a\\ b") == words{"env", "A=x y", "B=p \"q\"", "C=a b"});
    CHECK(split_command("run '' x") == words{"run", "", "x"});
    CHECK(split_command("pre'fix'\"ed\"") == words{"prefixed"});
    CHECK_THROWS_AS(split_command("sh -c 'open"), Error);
    CHECK_THROWS_AS(split_command("sh -c \"open"), Error);
    CHECK_THROWS_AS(split_command("trailing\\"), Error);
}

TEST_CASE("run_jobs returns results in job order", "[pool]")
{
    auto folder = scratch_folder("test-pool/order");
    Cache cache(folder / "cache", "digest", false);
    std::ostringstream progress;
    auto results = run_jobs({source_job("source_1", "1"), source_job("source_2", "2"), source_job("source_3", "3")},
                            pool_settings(folder, 2), cache, progress);

    REQUIRE(results.size() == 3);
    for (int i = 0; i < 3; ++i) {
        REQUIRE(results[i].ok);
        CHECK(results[i].rows.at(0).values.at("i_V1") == -(i + 1) * 1e-3);
        CHECK_FALSE(results[i].cached);
    }
    CHECK_THAT(progress.str(), ContainsSubstring("[3/3] leakage source_"));
    CHECK_THAT(progress.str(), ContainsSubstring(" typ_1p20V_25C run "));
    CHECK(std::filesystem::exists(folder / "runs/worker-1/deck.sp"));
    CHECK(std::filesystem::exists(folder / "runs/worker-2/deck.sp"));
}

TEST_CASE("a worker folder holds only the last deck", "[pool]")
{
    auto folder = scratch_folder("test-pool/folder");
    auto settings = pool_settings(folder);
    std::filesystem::create_directories(folder / "runs/worker-1");
    std::ofstream(folder / "runs/worker-1/stale.raw") << "old";

    std::string out, err;
    CHECK(run_ngspice(folder / "runs/worker-1", source_job("source_1", "1").deck, settings, out, err) == 0);
    CHECK_FALSE(std::filesystem::exists(folder / "runs/worker-1/stale.raw"));
    CHECK(std::filesystem::exists(folder / "runs/worker-1/.spiceinit"));
    CHECK_THAT(out, ContainsSubstring("@row state=0 i_V1=-0.001"));
}

TEST_CASE("a plain wrapper launcher still runs ngspice", "[pool]")
{
    auto folder = scratch_folder("test-pool/launcher");
    Cache cache(folder / "cache", "digest", false);
    for (const char* launcher : {"env", "nice -n 0", "env 'UDL_LAUNCHER_WORD=a b'"}) {
        CAPTURE(launcher);
        auto settings = pool_settings(folder);
        settings.launcher = launcher;
        std::ostringstream progress;
        auto results = run_jobs({source_job("source_1", "1")}, settings, cache, progress);
        CHECK(results[0].ok);
    }
}

TEST_CASE("ngspice gets PDK and one thread in its environment", "[pool]")
{
    auto folder = scratch_folder("test-pool/environment");
    auto settings = pool_settings(folder);
    settings.launcher = "sh -c 'echo \"PDK=$PDK OMP_NUM_THREADS=$OMP_NUM_THREADS\" >&2; exec \"$0\" \"$@\"'";
    std::string out, err;
    CHECK(run_ngspice(folder / "runs/worker-1", source_job("source_1", "1").deck, settings, out, err) == 0);
    CHECK_THAT(err, ContainsSubstring("PDK=ihp-sg13g2 OMP_NUM_THREADS=1"));
}

TEST_CASE("a launcher that cannot start fails the job", "[pool]")
{
    auto folder = scratch_folder("test-pool/missing");
    Cache cache(folder / "cache", "digest", true);
    auto settings = pool_settings(folder);
    settings.launcher = "nolauncher";
    std::ostringstream progress;
    auto results = run_jobs({source_job("source_1", "1")}, settings, cache, progress);
    CHECK_FALSE(results[0].ok);
    CHECK(results[0].rows.empty());
    CHECK_THAT(results[0].error, ContainsSubstring("exit status 127"));
}

TEST_CASE("run_jobs refuses a bad pool setting", "[pool]")
{
    auto folder = scratch_folder("test-pool/settings");
    Cache cache(folder / "cache", "digest", false);
    std::ostringstream progress;

    auto settings = pool_settings(folder);
    settings.workers = 0;
    CHECK_THROWS_AS(run_jobs({source_job("source_1", "1")}, settings, cache, progress), Error);

    settings = pool_settings(folder);
    settings.spiceinit = folder / "missing/.spiceinit";
    CHECK_THROWS_AS(run_jobs({source_job("source_1", "1")}, settings, cache, progress), Error);

    settings = pool_settings(folder);
    settings.launcher = "srun 'open";
    CHECK_THROWS_AS(run_jobs({source_job("source_1", "1")}, settings, cache, progress), Error);
}

namespace {

// call on a thread that SIGUSR1 interrupts every period until it returns; without SA_RESTART each signal ends a
// blocked read or waitpid with EINTR. Gives the number of signals sent.
int interrupted(const std::function<void()>& call, int rounds, std::chrono::milliseconds period)
{
    struct sigaction action {};
    struct sigaction previous {};
    action.sa_handler = [](int) {};
    sigemptyset(&action.sa_mask);
    action.sa_flags = 0;
    REQUIRE(::sigaction(SIGUSR1, &action, &previous) == 0);

    std::atomic<bool> finished{false};
    std::thread runner([&] {
        call();
        finished = true;
    });
    int sent = 0;
    for (int round = 0; round < rounds && !finished; ++round) {
        std::this_thread::sleep_for(period);
        if (!finished && ::pthread_kill(runner.native_handle(), SIGUSR1) == 0)
            ++sent;
    }
    runner.join();
    ::sigaction(SIGUSR1, &previous, nullptr);
    return sent;
}

}

TEST_CASE("a wait for ngspice that a signal interrupts goes on", "[pool]")
{
    auto folder = scratch_folder("test-pool/interrupted");
    auto settings = pool_settings(folder);
    settings.launcher = "sh -c 'sleep 1; exec \"$0\" \"$@\"'";
    std::string deck = source_job("source_1", "1").deck;

    int status = -1;
    std::string out, err, failure;
    int sent = interrupted(
        [&] {
            try {
                status = run_ngspice(folder / "runs/worker-1", deck, settings, out, err);
            } catch (const Error& error) {
                failure = error.what();
            }
        },
        5, std::chrono::milliseconds(150));

    CHECK(sent >= 3);
    CHECK(failure.empty());
    CHECK(status == 0);
    CHECK_THAT(out, ContainsSubstring("@row state=0 i_V1=-0.001"));
}

TEST_CASE("a capture that a signal interrupts reads to the end of the output", "[pool]")
{
    Captured captured;
    std::string failure;
    int sent = interrupted(
        [&] {
            try {
                captured = run_captured({"sh", "-c", "echo early; sleep 0.6; echo late"});
            } catch (const Error& error) {
                failure = error.what();
            }
        },
        8, std::chrono::milliseconds(100));

    CHECK(sent >= 3);
    CHECK(failure.empty());
    CHECK(captured.output == "early\nlate\n");
    CHECK_FALSE(captured.signalled);
    CHECK(captured.status == 0);
}

TEST_CASE("ngspice is given PDK_ROOT as an absolute path, because it runs in a worker folder", "[pool]")
{
    udl::PoolSettings settings;
    settings.pdk = "ihp-sg13g2";
    settings.pdk_root = "kits/../pdk";
    std::vector<std::string> environment = udl::child_environment(settings);
    std::string expected = "PDK_ROOT=" + (std::filesystem::current_path() / "pdk").string();
    CHECK(std::count(environment.begin(), environment.end(), expected) == 1);
    CHECK(std::count_if(environment.begin(), environment.end(),
                        [](const std::string& entry) { return entry.rfind("PDK_ROOT=", 0) == 0; }) == 1);
    CHECK(std::count(environment.begin(), environment.end(), "PDK=ihp-sg13g2") == 1);
    CHECK(std::count(environment.begin(), environment.end(), "OMP_NUM_THREADS=1") == 1);

    // without a root the caller's stays as it is
    settings.pdk_root.clear();
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root);
    environment = udl::child_environment(settings);
    CHECK(std::count(environment.begin(), environment.end(), std::string("PDK_ROOT=") + root) == 1);
}
