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

// One job per cell and corner; each loops over every state in one control script.
//
// leakage.sp     @row cell corner temp state=N  i_<SOURCE> (ngspice branch current, A)  v_<NET> (V)
//                sources are VDD, VSS and every input; nets are the outputs and inner nets
// logic.sp       @row cell corner state=N  v_<OUT>, v_<OUT>_up, v_<OUT>_down (1 Mohm to VDD, to VSS)
// capacitance.sp @row cell corner pin=P side=N  q_rise q_fall (C, integral of the pin source's branch current)
//                and steps (time points of the transient, checked against Limits::max_steps)
//                side is the state index with the pin's own bit clear
Job leakage_job(const Subckt& cell, const Corner& corner, const DeckSettings& settings);
// the same deck over several temperatures (kind leakage_sweep), kept apart so a failed point spares the Liberty
Job leakage_sweep_job(const Subckt& cell, const Corner& corner, const std::vector<double>& temperatures,
                      const DeckSettings& settings);
Job logic_job(const Subckt& cell, const Corner& corner, const DeckSettings& settings);
Job capacitance_job(const Subckt& cell, const Corner& corner, const DeckSettings& settings);

// input ramp of capacitance.sp: edges start at 0.5 ns (rise) and 2.5 ns (fall), 100 ps long,
// each integrated over 2 ns
constexpr double ramp_seconds = 100e-12;

}
