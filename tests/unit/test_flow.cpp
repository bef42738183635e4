#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include <fcntl.h>
#include <sys/file.h>
#include <sys/wait.h>
#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "app/flow.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "config/config.hpp"
#include "spice/cache.hpp"

#include "support.hpp"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using namespace udl::test;

namespace {

struct Outcome {
    int status = 0;
    std::string out, err;
};

Outcome run(const char* config)
{
    udl::Options options;
    options.config = config;
    std::ostringstream out, err;
    Outcome outcome;
    outcome.status = udl::run_command(options, out, err);
    outcome.out = out.str();
    outcome.err = err.str();
    return outcome;
}

// every gate but sta, because ABC cannot map onto fewer than three cell classes such as inv_1 alone
udl::Stages gates_without_sta()
{
    udl::Stages gates;
    for (const auto& gate : udl::gate_stages())
        if (gate->name() != "sta")
            gates.push_back(gate);
    return gates;
}

Outcome run_without_sta(const char* config)
{
    udl::Options options;
    options.config = config;
    std::ostringstream out, err;
    Outcome outcome;
    outcome.status = udl::run_command(options, out, err, gates_without_sta(), udl::report_stages());
    outcome.out = out.str();
    outcome.err = err.str();
    return outcome;
}

// symlinked kit, one folder changed
fs::path kit_copy(const std::string& name, const std::string& leave_out, const std::string& copy)
{
    fs::path real = kit_root();
    fs::path top = fs::temp_directory_path() / name;
    fs::remove_all(top);
    fs::path kit = top / "ihp-sg13g2";
    fs::create_directories(kit / "libs.ref" / "sg13g2_stdcell");
    fs::create_directory_symlink(real / "libs.tech", kit / "libs.tech");
    for (const char* folder : {"spice", "lef", "lib", "verilog"}) {
        fs::path target = kit / "libs.ref" / "sg13g2_stdcell" / folder;
        if (folder == leave_out)
            fs::create_directories(target);
        else if (folder == copy)
            fs::copy(real / "libs.ref" / "sg13g2_stdcell" / folder, target, fs::copy_options::recursive);
        else
            fs::create_directory_symlink(real / "libs.ref" / "sg13g2_stdcell" / folder, target);
    }
    return top;
}

}

TEST_CASE("an unknown cell stops the run before anything is written", "[flow]")
{
    fs::remove_all("build/test-unknown-cell");
    Outcome outcome = run("tests/cases/config/unknown_cell.toml");
    CHECK(outcome.status != 0);
    CHECK_THAT(outcome.err, ContainsSubstring("unknown_cell.toml:2"));
    CHECK_THAT(outcome.err, ContainsSubstring("sg13g2_inv_7"));
    CHECK_FALSE(fs::exists("build/test-unknown-cell"));
}

TEST_CASE("a cell with no input, as tiehi, stops the run before anything is written", "[flow]")
{
    fs::remove_all("build/test-tiehi");
    Outcome outcome = run("tests/cases/config/tiehi.toml");
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("tiehi.toml:2: cell 'sg13g2_tiehi' has no input or no output"));
    CHECK_FALSE(fs::exists("build/test-tiehi"));
}

TEST_CASE("a cell with no output, as antennanp, stops the run before anything is written", "[flow]")
{
    fs::remove_all("build/test-antennanp");
    Outcome outcome = run("tests/cases/config/antennanp.toml");
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err,
               ContainsSubstring("antennanp.toml:2: cell 'sg13g2_antennanp' has no input or no output"));
    CHECK_FALSE(fs::exists("build/test-antennanp"));
}

TEST_CASE("a missing ngspice stops the run before anything is written", "[flow]")
{
    fs::remove_all("build/test-no-ngspice");
    Outcome outcome = run("tests/cases/config/no_ngspice.toml");
    CHECK(outcome.status != 0);
    CHECK_THAT(outcome.err, ContainsSubstring("ngspice-not-installed"));
    CHECK_FALSE(fs::exists("build/test-no-ngspice"));
}

TEST_CASE("a missing kit file stops the run before anything is written", "[flow]")
{
    std::string saved = pdk_root().string();
    fs::path root = kit_copy("udleaksheet-no-lef", "lef", "");
    fs::remove_all("build/test-no-lef");
    setenv("PDK_ROOT", root.c_str(), 1);
    Outcome outcome = run("tests/cases/config/no_lef.toml");
    setenv("PDK_ROOT", saved.c_str(), 1);
    CHECK(outcome.status != 0);
    CHECK_THAT(outcome.err, ContainsSubstring("sg13g2_stdcell.lef"));
    CHECK_FALSE(fs::exists("build/test-no-lef"));
    fs::remove_all(root);
}

TEST_CASE("an edited copy of the kit netlist misses the cache", "[flow][cache]")
{
    fs::path root = kit_copy("udleaksheet-edited-netlist", "", "spice");
    udl::Config config;
    config.file = "inline.toml";
    config.pdk_root = pdk_root();
    udl::Kit kit = udl::find_kit(config);
    config.pdk_root = root;
    udl::Kit edited = udl::find_kit(config);

    // one pmos made longer
    std::string netlist = replaced(read_text(edited.netlist), "XP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=130.00n",
                                   "XP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=260.00n");
    fs::remove(edited.netlist);
    std::ofstream(edited.netlist) << netlist;

    const std::string version = "** ngspice-45 : Circuit level simulation program";
    fs::path folder = fs::temp_directory_path() / "udleaksheet-cache-d4";
    fs::remove_all(folder);
    const std::string deck = "playback\n.include " + kit.netlist.string() + "\n.end\n";
    udl::Cache before(folder, udl::kit_digest(kit, version), true);
    before.store(before.key(deck), "@row state=0 p=1\n");
    REQUIRE(before.load(before.key(deck)));

    udl::Cache after(folder, udl::kit_digest(edited, version), true);
    CHECK(after.key(deck) != before.key(deck));
    CHECK_FALSE(after.load(after.key(deck)));
    fs::remove_all(folder);
    fs::remove_all(root);
}

TEST_CASE("a corner that misses the kit median is not published", "[flow][kit]")
{
    // the kit's typical Liberty with every state three times as leaky, so each error is near -67%
    std::string saved = pdk_root().string();
    fs::path root = kit_copy("udleaksheet-kit-median", "", "lib");
    fs::path typical = root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
    std::ifstream in(typical);
    std::ostringstream scaled;
    std::string line;
    int changed = 0;
    while (std::getline(in, line)) {
        auto place = line.find("value : ");
        if (place != std::string::npos && line.find(';') != std::string::npos) {
            double value = std::stod(line.substr(place + 8));
            line = line.substr(0, place) + "value : " + std::to_string(3 * value) + ";";
            ++changed;
        }
        scaled << line << "\n";
    }
    in.close();
    REQUIRE(changed > 100);
    fs::remove(typical);
    std::ofstream(typical) << scaled.str();

    fs::remove_all("build/test-kit-median");
    setenv("PDK_ROOT", root.c_str(), 1);
    Outcome outcome = run_without_sta("tests/cases/config/kit_median_miss.toml");
    setenv("PDK_ROOT", saved.c_str(), 1);
    INFO(outcome.out << outcome.err);
    CHECK(outcome.status != 0);
    CHECK_THAT(outcome.out, ContainsSubstring("sg13g2_inv_1 typ_1p20V_25C not published: kit fails on median 68.4% "
                                              "against 40.0%"));
    CHECK_THAT(outcome.err, ContainsSubstring("FAIL kit median error 68.4% at typ_1p20V_25C is over 40%"));
    CHECK(fs::exists("build/test-kit-median/stage/typ_1p20V_25C/sg13g2_inv_1.lib"));
    CHECK_FALSE(fs::exists("build/test-kit-median/lib/typ_1p20V_25C/sg13g2_inv_1.lib"));
    fs::remove_all("build/test-kit-median");
    fs::remove_all(root);
}

TEST_CASE("a three-state cell is published with the states the kit has no group for not compared", "[flow][kit]")
{
    fs::path build = "build/test-kit-three-state";
    fs::remove_all(build);
    Outcome outcome = run_without_sta("tests/cases/config/kit_three_state.toml");
    INFO(outcome.out << outcome.err);
    CHECK(outcome.status == 0);
    CHECK_THAT(outcome.out, ContainsSubstring("sg13g2_einvn_2 typ_1p20V_25C published"));
    CHECK(fs::exists(build / "lib/typ_1p20V_25C/sg13g2_einvn_2.lib"));

    // the kit's einvn_2 has groups for TE_B low alone
    std::string report = read_text(build / "reports/kit_typ_1p20V_25C.txt");
    CHECK_THAT(report, ContainsSubstring("kit comparison typ_1p20V_25C: 4 states, 2 matched, 2 not compared, "));
    for (const char* when : {"!A&TE_B", "A&TE_B"})
        CHECK_THAT(report, ContainsSubstring(std::string("  not compared: sg13g2_einvn_2 when \"") + when +
                                             "\", no kit leakage_power group holds for it\n"));
    CHECK_THAT(outcome.out, ContainsSubstring(report));
    fs::remove_all(build);
}

TEST_CASE("a garbled number in the kit's Liberty stops the run before anything is touched", "[flow][kit]")
{
    std::string saved = pdk_root().string();
    fs::path root = kit_copy("udleaksheet-kit-garbled", "", "lib");
    fs::path typical = root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
    std::string text = replaced(read_text(typical), "value : 68.4871;", "value : 68.48x1;");
    auto line = 1 + std::count(text.begin(), text.begin() + text.find("value : 68.48x1;"), '\n');
    fs::remove(typical);
    std::ofstream(typical) << text;

    fs::path build = "build/test-kit-garbled";
    fs::remove_all(build);
    std::vector<fs::path> planted{build / "lib/typ_1p20V_25C/sg13g2_nand3_1.lib", build / "datasheet/sg13g2_nand3_1.rst",
                                  build / "plots/sg13g2_nand3_1_typ_1p20V_25C.svg"};
    for (const fs::path& file : planted) {
        fs::create_directories(file.parent_path());
        std::ofstream(file) << "published\n";
    }

    setenv("PDK_ROOT", root.c_str(), 1);
    Outcome outcome = run_without_sta("tests/cases/config/kit_garbled.toml");
    setenv("PDK_ROOT", saved.c_str(), 1);
    INFO(outcome.out << outcome.err);
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring(typical.string() + ":" + std::to_string(line) +
                                              ": attribute value is not a number: '68.48x1'"));
    for (const fs::path& file : planted)
        CHECK(read_text(file) == "published\n");
    for (const char* name : {"stage", "reports", "runs", "udleaksheet.lock"})
        CHECK_FALSE(fs::exists(build / name));
    fs::remove_all(build);
    fs::remove_all(root);
}

TEST_CASE("a staged cell with one failing state is not published while the others are", "[flow][publish]")
{
    fs::path lib = fs::temp_directory_path() / "udleaksheet-publish";
    fs::remove_all(lib);
    fs::create_directories(lib / "typ_1p20V_25C");
    std::ofstream(lib / "typ_1p20V_25C" / "sg13g2_nor2_1.lib") << "stale\n";

    udl::Verdict inv{"sg13g2_inv_1", "typ_1p20V_25C", {}, {}, {}};
    udl::Item miss;
    miss.check = "playback";
    miss.cell = "sg13g2_nor2_1";
    miss.corner = "typ_1p20V_25C";
    miss.state = "A&B";
    miss.what = "power";
    udl::Verdict nor{"sg13g2_nor2_1", "typ_1p20V_25C", {}, {miss}, {}};

    int published = udl::publish("tests/cases/publish/stage", lib, {inv, nor});
    CHECK(published == 1);
    CHECK(fs::exists(lib / "typ_1p20V_25C" / "sg13g2_inv_1.lib"));
    CHECK_FALSE(fs::exists(lib / "typ_1p20V_25C" / "sg13g2_nor2_1.lib"));
    CHECK(nor.summary() == "sg13g2_nor2_1 typ_1p20V_25C not published: playback fails on A&B");
    CHECK(inv.summary() == "sg13g2_inv_1 typ_1p20V_25C published");
    fs::remove_all(lib);
}

TEST_CASE("a run in a locked build folder stops at once, names the holder and touches nothing", "[flow][lock]")
{
    fs::path build = "build/test-lock-held";
    fs::remove_all(build);
    fs::create_directories(build / "lib/typ_1p20V_25C");
    std::ofstream(build / "lib/typ_1p20V_25C/sg13g2_inv_1.lib") << "published\n";
    std::ofstream(build / "udleaksheet.lock") << "4242\n";

    int holder = open((build / "udleaksheet.lock").c_str(), O_RDWR);
    REQUIRE(holder >= 0);
    REQUIRE(flock(holder, LOCK_EX | LOCK_NB) == 0);
    Outcome outcome = run("tests/cases/config/lock_held.toml");
    close(holder);

    CHECK(outcome.status == 1);
    CHECK_THAT(outcome.err, ContainsSubstring("build/test-lock-held/udleaksheet.lock: held by process 4242"));
    CHECK(read_text(build / "lib/typ_1p20V_25C/sg13g2_inv_1.lib") == "published\n");
    CHECK_FALSE(fs::exists(build / "stage"));
    CHECK_FALSE(fs::exists(build / "runs"));
    fs::remove_all(build);
}

TEST_CASE("a second run started during a first one exits at once and the first publishes", "[flow][lock]")
{
    const char* tool = std::getenv("UDL_TOOL");
    REQUIRE(tool);
    fs::path build = "build/test-lock";
    fs::remove_all(build);

    pid_t first = fork();
    REQUIRE(first >= 0);
    if (first == 0) {
        int null = open("/dev/null", O_WRONLY);
        dup2(null, 1);
        dup2(null, 2);
        execl(tool, tool, "--config", "tests/cases/config/lock.toml", "--no-cache", "--jobs", "1", "run",
              static_cast<char*>(nullptr));
        _exit(127);
    }

    // poll for the lock holder
    std::string holder;
    for (int poll = 0; poll < 4000 && holder.empty(); ++poll) {
        usleep(2500);
        if (fs::exists(build / "udleaksheet.lock"))
            holder = udl::trim(read_text(build / "udleaksheet.lock"));
    }
    REQUIRE(holder == std::to_string(first));
    Outcome second = run("tests/cases/config/lock.toml");

    int status = 0;
    REQUIRE(waitpid(first, &status, 0) == first);
    CHECK(second.status == 1);
    CHECK_THAT(second.err, ContainsSubstring("udleaksheet.lock: held by process " + holder));
    CHECK(second.out.empty());
    CHECK(WIFEXITED(status));
    CHECK(WEXITSTATUS(status) == 0);
    CHECK(fs::exists(build / "lib/typ_1p20V_25C/sg13g2_inv_1.lib"));
    fs::remove_all(build);
}

TEST_CASE("a run removes files of cells no longer configured and leftovers of a killed run", "[flow][tidy]")
{
    fs::path build = "build/test-tidy";
    fs::remove_all(build);
    auto plant = [&](const std::string& name) {
        fs::create_directories((build / name).parent_path());
        std::ofstream(build / name) << "old\n";
    };
    for (const char* name : {"lib/typ_1p20V_25C/sg13g2_nand2_1.lib", "lib/slow_1p08V_125C/sg13g2_inv_1.lib",
                             "lib/typ_1p20V_25C/sg13g2_inv_1.lib.partial", "datasheet/sg13g2_nand2_1.rst",
                             "stage/typ_1p20V_25C/sg13g2_nand2_1.lib", "reports/checks.txt.partial"})
        plant(name);

    Outcome outcome = run_without_sta("tests/cases/config/tidy.toml");
    INFO(outcome.out << outcome.err);
    CHECK(outcome.status == 0);
    for (const char* name : {"lib/typ_1p20V_25C/sg13g2_nand2_1.lib", "lib/slow_1p08V_125C/sg13g2_inv_1.lib",
                             "datasheet/sg13g2_nand2_1.rst", "stage/typ_1p20V_25C/sg13g2_nand2_1.lib"}) {
        CHECK_FALSE(fs::exists(build / name));
        CHECK_THAT(outcome.out, ContainsSubstring("removed " + (build / name).string() +
                                                  ": not a configured cell and corner"));
    }
    for (const char* name : {"lib/typ_1p20V_25C/sg13g2_inv_1.lib.partial", "reports/checks.txt.partial"})
        CHECK_THAT(outcome.out, ContainsSubstring("removed " + (build / name).string() + ": left by an unfinished run"));
    CHECK_FALSE(fs::exists(build / "lib/slow_1p08V_125C"));

    std::vector<std::string> left;
    for (const auto& entry : fs::recursive_directory_iterator(build / "lib"))
        if (entry.is_regular_file())
            left.push_back(entry.path().lexically_relative(build).string());
    CHECK(left == std::vector<std::string>{"lib/typ_1p20V_25C/sg13g2_inv_1.lib"});
    CHECK(fs::exists(build / "datasheet/sg13g2_inv_1.rst"));
    fs::remove_all(build);
}

namespace {

// every file below folder
std::map<std::string, std::string> snapshot(const fs::path& folder)
{
    std::map<std::string, std::string> files;
    if (fs::is_directory(folder))
        for (const auto& entry : fs::recursive_directory_iterator(folder))
            if (entry.is_regular_file())
                files[entry.path().lexically_relative(folder).string()] = read_text(entry.path());
    return files;
}

// fails every cell, records build/lib
class FailingStage : public udl::Stage {
public:
    FailingStage(Role role, fs::path lib, bool throws = false) : role_(role), lib_(std::move(lib)), throws_(throws) {}
    std::string name() const override { return "failing"; }
    Role role() const override { return role_; }
    std::vector<udl::JobGroup> jobs(const udl::StageContext&) const override { return {}; }

    udl::Report judge(const udl::StageContext& context, const std::vector<udl::JobResult>&) const override
    {
        seen = snapshot(lib_);
        if (throws_)
            throw udl::Error("failing stage cannot run");
        udl::Report report;
        for (const udl::StagedCell* cell : context.cells) {
            udl::Item& item = udl::add_item(report, "failing", cell->cell, cell->corner, "A", "power");
            item.message = "failing stage on " + cell->cell;
        }
        return report;
    }

    mutable std::map<std::string, std::string> seen;

private:
    Role role_;
    fs::path lib_;
    bool throws_;
};

// the cache entry whose text holds a line, or empty; the sweep's entry repeats the rows at 25 degC, so it is skipped
fs::path entry_holding(const fs::path& cache, const std::string& text)
{
    for (const auto& file : fs::recursive_directory_iterator(cache)) {
        if (!file.is_regular_file())
            continue;
        std::string content = read_text(file.path());
        if (content.find(text) != std::string::npos && content.find(" temp=-55 ") == std::string::npos)
            return file.path();
    }
    return {};
}

Outcome run_with(const char* config, const udl::Stages& gates, const udl::Stages& reports)
{
    udl::Options options;
    options.config = config;
    std::ostringstream out, err;
    Outcome outcome;
    outcome.status = udl::run_command(options, out, err, gates, reports);
    outcome.out = out.str();
    outcome.err = err.str();
    return outcome;
}

}

TEST_CASE("a failing report runs after publishing, withholds nothing, leaves build/lib alone and fails the command",
          "[flow][stages]")
{
    fs::path build = "build/test-stages";
    fs::remove_all(build / "lib");
    auto report = std::make_shared<FailingStage>(udl::Stage::Role::report, build / "lib");
    Outcome outcome = run_with("tests/cases/config/stages.toml", gates_without_sta(), {report});
    INFO(outcome.out << outcome.err);

    CHECK(outcome.status == 1);
    CHECK_THAT(outcome.out, ContainsSubstring("sg13g2_inv_1 typ_1p20V_25C published"));
    CHECK_THAT(outcome.err, ContainsSubstring("MISS failing stage on sg13g2_inv_1"));
    REQUIRE(report->seen.count("typ_1p20V_25C/sg13g2_inv_1.lib"));
    CHECK(report->seen == snapshot(build / "lib"));
}

TEST_CASE("a report that cannot run fails the command but withholds nothing", "[flow][stages]")
{
    fs::path build = "build/test-stages-broken";
    auto report = std::make_shared<FailingStage>(udl::Stage::Role::report, build / "lib", true);
    Outcome outcome = run_with("tests/cases/config/stages_broken.toml", gates_without_sta(), {report});
    INFO(outcome.out << outcome.err);

    CHECK(outcome.status == 1);
    CHECK_THAT(outcome.err, ContainsSubstring("MISS failing at typ_1p20V_25C: failing stage cannot run"));
    CHECK_THAT(outcome.out, ContainsSubstring("sg13g2_inv_1 typ_1p20V_25C published"));
    CHECK(fs::exists(build / "lib/typ_1p20V_25C/sg13g2_inv_1.lib"));
}

TEST_CASE("a failing gate withholds the cell it fails", "[flow][stages]")
{
    fs::path build = "build/test-gate";
    auto gate = std::make_shared<FailingStage>(udl::Stage::Role::gate, build / "lib");
    udl::Stages gates = gates_without_sta();
    gates.push_back(gate);
    Outcome outcome = run_with("tests/cases/config/gate.toml", gates, {});
    INFO(outcome.out << outcome.err);

    CHECK(outcome.status == 1);
    CHECK_THAT(outcome.out, ContainsSubstring("sg13g2_inv_1 typ_1p20V_25C not published: failing fails on A"));
    CHECK_FALSE(fs::exists(build / "lib/typ_1p20V_25C/sg13g2_inv_1.lib"));
    CHECK(gate->seen.empty());
}

TEST_CASE("a check that fails on cached figures names the cache entries behind them", "[flow][cache]")
{
    fs::path build = "build/test-cached";
    fs::remove_all(build);
    Outcome first = run_without_sta("tests/cases/config/cached.toml");
    REQUIRE(first.status == 0);

    // inv_1 supply in state A raised by half, digest good
    fs::path entry = entry_holding(build / "cache", "@row cell=sg13g2_inv_1 corner=typ_1p20V_25C temp=25 "
                                                    "state=1 i_VDD=-4.50789E-11");
    REQUIRE_FALSE(entry.empty());
    udl::Cache cache(build / "cache", "", true);
    udl::CacheEntry stored = cache.load(entry.filename().string());
    REQUIRE(stored);
    cache.store(entry.filename().string(), replaced(stored.content, "state=1 i_VDD=-4.50789E-11", "state=1 i_VDD=-6.76184E-11"));

    Outcome second = run_without_sta("tests/cases/config/cached.toml");
    INFO(second.out << second.err);
    CHECK(second.status == 1);
    CHECK_THAT(second.out, ContainsSubstring("sg13g2_inv_1 typ_1p20V_25C not published: playback fails on A"));
    CHECK_THAT(second.out, ContainsSubstring("from cache entries ") && ContainsSubstring(" " + entry.string()));
    CHECK_THAT(second.out, ContainsSubstring("cache: 5 read, 0 run, 0 failed their content check"));
    fs::remove_all(build);
}

TEST_CASE("a cache entry edited without its digest is run again and counted in the summary", "[flow][cache]")
{
    fs::path build = "build/test-cached-edit";
    fs::remove_all(build);
    Outcome first = run_without_sta("tests/cases/config/cached_edit.toml");
    REQUIRE(first.status == 0);
    std::string published = read_text(build / "lib/typ_1p20V_25C/sg13g2_inv_1.lib");

    // a 3% edit in place
    fs::path entry = entry_holding(build / "cache", "i_VDD=-3.38823E-11");
    REQUIRE_FALSE(entry.empty());
    std::string text = replaced(read_text(entry), "i_VDD=-3.38823E-11", "i_VDD=-3.48823E-11");
    fs::remove(entry);
    std::ofstream(entry, std::ios::binary) << text;

    Outcome second = run_without_sta("tests/cases/config/cached_edit.toml");
    INFO(second.out << second.err);
    CHECK(second.status == 0);
    CHECK_THAT(second.out, ContainsSubstring("cache: 7 read, 1 run, 1 failed their content check and ran again"));
    CHECK(read_text(build / "lib/typ_1p20V_25C/sg13g2_inv_1.lib") == published);
    CHECK(read_text(entry).find("i_VDD=-3.38823E-11") != std::string::npos);
    fs::remove_all(build);
}

TEST_CASE("a corner the kit ships no Liberty of stops the run unless it gives a reason", "[flow][kit]")
{
    fs::remove_all("build/test-corner-foo");
    Outcome foo = run("tests/cases/config/corner_foo.toml");
    CHECK(foo.status == 2);
    CHECK_THAT(foo.err, ContainsSubstring("corner_foo.toml:6: corner foo has no kit Liberty at "));
    CHECK_THAT(foo.err, ContainsSubstring("sg13g2_stdcell_foo.lib"));
    CHECK_FALSE(fs::exists("build/test-corner-foo"));

    fs::remove_all("build/test-shipped-reference");
    Outcome shipped = run("tests/cases/config/shipped_without_reference.toml");
    CHECK(shipped.status == 2);
    CHECK_THAT(shipped.err, ContainsSubstring("shipped_without_reference.toml:6: corner typ_1p20V_25C has "
                                              "no_kit_reference, but the kit ships "));
    CHECK_FALSE(fs::exists("build/test-shipped-reference"));
}

TEST_CASE("the kit report of a corner without a reference prints its reason", "[flow][kit]")
{
    fs::remove_all("build/test-unshipped");
    Outcome outcome = run_without_sta("tests/cases/config/unshipped_corner.toml");
    INFO(outcome.out << outcome.err);
    CHECK(outcome.status == 0);
    std::string report = "kit comparison typ_1p20V_125C: not compared, no kit reference (the kit ships typical "
                         "Liberty at 25 degC only)\n";
    CHECK(read_text("build/test-unshipped/reports/kit_typ_1p20V_125C.txt") == report);
    CHECK_THAT(outcome.out, ContainsSubstring(report));
    CHECK(fs::exists("build/test-unshipped/lib/typ_1p20V_125C/sg13g2_inv_1.lib"));
    fs::remove_all("build/test-unshipped");
}

namespace {

// a published library, datasheet and plot that a stopped run must leave as they are
void place_published(const fs::path& build)
{
    fs::remove_all(build);
    for (const char* name : {"lib/typ_1p20V_25C/sg13g2_inv_1.lib", "datasheet/sg13g2_inv_1.rst",
                             "plots/sg13g2_inv_1_typ_1p20V_25C.svg"}) {
        fs::create_directories((build / name).parent_path());
        std::ofstream(build / name) << "from an earlier run\n";
    }
}

}

TEST_CASE("a missing Yosys or OpenSTA stops the run with exit 2 before anything is staged", "[flow]")
{
    for (const char* name : {"no_yosys", "no_sta"}) {
        INFO(name);
        fs::path build = std::string("build/test-") + (name == std::string("no_yosys") ? "no-yosys" : "no-sta");
        place_published(build);
        auto before = snapshot(build);
        Outcome outcome = run((std::string("tests/cases/config/") + name + ".toml").c_str());
        CHECK(outcome.status == 2);
        CHECK_THAT(outcome.err, ContainsSubstring(name == std::string("no_yosys") ? "yosys-not-installed"
                                                                                  : "sta-not-installed"));
        CHECK_THAT(outcome.err, ContainsSubstring("the sta gate needs"));
        CHECK(snapshot(build) == before);
        CHECK_FALSE(fs::exists(build / "stage"));
        fs::remove_all(build);
    }
}

TEST_CASE("a gate that cannot judge stops the run with exit 2 and leaves the published files alone",
          "[flow][stages]")
{
    fs::path build = "build/test-gate-unjudged";
    fs::remove_all(build);
    Outcome first = run_without_sta("tests/cases/config/gate_unjudged.toml");
    INFO(first.out << first.err);
    REQUIRE(first.status == 0);
    std::map<std::string, std::map<std::string, std::string>> before;
    for (const char* folder : {"lib", "datasheet", "plots"}) {
        before[folder] = snapshot(build / folder);
        CHECK_FALSE(before[folder].empty());
    }

    auto gate = std::make_shared<FailingStage>(udl::Stage::Role::gate, build / "lib", true);
    udl::Stages gates = gates_without_sta();
    gates.push_back(gate);
    Outcome outcome = run_with("tests/cases/config/gate_unjudged.toml", gates, udl::report_stages());
    INFO(outcome.out << outcome.err);
    CHECK(outcome.status == 2);
    CHECK_THAT(outcome.err, ContainsSubstring("cannot judge: failing at typ_1p20V_25C: failing stage cannot run"));
    CHECK_THAT(outcome.out, !ContainsSubstring("published"));
    for (const char* folder : {"lib", "datasheet", "plots"})
        CHECK(snapshot(build / folder) == before[folder]);
    fs::remove_all(build);
}

TEST_CASE("a report or datasheet that cannot be written misses, withholds nothing and leaves no page of an earlier run",
          "[flow][stages]")
{
    // a file in place of the folder, because a read-only folder stops no write by root
    fs::path build = "build/test-reports-unwritable";
    fs::remove_all(build);
    const char* config = "tests/cases/config/reports_unwritable.toml";
    Outcome first = run_without_sta(config);
    INFO(first.out << first.err);
    REQUIRE(first.status == 0);
    const fs::path page = build / "datasheet/sg13g2_inv_1.rst";
    std::string fresh = read_text(page);
    REQUIRE_THAT(fresh, ContainsSubstring("Temperature sweep at typ_1p20V_25C"));
    std::ofstream(page) << "from an earlier run\n";

    fs::remove_all(build / "sweep");
    std::ofstream(build / "sweep") << "not a folder\n";
    Outcome sweep = run_without_sta(config);
    INFO(sweep.out << sweep.err);
    CHECK(sweep.status == 1);
    CHECK_THAT(sweep.out, ContainsSubstring("sg13g2_inv_1 typ_1p20V_25C published"));
    CHECK_THAT(sweep.err, ContainsSubstring("MISS sweep at typ_1p20V_25C: " +
                                            (build / "sweep/typ_1p20V_25C/datasheet.json").string() +
                                            ": cannot remove: Not a directory"));
    CHECK_THAT(sweep.err, ContainsSubstring("has no sweep table at typ_1p20V_25C"));
    std::string written = read_text(page);
    CHECK_THAT(written, !ContainsSubstring("from an earlier run"));
    CHECK_THAT(written, !ContainsSubstring("Temperature sweep at typ_1p20V_25C"));
    CHECK(fs::exists(build / "lib/typ_1p20V_25C/sg13g2_inv_1.lib"));

    fs::remove(build / "sweep");
    fs::remove_all(build / "datasheet");
    std::ofstream(build / "datasheet") << "not a folder\n";
    Outcome pages = run_without_sta(config);
    INFO(pages.out << pages.err);
    CHECK(pages.status == 1);
    CHECK_THAT(pages.out, ContainsSubstring("sg13g2_inv_1 typ_1p20V_25C published"));
    CHECK_THAT(pages.err, ContainsSubstring("MISS datasheet " + page.string() + " not written: " +
                                            (build / "datasheet").string() + ": cannot make the folder: "));
    CHECK(fs::exists(build / "lib/typ_1p20V_25C/sg13g2_inv_1.lib"));
    fs::remove_all(build);
}
