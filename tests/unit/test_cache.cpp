#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>

#include "common/error.hpp"
#include "spice/cache.hpp"
#include "spice/pool.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Matchers::ContainsSubstring;

namespace {

std::vector<std::filesystem::path> files_below(const std::filesystem::path& folder)
{
    std::vector<std::filesystem::path> files;
    for (const auto& entry : std::filesystem::recursive_directory_iterator(folder))
        if (entry.is_regular_file())
            files.push_back(entry.path());
    return files;
}

}

TEST_CASE("cache stores and loads an entry under a two-character folder", "[cache]")
{
    auto folder = scratch_folder("test-cache/store");
    Cache cache(folder, "digest", true);
    auto key = cache.key("* deck\n.end\n");
    REQUIRE(key.size() == 64);

    CHECK_FALSE(cache.load(key).has_value());
    cache.store(key, "out\n@@stderr\nerr");
    auto files = files_below(folder);
    REQUIRE(files.size() == 1);
    CHECK(files[0] == folder / key.substr(0, 2) / key);
    CHECK(cache.load(key).value() == "out\n@@stderr\nerr");

    cache.erase(key);
    CHECK_FALSE(cache.load(key).has_value());
    CHECK_THROWS_AS(cache.load("../x"), Error);
}

TEST_CASE("cache key follows the deck text and the kit digest", "[cache]")
{
    auto folder = scratch_folder("test-cache/key");
    Cache first(folder, "kit-a", true);
    Cache second(folder, "kit-b", true);
    CHECK(first.key("deck") == first.key("deck"));
    CHECK(first.key("deck") != second.key("deck"));
    CHECK(first.key("deck") != first.key("deck "));
    CHECK(first.key("deck").find_first_not_of("0123456789abcdef") == std::string::npos);
}

TEST_CASE("a disabled cache neither loads nor stores", "[cache]")
{
    auto folder = scratch_folder("test-cache/disabled");
    Cache cache(folder, "digest", false);
    auto key = cache.key("deck");
    cache.store(key, "content");
    CHECK(files_below(folder).empty());
    CHECK_FALSE(cache.load(key).has_value());
}

TEST_CASE("concurrent stores leave one whole entry and no temporary file", "[cache]")
{
    auto folder = scratch_folder("test-cache/atomic");
    Cache cache(folder, "digest", true);
    auto key = cache.key("deck");
    const std::string a(200000, 'a');
    const std::string b(300000, 'b');

    std::vector<std::thread> writers;
    for (int i = 0; i < 8; ++i)
        writers.emplace_back([&, i] {
            for (int round = 0; round < 20; ++round)
                cache.store(key, i % 2 ? a : b);
        });
    for (auto& writer : writers)
        writer.join();

    auto files = files_below(folder);
    REQUIRE(files.size() == 1);
    CHECK(files[0].filename() == key);
    auto content = cache.load(key).value();
    CHECK((content == a || content == b));
}

TEST_CASE("entry packing splits at the separator", "[cache]")
{
    std::string out, err;
    REQUIRE(unpack_output(pack_output("line 1\nline 2", "Note: x\n"), out, err));
    CHECK(out == "line 1\nline 2");
    CHECK(err == "Note: x\n");
    REQUIRE(unpack_output(pack_output("", ""), out, err));
    CHECK(out.empty());
    CHECK(err.empty());
    CHECK_FALSE(unpack_output("no separator here", out, err));
}

TEST_CASE("a garbled cache entry is run again and replaced", "[cache]")
{
    auto folder = scratch_folder("test-cache/garbled");
    auto settings = pool_settings(folder);
    Cache cache(folder / "cache", "digest", true);
    Job job = source_job("divider", "1");
    std::ostringstream progress;

    auto first = run_jobs({job}, settings, cache, progress);
    REQUIRE(first[0].ok);
    CHECK_FALSE(first[0].cached);
    auto entry = folder / "cache" / cache.key(job.deck).substr(0, 2) / cache.key(job.deck);
    REQUIRE(std::filesystem::exists(entry));
    const std::string good = read_text(entry);

    auto second = run_jobs({job}, settings, cache, progress);
    REQUIRE(second[0].ok);
    CHECK(second[0].cached);
    CHECK(second[0].rows.at(0).values.at("i_V1") == first[0].rows.at(0).values.at("i_V1"));

    // a truncated entry, and one without the separator
    for (const std::string& garbage : {good.substr(0, good.find("@row") + 10), std::string("garbage")}) {
        std::ofstream(entry, std::ios::binary | std::ios::trunc) << garbage;
        auto again = run_jobs({job}, settings, cache, progress);
        REQUIRE(again[0].ok);
        CHECK_FALSE(again[0].cached);
        CHECK(read_text(entry) == good);
    }
    CHECK_THAT(progress.str(), ContainsSubstring("[1/1] leakage divider typ_1p20V_25C cached"));
}

TEST_CASE("a failed job is not stored", "[cache]")
{
    auto folder = scratch_folder("test-cache/failed");
    auto settings = pool_settings(folder);
    Cache cache(folder / "cache", "digest", true);
    Job job = source_job("divider", "1");
    job.deck = replaced(job.deck, "v1#branch", "v9#branch");
    std::ostringstream progress;

    auto result = run_jobs({job}, settings, cache, progress);
    CHECK_FALSE(result[0].ok);
    CHECK(result[0].rows.empty());
    CHECK_THAT(result[0].error, ContainsSubstring("leakage divider typ_1p20V_25C state 0: Error"));
    CHECK_FALSE(std::filesystem::exists(folder / "cache"));
    CHECK_THAT(progress.str(), ContainsSubstring("failed"));
}
