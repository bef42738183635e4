#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "kit/netlist.hpp"
#include "spice/job.hpp"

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
Job capacitance_job(const Subckt& cell, const Corner& corner, const DeckSettings& settings);

// capacitance.sp input ramp
constexpr double ramp_seconds = 100e-12;

}
