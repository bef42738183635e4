#include "model/model.hpp"

#include <cmath>

#include "common/error.hpp"

namespace udl {

namespace {

constexpr double boltzmann_over_charge = 8.617333262e-5;   // V/K
constexpr double zero_celsius = 273.15;                    // K

}

double thermal_voltage(double temperature)
{
    double kelvin = temperature + zero_celsius;
    if (!std::isfinite(kelvin) || !(kelvin > 0))
        throw Error("thermal voltage: " + std::to_string(temperature) + " degC is not a temperature");
    return boltzmann_over_charge * kelvin;
}

double subthreshold_current(const DeviceFit& fit, double vgs, double vds, double vsb, bool drain_factor)
{
    if (!fit.ok)
        throw Error(fit.key.name() + " has no fitted parameters" + (fit.error.empty() ? "" : ": " + fit.error));
    double exponent = (vgs + fit.eta * (vds - fit.vdd) - fit.k_gamma * vsb) / fit.swing;
    double current = fit.ioff * std::pow(10.0, exponent);
    if (drain_factor)
        current *= -std::expm1(-vds / thermal_voltage(fit.temperature));
    return current;
}

}
