#include "report/sweep.hpp"

#include <algorithm>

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

}
