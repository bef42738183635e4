#pragma once

#include <filesystem>
#include <map>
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

// one pin per job: an input over its side states, or an output over the states where it floats
Job capacitance_job(const Subckt& cell, const Corner& corner, const std::string& pin, const DeckSettings& settings,
                    const std::vector<unsigned>& floating = {});
// every input, then each output named in floating
std::vector<Job> capacitance_jobs(const Subckt& cell, const Corner& corner,
                                  const std::map<std::string, std::vector<unsigned>>& floating,
                                  const DeckSettings& settings);

// capacitance.sp pin ramp
constexpr double ramp_seconds = 100e-12;

// times that hold the transient's steps small near each edge: a corner every spacing through the edge, then gaps
// growing by the factor growth until they reach widest
std::vector<double> edge_times(const std::vector<double>& starts, double edge, double spacing, double growth,
                               double widest, double stop);
// pwl of a source held at 0 V with a corner at each time
std::string corner_pwl(const std::vector<double>& times);

}
