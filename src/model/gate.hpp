#pragma once

#include <map>
#include <vector>

#include "config/config.hpp"
#include "model/model.hpp"
#include "spice/decks.hpp"
#include "spice/job.hpp"

namespace udl {

// measured gate current against the voltage across the gate oxide, A into or out of the gate
struct GateLaw {
    std::vector<double> volts;           // from 0 up to VDD in equal steps
    std::vector<double> on;              // the whole device at |vgs| = volts, drain, source and bulk together
    std::vector<double> off;             // at vgs 0 and |vgd| = volts, the drain edge alone

    // log-linear between the points, linear from 0 to the first
    double on_at(double volts) const;
    double off_at(double volts) const;
};

constexpr int gate_steps = 12;

// every geometry in one deck, kind gate_sweep: a row per device and family ("on", "off") holding ig_k at
// k * VDD / gate_steps
Job gate_sweep_job(const std::vector<SweptDevice>& devices, const Corner& corner, const DeckSettings& settings);

// throws Error naming the corner and device of a missing row or value
std::map<DeviceKey, GateLaw> read_gate_sweep(const std::vector<SweptDevice>& devices, const Corner& corner,
                                             const std::vector<Row>& rows);

}
