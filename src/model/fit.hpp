#pragma once

#include <vector>

#include "config/config.hpp"
#include "model/model.hpp"
#include "spice/decks.hpp"
#include "spice/job.hpp"

namespace udl {

// one bias of the device sweep in the device's own sense, so a pMOS has vsg, vsd and vbs and mirrored currents
struct DevicePoint {
    double vgs = 0, vds = 0, vsb = 0;    // V
    double ids = 0;                      // A, PSP's channel current
    double drain = 0;                    // A into the drain from its source, which adds igd and the junction
};

struct DeviceSweep {
    DeviceKey key;
    std::vector<DevicePoint> points;
    double gate_on = 0;                  // A into the gate
    double gate_off = 0;
};

// rows of one device_sweep job; throws Error naming the corner and device of a missing row or value
std::vector<DeviceSweep> read_device_sweep(const std::vector<SweptDevice>& devices, const Corner& corner,
                                           const std::vector<Row>& rows);

// Ioff is the measured ids at vgs 0, vds vdd and vsb 0, and swing, eta and k_gamma are fitted by least squares
// on log10 of ids over the drain factor, through that point. A failed fit has ok false and an error.
DeviceFit fit_device(const DeviceSweep& sweep, double vdd, double temperature);

// read and fit; a device whose fit fails keeps ok false and its error
std::vector<DeviceFit> fit_devices(const std::vector<SweptDevice>& devices, const Corner& corner,
                                   const std::vector<Row>& rows);

}
