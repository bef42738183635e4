#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace udl {

struct Corner {
    std::string name;        // e.g. typ_1p20V_25C
    std::string section;     // mos_tt
    double vdd = 0;          // V
    double temperature = 0;  // degC
    std::string no_kit_reference;  // why no kit Liberty
    int line = 0;            // line of the [[corner]] table
};

struct Limits {
    int itl1 = 200;          // dc iterations
    int itl2 = 100;          // dc transfer iterations
    int itl4 = 50;           // transient iterations per time point
    int max_steps = 200000;  // time points per transient
};

struct Config {
    std::filesystem::path file;            // udleaksheet.toml
    std::filesystem::path pdk_root;        // from $PDK_ROOT
    std::string kit = "ihp-sg13g2";
    std::vector<std::string> cells;
    std::vector<int> cell_lines;           // line of each cell
    std::vector<Corner> corners;
    int jobs = 2;
    std::filesystem::path build = "build";
    std::filesystem::path cache = "build/cache";
    bool use_cache = true;
    std::string launcher;                  // e.g. "srun --ntasks=1 --cpus-per-task=1"
    std::string ngspice = "ngspice";
    std::string yosys = "yosys";
    std::string sta = "sta";               // OpenSTA
    Limits limits;

    const Corner& corner(const std::string& name) const;  // throws on an unknown name
    const Corner* find_corner(const std::string& name) const;
};

// reads the file and $PDK_ROOT
Config load_config(const std::filesystem::path& file);
Config parse_config(const std::string& text, const std::filesystem::path& file, const std::string& pdk_root);

}
