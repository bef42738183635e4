#pragma once

#include <filesystem>
#include <map>
#include <string>

#include "liberty/tree.hpp"

namespace udl {

struct Config;

struct Kit {
    std::filesystem::path root;        // $PDK_ROOT/ihp-sg13g2
    std::filesystem::path spiceinit;   // libs.tech/ngspice/.spiceinit
    std::filesystem::path models;      // libs.tech/ngspice/models
    std::filesystem::path osdi;        // libs.tech/ngspice/osdi
    std::filesystem::path netlist;     // libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    std::filesystem::path lef;         // libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
    std::filesystem::path liberty;     // libs.ref/sg13g2_stdcell/lib
    std::filesystem::path verilog;     // libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v

    std::filesystem::path typical_liberty() const;                        // sg13g2_stdcell_typ_1p20V_25C.lib
    std::filesystem::path corner_liberty(const std::string& corner) const;  // may not exist
};

// checks every path above
Kit find_kit(const Config& config);

// a Liberty of the kit, every number checked, so a garbled one stops the run before anything is written
Group read_kit_liberty(const std::filesystem::path& file);

// cell area in um2
std::map<std::string, double> read_lef_areas(const std::filesystem::path& file);

// version line through the launcher
std::string ngspice_version(const std::string& launcher, const std::string& ngspice);

// sha-256 of .spiceinit, models/*, osdi/*, the stdcell netlist and the version line
std::string kit_digest(const Kit& kit, const std::string& version);

}
