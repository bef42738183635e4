#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace udl {

struct Device {
    std::string name;        // e.g. XN0
    std::string model;       // sg13_lv_nmos
    char type = 'n';         // 'n' or 'p'
    std::string drain, gate, source, bulk;
    double w = 0, l = 0;     // m
    int ng = 1;
    int m = 1;
    int line = 0;
};

// one distinct device geometry of the characterised cells
struct DeviceKey {
    char type = 'n';             // 'n' or 'p'
    double w = 0, l = 0;         // m
    int ng = 1;

    std::string name() const;    // e.g. "n w=0.64u l=0.13u ng=1"
    bool operator<(const DeviceKey& other) const;
    bool operator==(const DeviceKey& other) const;
};

DeviceKey device_key(const Device& device);

struct Subckt {
    std::string name;
    std::vector<std::string> ports;     // netlist order
    std::vector<Device> devices;
    std::string text;                   // verbatim from the kit
    std::filesystem::path file;
    int line = 0;

    // a port that reaches only gates is an input
    std::vector<std::string> inputs;    // port order
    std::vector<std::string> outputs;
    std::string power = "VDD";
    std::string ground = "VSS";
};

struct Netlist {
    std::filesystem::path file;
    std::map<std::string, Subckt> cells;

    const Subckt& cell(const std::string& name) const;  // throws Error naming the file
};

Netlist read_netlist(const std::filesystem::path& file);
Netlist parse_netlist(const std::string& text, const std::filesystem::path& file);

}
