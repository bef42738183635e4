#pragma once

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <istream>
#include <sstream>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>

#include "characterise/result.hpp"
#include "common/error.hpp"
#include "config/config.hpp"
#include "spice/cache.hpp"
#include "spice/decks.hpp"
#include "spice/pool.hpp"

namespace udl::test {

inline const Corner typical{"typ_1p20V_25C", "mos_tt", 1.2, 25, "", 0};

// kit files
inline std::filesystem::path pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        FAIL("PDK_ROOT is not set, so the kit cannot be found");
    return root;
}

inline std::filesystem::path kit_root()
{
    return pdk_root() / "ihp-sg13g2";
}

inline std::filesystem::path kit_netlist()
{
    return kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
}

inline std::filesystem::path kit_liberty()
{
    return kit_root() / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
}

// case files and text
inline std::filesystem::path case_file(const std::string& name)
{
    return std::filesystem::path(UDL_SOURCE_DIR) / "tests/cases" / name;
}

inline std::string read_text(std::istream& in)
{
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

inline std::string read_text(const std::filesystem::path& file)
{
    std::ifstream in(file, std::ios::binary);
    return read_text(in);
}

inline std::string case_text(const std::string& name)
{
    std::ifstream in(case_file(name), std::ios::binary);
    REQUIRE(in);
    return read_text(in);
}

inline std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    std::size_t position = text.find(from);
    REQUIRE(position != std::string::npos);
    return text.replace(position, from.size(), to);
}

// saved nor2_1 result
inline CellResult saved_nor2()
{
    return load_result(case_file("liberty_writer/sg13g2_nor2_1_typ_1p20V_25C.json"));
}

// udl::Error text, or "no error"
template <typename Call>
std::string error_message(Call call)
{
    try {
        call();
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

// build output
inline std::filesystem::path output_file(const std::string& name)
{
    auto file = std::filesystem::path(UDL_BINARY_DIR) / "test-output" / name;
    std::filesystem::create_directories(file.parent_path());
    return file;
}

inline std::filesystem::path scratch_folder(const std::string& name)
{
    auto folder = std::filesystem::path(UDL_BINARY_DIR) / name;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

// decks and runs
inline DeckSettings deck_settings()
{
    DeckSettings settings;
    settings.templates = std::filesystem::path(UDL_SOURCE_DIR) / "templates";
    return settings;
}

inline PoolSettings pool_settings(const std::filesystem::path& folder, int workers = 1)
{
    PoolSettings settings;
    settings.workers = workers;
    settings.runs = folder / "runs";
    settings.spiceinit = kit_root() / "libs.tech/ngspice/.spiceinit";
    return settings;
}

// fresh folder, no cache
inline std::vector<JobResult> run_jobs_in(const std::vector<Job>& jobs, const std::string& name, int workers = 1)
{
    auto folder = scratch_folder(name);
    Cache cache(folder / "cache", "digest", false);
    std::ostringstream progress;
    return run_jobs(jobs, pool_settings(folder, workers), cache, progress);
}

// line after .control, or empty
inline std::string control_opening(const std::string& deck)
{
    const std::string mark = "\n.control\n";
    auto at = deck.find(mark);
    if (at == std::string::npos)
        return "";
    at += mark.size();
    return deck.substr(at, deck.find('\n', at) - at);
}

// a 1k resistor across one source, so i_V1 is -volts mA
inline Job source_job(const std::string& cell, const std::string& volts)
{
    Job job;
    job.kind = "leakage";
    job.cell = cell;
    job.corner = "typ_1p20V_25C";
    job.deck = "* udleaksheet " + cell + "\n"
               "v1 a 0 dc " + volts + "\n"
               "r1 a 0 1k\n"
               ".control\n"
               "destroy all\n"
               "echo @begin state=0\n"
               "op\n"
               "echo @row state=0 i_V1=$&v1#branch\n"
               ".endc\n"
               ".end\n";
    ExpectedRow row;
    row.tags = {{"state", "0"}};
    row.values = {"i_V1"};
    row.label = "state 0";
    job.expected.push_back(row);
    return job;
}

}
