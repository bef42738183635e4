#include "report/sweep.hpp"

namespace udl {

bool extrapolated(double temperature)
{
    return temperature < model_coldest || temperature > model_hottest;
}

const std::vector<double>& sweep_temperatures()
{
    static const std::vector<double> temperatures{-55, -40, 0, 25, 55, 85, 105, 125, 150};
    return temperatures;
}

}
