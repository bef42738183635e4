#include "report/sweep.hpp"

#include <algorithm>

#include "common/error.hpp"

namespace udl {

bool extrapolated(double temperature)
{
    return !(temperature >= model_coldest && temperature <= model_hottest);
}

const std::vector<double>& sweep_temperatures()
{
    static const std::vector<double> temperatures{-55, -40, 0, 25, 55, 85, 105, 125, 150};
    return temperatures;
}

std::vector<double> corner_sweep_temperatures(double corner_temperature)
{
    std::vector<double> temperatures = sweep_temperatures();
    if (std::find(temperatures.begin(), temperatures.end(), corner_temperature) == temperatures.end()) {
        temperatures.push_back(corner_temperature);
        std::sort(temperatures.begin(), temperatures.end());
    }
    return temperatures;
}

double ranking_temperature(const CellSweep& sweep)
{
    auto whole = [&](double temperature) {
        for (const SweepState& state : sweep.states) {
            auto point = std::find_if(state.points.begin(), state.points.end(),
                                      [&](const SweepPoint& candidate) { return candidate.temperature == temperature; });
            if (point == state.points.end() || !point->ok)
                return false;
        }
        return !sweep.states.empty();
    };
    if (whole(sweep.corner_temperature))
        return sweep.corner_temperature;
    if (!sweep.states.empty())
        for (auto point = sweep.states.front().points.rbegin(); point != sweep.states.front().points.rend(); ++point)
            if (whole(point->temperature))
                return point->temperature;
    throw Error(sweep.cell + " at " + sweep.corner + ": no temperature of the sweep has a point in every state");
}

}
