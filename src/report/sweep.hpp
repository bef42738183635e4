#pragma once

#include <cstddef>
#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace udl {

// model range of the kit's devices, degC
constexpr double model_coldest = -40;
constexpr double model_hottest = 125;
bool extrapolated(double temperature);   // outside the model range

// the sweep temperatures, degC
const std::vector<double>& sweep_temperatures();

struct SweepPoint {
    double temperature = 0;              // degC
    bool ok = false;
    double power = 0;                    // W, when ok
    std::string error;                   // why the point is missing
    std::string miss;                    // why the point at the corner's own temperature disagrees with the Liberty
};

struct SweepState {
    std::string when;                    // every input named
    std::vector<SweepPoint> points;      // in temperature order
};

// one cell at one corner's section and supply
struct CellSweep {
    std::string cell;
    std::string corner;
    double vdd = 0;
    double corner_temperature = 0;       // degC
    std::vector<SweepState> states;      // index order
};

// highest and lowest state power at the corner's temperature, or else at the hottest temperature
// where every state has a point; the first index wins a tie
std::pair<std::size_t, std::size_t> sweep_worst_least(const CellSweep& sweep);

// gnuplot script that draws the sweep into svg
std::string plot_script(const CellSweep& sweep, const std::filesystem::path& svg);

// runs gnuplot on the script in folder, throws Error naming the script and gnuplot's message
void draw_plot(const CellSweep& sweep, const std::filesystem::path& svg, const std::string& gnuplot = "gnuplot");

// the temperature sweep_worst_least ranks at, throws Error when no temperature has every state
double ranking_temperature(const CellSweep& sweep);

// the sweep temperatures and the corner's own, once each and in order
std::vector<double> corner_sweep_temperatures(double corner_temperature);

// a judged sweep and its plot, for the datasheet
struct SweepResult {
    CellSweep sweep;
    std::filesystem::path plot;          // empty when it was not drawn
    std::string plot_error;
};

}
