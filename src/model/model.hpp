#pragma once

#include <string>
#include <vector>

#include "kit/netlist.hpp"

namespace udl {

// I = ioff * 10^((vgs + eta * (vds - vdd) - k_gamma * vsb) / swing) * (1 - exp(-vds / vt)),
// with vsg, vsd and vbs in place of vgs, vds and vsb for pMOS
struct DeviceFit {
    DeviceKey key;
    bool ok = false;
    std::string error;           // why there are no parameters
    double vdd = 0;              // V
    double temperature = 0;      // degC
    double ioff = 0;             // A at vgs 0, vds vdd, vsb 0
    double swing = 0;            // V per decade
    double eta = 0;
    double k_gamma = 0;
    double residual = 0;         // rms error of log10(I)
    int points = 0;
    double gate_on = 0;          // A into the gate at |vgs| vdd, vds 0
    double gate_off = 0;         // A into the gate at |vgd| vdd, vgs 0
};

// thermal voltage at a temperature in degC
double thermal_voltage(double temperature);

// subthreshold current of the fitted law, magnitudes in the device's own sense (vgs, vds, vsb for nMOS,
// vsg, vsd, vbs for pMOS); without the factor it is the lecture's form
double subthreshold_current(const DeviceFit& fit, double vgs, double vds, double vsb, bool drain_factor = true);

}
