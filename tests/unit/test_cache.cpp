#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>
#include <tuple>

#include "check/check.hpp"
#include "common/error.hpp"
#include "common/hash.hpp"
#include "config/config.hpp"
#include "kit/kit.hpp"
#include "kit/netlist.hpp"
#include "liberty/tree.hpp"
#include "spice/cache.hpp"
#include "spice/pool.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::EndsWith;
using Catch::Matchers::StartsWith;

namespace {

std::vector<std::filesystem::path> files_below(const std::filesystem::path& folder)
{
    std::vector<std::filesystem::path> files;
    for (const auto& entry : std::filesystem::recursive_directory_iterator(folder))
        if (entry.is_regular_file())
            files.push_back(entry.path());
    return files;
}

// a divider deck with its pool and an enabled cache in a fresh folder
struct CachedRun {
    explicit CachedRun(const std::string& name)
        : folder(scratch_folder(name)), settings(pool_settings(folder)), cache(folder / "cache", "digest", true),
          job(source_job("divider", "1"))
    {
    }
    std::tuple<PoolSettings&, Cache&, Job&, std::ostringstream&> parts()
    {
        return {settings, cache, job, progress};
    }

    std::filesystem::path folder;
    PoolSettings settings;
    Cache cache;
    Job job;
    std::ostringstream progress;
};

void write_entry(const std::filesystem::path& file, const std::string& text)
{
    std::filesystem::create_directories(file.parent_path());
    std::ofstream out(file, std::ios::binary | std::ios::trunc);
    out << text;
    out.close();
    REQUIRE(out);
}

// edited entry, fresh cache
template <typename Edit>
CacheEntry::State state_of_edited_entry(const std::string& name, Edit edit)
{
    auto folder = scratch_folder("test-cache/" + name);
    Cache cache(folder, "digest", true);
    auto key = cache.key("deck");
    write_entry(cache.path(key), edit(case_text("cache/divider_entry")));
    return cache.load(key).state;
}

// PDK_ROOT for one scope
class PdkRoot {
public:
    explicit PdkRoot(const std::filesystem::path& root) : saved_(pdk_root().string())
    {
        ::setenv("PDK_ROOT", root.c_str(), 1);
    }
    ~PdkRoot() { ::setenv("PDK_ROOT", saved_.c_str(), 1); }
    PdkRoot(const PdkRoot&) = delete;
    PdkRoot& operator=(const PdkRoot&) = delete;

private:
    std::string saved_;
};

// the real kit reached through a symlink in a fresh folder
std::filesystem::path moved_root(const std::string& name)
{
    auto root = std::filesystem::temp_directory_path() / name;
    std::filesystem::remove_all(root);
    std::filesystem::create_directories(root);
    std::filesystem::create_directory_symlink(kit_root(), root / "ihp-sg13g2");
    return root;
}

Kit kit_under(const std::filesystem::path& root)
{
    Config config;
    config.file = "inline.toml";
    config.pdk_root = root;
    return find_kit(config);
}

const std::string version = "** ngspice-45 : Circuit level simulation program";

Group library_case(const std::string& name)
{
    return parse_liberty(case_text(name), case_file(name).string());
}

std::vector<Corner> typical_only()
{
    return {typical};
}

}

TEST_CASE("cache stores and loads an entry under a two-character folder", "[cache]")
{
    auto folder = scratch_folder("test-cache/store");
    Cache cache(folder, "digest", true);
    auto key = cache.key("* deck\n.end\n");
    REQUIRE(key.size() == 64);

    CHECK(cache.load(key).state == CacheEntry::State::missing);
    cache.store(key, "out\n@@stderr\nerr");
    auto files = files_below(folder);
    REQUIRE(files.size() == 1);
    CHECK(files[0] == folder / key.substr(0, 2) / key);
    CHECK(cache.path(key) == files[0]);
    auto entry = cache.load(key);
    REQUIRE(entry);
    CHECK(entry.content == "out\n@@stderr\nerr");

    cache.erase(key);
    CHECK(cache.load(key).state == CacheEntry::State::missing);
    CHECK_THROWS_AS(cache.load("../x"), Error);
    CHECK_THROWS_AS(cache.path("../x"), Error);
}

TEST_CASE("a cache key needs a hex digit past its two-character folder", "[cache]")
{
    auto folder = scratch_folder("test-cache/short");
    Cache cache(folder, "digest", true);
    CHECK(cache.path("abc") == folder / "ab" / "abc");
    CHECK(cache.path("0123") == folder / "01" / "0123");
    for (const char* key : {"ab", "a", "", "abg", "ABC"}) {
        CAPTURE(key);
        CHECK_THAT(error_message([&] { cache.path(key); }), ContainsSubstring("is not a hex digest"));
    }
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
    CHECK(cache.load(key).state == CacheEntry::State::missing);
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
    auto entry = cache.load(key);
    REQUIRE(entry);
    CHECK((entry.content == a || entry.content == b));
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
    CachedRun run("test-cache/garbled");
    auto [settings, cache, job, progress] = run.parts();

    auto first = run_jobs({job}, settings, cache, progress);
    REQUIRE(first[0].ok);
    CHECK_FALSE(first[0].cached);
    auto entry = run.folder / "cache" / cache.key(job.deck).substr(0, 2) / cache.key(job.deck);
    REQUIRE(std::filesystem::exists(entry));
    const std::string good = read_text(entry);

    auto second = run_jobs({job}, settings, cache, progress);
    REQUIRE(second[0].ok);
    CHECK(second[0].cached);
    CHECK(second[0].rows.at(0).values.at("i_V1") == first[0].rows.at(0).values.at("i_V1"));

    // truncated and unseparated entries
    for (const std::string& garbage : {good.substr(0, good.find("@row") + 10), std::string("garbage")}) {
        std::ofstream(entry, std::ios::binary | std::ios::trunc) << garbage;
        auto again = run_jobs({job}, settings, cache, progress);
        REQUIRE(again[0].ok);
        CHECK_FALSE(again[0].cached);
        CHECK(again[0].entry_rejected);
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

TEST_CASE("a stored entry carries the sha-256 of its content and loads back", "[cache]")
{
    auto folder = scratch_folder("test-cache/digest");
    Cache cache(folder, "digest", true);
    for (const std::string& content : {std::string("out\n@@stderr\nerr"), std::string()}) {
        auto key = cache.key("deck " + content);
        cache.store(key, content);
        CHECK(read_text(cache.path(key)) == "sha256 " + sha256_hex(content) + "\n" + content);
        auto entry = cache.load(key);
        CHECK(entry.state == CacheEntry::State::good);
        CHECK(entry.content == content);
    }
}

TEST_CASE("an entry written by hand in the entry format loads", "[cache]")
{
    auto folder = scratch_folder("test-cache/by-hand");
    Cache cache(folder, "digest", true);
    auto key = cache.key("deck");
    const std::string text = case_text("cache/divider_entry");
    write_entry(cache.path(key), text);

    auto entry = cache.load(key);
    REQUIRE(entry);
    CHECK(entry.content == text.substr(text.find('\n') + 1));
    std::string out, err;
    REQUIRE(unpack_output(entry.content, out, err));
    CHECK_THAT(out, ContainsSubstring("@row state=0 i_V1=-0.001\n"));
}

TEST_CASE("an entry without its digest line fails the check", "[cache]")
{
    auto without_header = [](const std::string& text) { return text.substr(text.find('\n') + 1); };
    CHECK(state_of_edited_entry("no-header", without_header) == CacheEntry::State::failed);
    auto empty = [](const std::string&) { return std::string(); };
    CHECK(state_of_edited_entry("empty", empty) == CacheEntry::State::failed);
}

TEST_CASE("an entry with a garbled digest line fails the check", "[cache]")
{
    const std::string text = case_text("cache/divider_entry");
    const std::string header = text.substr(0, text.find('\n') + 1);
    REQUIRE(header.size() == 72);
    REQUIRE(header.substr(0, 7) == "sha256 ");
    const std::string digest = header.substr(7, 64);
    std::string upper = digest;
    for (char& letter : upper)
        letter = static_cast<char>(std::toupper(static_cast<unsigned char>(letter)));
    REQUIRE(upper != digest);

    for (const std::string& garbled :
         {"sha-256 " + digest + "\n", "sha256 " + digest.substr(1) + "\n", "sha256 " + digest + "0\n",
          "sha256 " + upper + "\n", "sha256  " + digest + "\n", "sha256 " + digest + " \n",
          "sha256 " + digest.substr(0, 63) + "g\n", "sha256 " + digest + "\r\n"}) {
        CAPTURE(garbled);
        auto edit = [&](const std::string& entry) { return replaced(entry, header, garbled); };
        CHECK(state_of_edited_entry("garbled-header", edit) == CacheEntry::State::failed);
    }
}

TEST_CASE("an entry whose content was edited fails the check", "[cache]")
{
    auto edit = [](const std::string& text) { return replaced(text, "i_V1=-0.001\n", "i_V1=-0.00103\n"); };
    CHECK(state_of_edited_entry("edited", edit) == CacheEntry::State::failed);
}

TEST_CASE("an entry truncated by one byte fails the check", "[cache]")
{
    auto truncate = [](const std::string& text) { return text.substr(0, text.size() - 1); };
    CHECK(state_of_edited_entry("truncated", truncate) == CacheEntry::State::failed);
    auto extend = [](const std::string& text) { return text + "\n"; };
    CHECK(state_of_edited_entry("extended", extend) == CacheEntry::State::failed);
}

TEST_CASE("a cache entry edited by 3% is rejected, run again and rewritten", "[cache]")
{
    CachedRun run("test-cache/edited-run");
    auto [settings, cache, job, progress] = run.parts();

    auto first = run_jobs({job}, settings, cache, progress);
    REQUIRE(first[0].ok);
    CHECK_FALSE(first[0].cached);
    CHECK_FALSE(first[0].entry_rejected);
    CHECK(first[0].cache_entry.empty());
    const auto entry = cache.path(cache.key(job.deck));
    const std::string good = read_text(entry);
    write_entry(entry, replaced(good, "i_V1=-0.001\n", "i_V1=-0.00103\n"));

    std::ostringstream second_progress;
    auto second = run_jobs({job}, settings, cache, second_progress);
    REQUIRE(second[0].ok);
    CHECK_FALSE(second[0].cached);
    CHECK(second[0].entry_rejected);
    CHECK(second[0].cache_entry.empty());
    CHECK(second[0].rows.at(0).values.at("i_V1") == -0.001);
    CHECK(read_text(entry) == good);
    CHECK_THAT(second_progress.str(), StartsWith("[1/1] leakage divider typ_1p20V_25C run ") &&
                                          EndsWith(" s, cache entry failed its check\n"));

    auto third = run_jobs({job}, settings, cache, progress);
    REQUIRE(third[0].ok);
    CHECK(third[0].cached);
    CHECK_FALSE(third[0].entry_rejected);
    CHECK(third[0].cache_entry == entry);
    CHECK(third[0].rows.at(0).values.at("i_V1") == -0.001);
}

TEST_CASE("an entry that passes its check but no longer parses is rejected and rewritten", "[cache]")
{
    CachedRun run("test-cache/unparsed");
    auto [settings, cache, job, progress] = run.parts();

    REQUIRE(run_jobs({job}, settings, cache, progress)[0].ok);
    const auto key = cache.key(job.deck);
    const std::string good = read_text(cache.path(key));

    for (const std::string& content : {std::string("no separator"), pack_output("no rows\n", "")}) {
        cache.store(key, content);
        REQUIRE(cache.load(key));
        auto again = run_jobs({job}, settings, cache, progress);
        REQUIRE(again[0].ok);
        CHECK_FALSE(again[0].cached);
        CHECK(again[0].entry_rejected);
        CHECK(read_text(cache.path(key)) == good);
    }
    CHECK_THAT(progress.str(), ContainsSubstring("cache entry no longer parsed"));
}

TEST_CASE("pdk_path names a kit file from PDK_ROOT", "[cache]")
{
    CHECK(pdk_path("/tools/pdk/ihp-sg13g2/libs.ref/x.spice", "/tools/pdk") == "$PDK_ROOT/ihp-sg13g2/libs.ref/x.spice");
    CHECK(pdk_path("/tools/pdk/ihp-sg13g2/x.spice", "/tools/pdk/") == "$PDK_ROOT/ihp-sg13g2/x.spice");
    CHECK(pdk_path("/tools/pdk/./ihp-sg13g2/../ihp-sg13g2/x.spice", "/tools//pdk") == "$PDK_ROOT/ihp-sg13g2/x.spice");
    CHECK(pdk_path(std::filesystem::current_path() / "pdk/k/x.spice", "pdk") == "$PDK_ROOT/k/x.spice");
    CHECK(pdk_path("/tools/pdk/x", "/tools/pdk") == "$PDK_ROOT/x");

    // just outside the root
    CHECK_THAT(error_message([] { pdk_path("/tools/pdk2/ihp-sg13g2/x.spice", "/tools/pdk"); }),
               ContainsSubstring("/tools/pdk2/ihp-sg13g2/x.spice does not lie under PDK_ROOT /tools/pdk"));
    CHECK_THAT(error_message([] { pdk_path("/tools/x.spice", "/tools/pdk"); }), ContainsSubstring("does not lie"));
    CHECK_THAT(error_message([] { pdk_path("/tools/pdk", "/tools/pdk"); }), ContainsSubstring("does not lie"));
    CHECK_THAT(error_message([] { pdk_path("/tools/pdk/x.spice", ""); }),
               ContainsSubstring("PDK_ROOT is not set, so a deck cannot name /tools/pdk/x.spice"));
}

TEST_CASE("pdk_path takes PDK_ROOT from the environment", "[cache]")
{
    auto root = std::filesystem::temp_directory_path() / "udleaksheet-pdk-path";
    const auto netlist = kit_netlist();
    CHECK(pdk_path(netlist) == "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice");
    PdkRoot scope(root);
    CHECK(pdk_path(root / "ihp-sg13g2/x.spice") == "$PDK_ROOT/ihp-sg13g2/x.spice");
    CHECK_THAT(error_message([&] { pdk_path(netlist); }), ContainsSubstring("does not lie under PDK_ROOT"));
    ::unsetenv("PDK_ROOT");
    CHECK_THAT(error_message([&] { pdk_path(root / "ihp-sg13g2/x.spice"); }), ContainsSubstring("PDK_ROOT is not set"));
}

TEST_CASE("the kit digest is the same through a moved PDK_ROOT", "[cache][kit]")
{
    auto moved = moved_root("udleaksheet-digest-moved");
    Kit real = kit_under(pdk_root());
    Kit through = kit_under(moved);
    REQUIRE(real.netlist != through.netlist);
    CHECK(kit_digest(real, version) == kit_digest(through, version));
    CHECK(kit_digest(real, version) != kit_digest(real, version + " "));
    std::filesystem::remove_all(moved);
}

TEST_CASE("playback decks name the kit netlist from PDK_ROOT, so a moved kit keeps their keys", "[cache][playback]")
{
    auto moved = moved_root("udleaksheet-key-moved");
    const Group nor2 = library_case("check/nor2_one_state.lib");
    const Group inv = library_case("check/inv_capacitance.lib");
    const auto decks = deck_settings();

    Kit real = kit_under(pdk_root());
    Job playback = playback_job(nor2, real.netlist, typical_only(), decks);
    Job capacitance = capacitance_playback_jobs(inv, real.netlist, typical_only(), decks).at(0);
    Cache real_cache("unused", kit_digest(real, version), true);

    PdkRoot scope(moved);
    Kit through = kit_under(moved);
    Job moved_playback = playback_job(nor2, through.netlist, typical_only(), decks);
    Job moved_capacitance = capacitance_playback_jobs(inv, through.netlist, typical_only(), decks).at(0);
    Cache moved_cache("unused", kit_digest(through, version), true);

    for (const Job* job : {&playback, &capacitance, &moved_playback, &moved_capacitance}) {
        CHECK_THAT(job->deck, ContainsSubstring(
                                  "\n.include \"$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"\n"));
        CHECK(job->deck.find(pdk_root().string() + "/") == std::string::npos);
        CHECK(job->deck.find(moved.string()) == std::string::npos);
    }
    CHECK(moved_playback.deck == playback.deck);
    CHECK(moved_capacitance.deck == capacitance.deck);
    CHECK(moved_cache.key(moved_playback.deck) == real_cache.key(playback.deck));
    CHECK(moved_cache.key(moved_capacitance.deck) == real_cache.key(capacitance.deck));
    std::filesystem::remove_all(moved);
}

TEST_CASE("characterisation decks hold no kit path, so a moved kit keeps their keys", "[cache]")
{
    auto moved = moved_root("udleaksheet-decks-moved");
    const auto decks = deck_settings();
    auto build = [&](const std::filesystem::path& root) {
        const Netlist netlist = read_netlist(kit_under(root).netlist);
        std::vector<Job> jobs;
        for (const char* name : {"sg13g2_nor2_1", "sg13g2_ebufn_2"}) {
            const Subckt& cell = netlist.cell(name);
            jobs.push_back(leakage_job(cell, typical, decks));
            jobs.push_back(leakage_sweep_job(cell, typical, {-40, 25, 125}, decks));
            jobs.push_back(logic_job(cell, typical, decks));
            for (Job& job : capacitance_jobs(cell, typical, {}, decks))
                jobs.push_back(std::move(job));
        }
        return jobs;
    };
    std::vector<Job> real = build(pdk_root());
    std::vector<Job> through = build(moved);
    REQUIRE(real.size() == through.size());
    for (std::size_t index = 0; index < real.size(); ++index) {
        CAPTURE(real[index].kind, real[index].cell);
        CHECK(real[index].deck == through[index].deck);
        CHECK(real[index].deck.find(pdk_root().string() + "/") == std::string::npos);
        CHECK(real[index].deck.find("$PDK_ROOT") == std::string::npos);
    }
    std::filesystem::remove_all(moved);
}

TEST_CASE("a cache filled through one PDK_ROOT and moved is read through another without ngspice",
          "[cache][playback][ngspice]")
{
    auto moved = moved_root("udleaksheet-cache-moved");
    auto folder = scratch_folder("test-cache/moved");
    const Group nor2 = library_case("check/nor2_one_state.lib");
    std::ostringstream progress;

    // filled on the moved root, where ngspice must find the netlist through $PDK_ROOT
    JobResult filled;
    {
        PdkRoot scope(moved);
        Kit kit = kit_under(moved);
        Job job = playback_job(nor2, kit.netlist, typical_only(), deck_settings());
        PoolSettings settings = pool_settings(folder / "there");
        settings.spiceinit = kit.spiceinit;
        Cache cache(folder / "there/cache", kit_digest(kit, version), true);
        filled = run_jobs({job}, settings, cache, progress).at(0);
        REQUIRE(filled.ok);
        CHECK_FALSE(filled.cached);
        CHECK(std::filesystem::exists(cache.path(cache.key(job.deck))));
    }
    std::filesystem::rename(folder / "there/cache", folder / "cache");

    Kit kit = kit_under(pdk_root());
    Job job = playback_job(nor2, kit.netlist, typical_only(), deck_settings());
    Cache cache(folder / "cache", kit_digest(kit, version), true);
    auto read = run_jobs({job}, pool_settings(folder / "here"), cache, progress).at(0);
    REQUIRE(read.ok);
    CHECK(read.cached);
    CHECK(read.cache_entry == cache.path(cache.key(job.deck)));
    CHECK_FALSE(std::filesystem::exists(folder / "here/runs"));
    REQUIRE(read.rows.size() == filled.rows.size());
    CHECK(read.rows.at(0).values == filled.rows.at(0).values);
    std::filesystem::remove_all(moved);
}

TEST_CASE("an edited kit netlist misses the cache although the playback deck is unchanged", "[cache][playback]")
{
    // a copy of the kit with its own stdcell netlist, one pmos of nor2_1 made longer
    auto copy = std::filesystem::temp_directory_path() / "udleaksheet-key-edited";
    std::filesystem::remove_all(copy);
    auto kit_copy = copy / "ihp-sg13g2";
    auto cells = kit_copy / "libs.ref/sg13g2_stdcell";
    std::filesystem::create_directories(cells / "spice");
    std::filesystem::create_directory_symlink(kit_root() / "libs.tech", kit_copy / "libs.tech");
    for (const char* folder : {"lef", "lib", "verilog"})
        std::filesystem::create_directory_symlink(kit_root() / "libs.ref/sg13g2_stdcell" / folder, cells / folder);
    std::ofstream(cells / "spice/sg13g2_stdcell.spice")
        << replaced(read_text(kit_netlist()), "XP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=130.00n",
                    "XP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=260.00n");

    const Group nor2 = library_case("check/nor2_one_state.lib");
    auto folder = scratch_folder("test-cache/edited-netlist");
    Kit real = kit_under(pdk_root());
    Job job = playback_job(nor2, real.netlist, typical_only(), deck_settings());
    Cache before(folder, kit_digest(real, version), true);
    before.store(before.key(job.deck), pack_output("@row state=3 p=1\n", ""));
    REQUIRE(before.load(before.key(job.deck)));

    PdkRoot scope(copy);
    Kit edited = kit_under(copy);
    Job edited_job = playback_job(nor2, edited.netlist, typical_only(), deck_settings());
    Cache after(folder, kit_digest(edited, version), true);
    CHECK(edited_job.deck == job.deck);
    CHECK(after.key(edited_job.deck) != before.key(job.deck));
    CHECK(after.load(after.key(edited_job.deck)).state == CacheEntry::State::missing);
    std::filesystem::remove_all(copy);
}

TEST_CASE("a sealed text opens only with its own sha256 line", "[cache]")
{
    const std::string text = udl::sealed("{\"model\": 1.5}\n");
    std::string content;
    REQUIRE(udl::unseal(text, content));
    CHECK(content == "{\"model\": 1.5}\n");

    std::string edited = text;
    edited.replace(edited.find("1.5"), 3, "2.5");
    CHECK_FALSE(udl::unseal(edited, content));
    CHECK_FALSE(udl::unseal("{\"model\": 1.5}\n", content));
    CHECK_FALSE(udl::unseal(text.substr(0, 40), content));
    CHECK_FALSE(udl::unseal("sha256 " + std::string(64, '0') + "\n{\"model\": 1.5}\n", content));
    CHECK(udl::unseal(udl::sealed(""), content));
    CHECK(content.empty());
}
