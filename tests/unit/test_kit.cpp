#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>

#include <unistd.h>

#include "common/error.hpp"
#include "common/hash.hpp"
#include "config/config.hpp"
#include "kit/kit.hpp"

#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
using namespace udl::test;
namespace fs = std::filesystem;

namespace {

udl::Config kit_config(const fs::path& root)
{
    udl::Config config;
    config.pdk_root = root;
    return config;
}

std::string error_of(const udl::Config& config)
{
    return error_message([&] { udl::find_kit(config); });
}

// symlinked kit, own netlist copy
struct KitCopy {
    fs::path root;

    explicit KitCopy(const udl::Kit& kit)
    {
        static int serial = 0;
        root = fs::temp_directory_path() /
               ("udl-kit-" + std::to_string(getpid()) + "-" + std::to_string(serial++));
        fs::path copy = root / "ihp-sg13g2";
        fs::path cells = copy / "libs.ref/sg13g2_stdcell";
        fs::create_directories(copy / "libs.tech/ngspice");
        fs::create_directories(cells / "spice");
        fs::create_symlink(kit.spiceinit, copy / "libs.tech/ngspice/.spiceinit");
        fs::create_directory_symlink(kit.models, copy / "libs.tech/ngspice/models");
        fs::create_directory_symlink(kit.osdi, copy / "libs.tech/ngspice/osdi");
        for (const char* folder : {"lef", "lib", "verilog"})
            fs::create_directory_symlink(kit.root / "libs.ref/sg13g2_stdcell" / folder, cells / folder);
        fs::copy_file(kit.netlist, cells / "spice/sg13g2_stdcell.spice");
    }
    ~KitCopy()
    {
        std::error_code code;
        fs::remove_all(root, code);
    }
};

}

TEST_CASE("kit paths", "[kit]")
{
    udl::Kit kit = udl::find_kit(kit_config(pdk_root()));
    CHECK(kit.root == pdk_root() / "ihp-sg13g2");
    CHECK(fs::is_regular_file(kit.typical_liberty()));
    CHECK(kit.corner_liberty("slow_1p08V_125C").filename() == "sg13g2_stdcell_slow_1p08V_125C.lib");
    CHECK(fs::is_regular_file(kit.corner_liberty("fast_1p32V_m40C")));
    CHECK_FALSE(fs::exists(kit.corner_liberty("sf_1p20V_25C")));
}

TEST_CASE("kit errors", "[kit]")
{
    udl::Config config = kit_config(pdk_root());
    config.kit = "nokit";
    std::string message = error_of(config);
    CHECK_THAT(message, ContainsSubstring("nokit"));
    CHECK_THAT(message, ContainsSubstring((pdk_root() / "nokit").string()));

    CHECK_THAT(error_of(kit_config("")), ContainsSubstring("PDK_ROOT"));

    udl::Kit kit = udl::find_kit(kit_config(pdk_root()));
    KitCopy copy(kit);
    fs::path netlist = copy.root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
    fs::remove(netlist);
    CHECK_THAT(error_of(kit_config(copy.root)), ContainsSubstring(netlist.string()));
}

TEST_CASE("lef areas", "[kit]")
{
    udl::Kit kit = udl::find_kit(kit_config(pdk_root()));
    std::map<std::string, double> areas = udl::read_lef_areas(kit.lef);
    CHECK(areas.at("sg13g2_inv_1") == Catch::Approx(5.4432).margin(1e-9));
    CHECK(areas.at("sg13g2_nor2_1") == Catch::Approx(7.2576).margin(1e-9));
    CHECK(areas.count("CatenaDesignType") == 0);

    fs::path cases = case_file("kit");
    CHECK_THROWS_WITH(udl::read_lef_areas(cases / "bad_size.lef"), ContainsSubstring("bad_size.lef:7"));
    CHECK_THROWS_WITH(udl::read_lef_areas(cases / "missing.lef"), ContainsSubstring("missing.lef"));
}

TEST_CASE("ngspice version", "[kit]")
{
    std::string version = udl::ngspice_version("", "ngspice");
    CHECK_THAT(version, ContainsSubstring("ngspice-"));
    CHECK(version == udl::ngspice_version("env OMP_NUM_THREADS=1", "ngspice"));

    CHECK_THROWS_WITH(udl::ngspice_version("", "udl-no-such-ngspice"), ContainsSubstring("udl-no-such-ngspice"));
    CHECK_THROWS_WITH(udl::ngspice_version("udl-no-such-launcher", "ngspice"),
                      ContainsSubstring("udl-no-such-launcher"));
    CHECK_THROWS_WITH(udl::ngspice_version("", "false"), ContainsSubstring("false --version"));
    CHECK_THROWS_WITH(udl::ngspice_version("", "echo"), ContainsSubstring("ngspice-"));
}

TEST_CASE("kit digest", "[kit]")
{
    udl::Kit kit = udl::find_kit(kit_config(pdk_root()));
    std::string version = "** ngspice-45 : Circuit level simulation program";
    std::string digest = udl::kit_digest(kit, version);
    CHECK(digest.size() == 64);
    CHECK(digest != udl::kit_digest(kit, "** ngspice-44 : Circuit level simulation program"));

    KitCopy copy(kit);
    udl::Kit copied = udl::find_kit(kit_config(copy.root));
    CHECK(udl::kit_digest(copied, version) == digest);

    std::ofstream(copied.netlist, std::ios::app) << "* edited\n";
    CHECK(udl::kit_digest(copied, version) != digest);
}

TEST_CASE("sha-256 of a known string", "[kit]")
{
    CHECK(udl::sha256_hex("abc") == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}
