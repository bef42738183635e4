#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "kit/netlist.hpp"
#include "spice/job.hpp"
#include "spice/render.hpp"

namespace udl {

struct DeckSettings {
    std::filesystem::path templates = "templates";
    Limits limits;
    std::vector<unsigned> states;   // empty for every state
    bool split_states = false;      // benchmark: one deck per state
};

// per cell and corner
Job leakage_job(const Subckt& cell, const Corner& corner, const DeckSettings& settings);
// several temperatures, kind leakage_sweep
Job leakage_sweep_job(const Subckt& cell, const Corner& corner, const std::vector<double>& temperatures,
                      const DeckSettings& settings);
Job logic_job(const Subckt& cell, const Corner& corner, const DeckSettings& settings);

// one pin per job: an input over its side states, or an output over the states where it floats
Job capacitance_job(const Subckt& cell, const Corner& corner, const std::string& pin, const DeckSettings& settings,
                    const std::vector<unsigned>& floating = {});
// every input, then each output named in floating
std::vector<Job> capacitance_jobs(const Subckt& cell, const Corner& corner,
                                  const std::map<std::string, std::vector<unsigned>>& floating,
                                  const DeckSettings& settings);

// one geometry of the device sweep, placed with the parameters of its first instance in the cells
struct SweptDevice {
    DeviceKey key;
    std::string model;          // sg13_lv_nmos or sg13_lv_pmos
    std::string parameters;     // as in the cell, e.g. "w=740.00n l=130.00n ng=1 ad=2.516e-13 ..."
    std::string origin;         // e.g. "sg13g2_inv_1 XN0"
};

// corner, limits and every device placed once, for the device and gate sweeps; saved gives the vectors kept
// of device index k
kainjow::mustache::data swept_device_deck(const std::vector<SweptDevice>& devices, const Corner& corner,
                                          const DeckSettings& settings,
                                          const std::function<std::string(const std::string& index,
                                                                          const SweptDevice& device)>& saved);

// biases of the device sweep in the device's own sense (vsg, vsd and vbs for pMOS), V
struct DeviceGrid {
    double vgs_step = 0;
    std::vector<double> vgs;    // from 0 in vgs_step
    std::vector<double> vds;
    std::vector<double> vsb;
};

DeviceGrid device_grid(double vdd);

// distinct geometries of the named cells, in their first appearance order
std::vector<SweptDevice> swept_devices(const Netlist& netlist, const std::vector<std::string>& cells);

// row tag of a geometry, e.g. n_w0.74u_l0.13u_ng1
std::string device_tag(const DeviceKey& key);

// every geometry in one deck, kind device_sweep: a row per device, vds and vsb holding ids_k (PSP's channel
// current) and id_k (the drain source's branch current) for each vgs step k, and rows "on" and "off" holding ig,
// the gate source's branch current
Job device_sweep_job(const std::vector<SweptDevice>& devices, const Corner& corner, const DeckSettings& settings);

// capacitance.sp pin ramp
constexpr double ramp_seconds = 100e-12;

// times that hold the transient's steps small near each edge: a corner every spacing through the edge, then gaps
// growing by the factor growth until they reach widest
std::vector<double> edge_times(const std::vector<double>& starts, double edge, double spacing, double growth,
                               double widest, double stop);
// pwl of a source held at 0 V with a corner at each time
std::string corner_pwl(const std::vector<double>& times);

}
