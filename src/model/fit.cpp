#include "model/fit.hpp"

#include <cmath>
#include <map>
#include <utility>

#include <Eigen/Dense>
#include <fmt/format.h>

#include "common/error.hpp"
#include "spice/render.hpp"

namespace udl {

namespace {

constexpr double same_volts = 1e-6;

std::string bias(const DevicePoint& point)
{
    return fmt::format("vgs {} V vds {} V vsb {} V", spice_number(point.vgs), spice_number(point.vds),
                       spice_number(point.vsb));
}

DeviceFit failed(DeviceFit fit, const std::string& error)
{
    fit.ok = false;
    fit.error = error;
    fit.ioff = fit.swing = fit.eta = fit.k_gamma = fit.residual = 0;
    return fit;
}

double value(const Row& row, const std::string& name, const std::string& where)
{
    auto found = row.values.find(name);
    if (found == row.values.end())
        throw Error(where + ": value " + name + " is missing");
    if (!std::isfinite(found->second))
        throw Error(where + ": value " + name + " is not finite");
    return found->second;
}

}

std::vector<DeviceSweep> read_device_sweep(const std::vector<SweptDevice>& devices, const Corner& corner,
                                           const std::vector<Row>& rows)
{
    const DeviceGrid grid = device_grid(corner.vdd);

    std::map<std::pair<std::string, std::string>, const Row*> by_point;
    for (const Row& row : rows) {
        auto tag = [&](const char* key) {
            auto found = row.tags.find(key);
            return found == row.tags.end() ? std::string() : found->second;
        };
        if (tag("corner") != corner.name)
            continue;
        auto key = std::make_pair(tag("device"), tag("point"));
        if (by_point.count(key))
            throw Error(fmt::format("device_sweep {}: device {} point {} appears twice (output lines {} and {})",
                                    corner.name, key.first, key.second, by_point[key]->line, row.line));
        by_point[key] = &row;
    }

    std::vector<DeviceSweep> sweeps;
    for (const SweptDevice& device : devices) {
        const std::string tag = device_tag(device.key);
        const double sign = device.key.type == 'p' ? -1 : 1;
        auto row_of = [&](const std::string& point, const std::string& what) -> std::pair<const Row&, std::string> {
            std::string where = fmt::format("device_sweep {} device {} {}", corner.name, device.key.name(), what);
            auto found = by_point.find({tag, point});
            if (found == by_point.end())
                throw Error(where + ": row is missing");
            return {*found->second, where};
        };

        DeviceSweep sweep;
        sweep.key = device.key;
        for (std::size_t j = 0; j < grid.vds.size(); ++j)
            for (std::size_t m = 0; m < grid.vsb.size(); ++m) {
                auto [row, where] = row_of(std::to_string(j * grid.vsb.size() + m),
                                           fmt::format("at vds {} V vsb {} V", spice_number(grid.vds[j]),
                                                       spice_number(grid.vsb[m])));
                for (std::size_t i = 0; i < grid.vgs.size(); ++i) {
                    DevicePoint point;
                    point.vgs = grid.vgs[i];
                    point.vds = grid.vds[j];
                    point.vsb = grid.vsb[m];
                    point.ids = value(row, "ids_" + std::to_string(i), where);
                    point.drain = sign * value(row, "id_" + std::to_string(i), where);
                    sweep.points.push_back(point);
                }
            }
        auto gate = [&](const std::string& bias) {
            auto [row, where] = row_of(bias, "gate current " + bias);
            return sign * value(row, "ig", where);
        };
        sweep.gate_on = gate("on");
        sweep.gate_off = gate("off");
        sweeps.push_back(std::move(sweep));
    }
    return sweeps;
}

DeviceFit fit_device(const DeviceSweep& sweep, double vdd, double temperature)
{
    DeviceFit fit;
    fit.key = sweep.key;
    fit.vdd = vdd;
    fit.temperature = temperature;
    fit.points = static_cast<int>(sweep.points.size());
    fit.gate_on = sweep.gate_on;
    fit.gate_off = sweep.gate_off;
    if (!std::isfinite(vdd) || !(vdd > 0))
        return failed(fit, fmt::format("VDD {} V is not positive", vdd));
    if (!std::isfinite(temperature) || !(temperature > -273.15))
        return failed(fit, fmt::format("{} degC is not a temperature", temperature));
    const double vt = thermal_voltage(temperature);

    // log10 of ids without the drain factor
    const DevicePoint* anchor = nullptr;
    std::vector<double> level;
    for (const DevicePoint& point : sweep.points) {
        if (!std::isfinite(point.vgs) || !std::isfinite(point.vds) || !std::isfinite(point.vsb))
            return failed(fit, "a sweep point has a bias that is not finite");
        if (!(point.vds > 0))
            return failed(fit, fmt::format("at {} the drain is not above the source", bias(point)));
        if (!std::isfinite(point.ids) || !(point.ids > 0))
            return failed(fit, fmt::format("ids at {} is {:.6g} A, not a positive current", bias(point), point.ids));
        level.push_back(std::log10(point.ids / -std::expm1(-point.vds / vt)));
        if (std::fabs(point.vgs) < same_volts && std::fabs(point.vsb) < same_volts &&
            std::fabs(point.vds - vdd) < same_volts && !anchor)
            anchor = &point;
    }
    if (!anchor)
        return failed(fit, fmt::format("no sweep point at vgs 0 V vds {} V vsb 0 V, where Ioff is defined",
                                       spice_number(vdd)));
    const double ioff_level = level[static_cast<std::size_t>(anchor - sweep.points.data())];

    // level - ioff_level = (vgs + eta (vds - vdd) - k_gamma vsb) / swing, linear in 1/swing, eta/swing and
    // k_gamma/swing
    const Eigen::Index unknowns = 3;
    const Eigen::Index count = static_cast<Eigen::Index>(sweep.points.size());
    if (count - 1 < unknowns)
        return failed(fit, fmt::format("{} points besides Ioff's are fewer than the {} unknowns", count - 1,
                                       unknowns));
    Eigen::MatrixXd design(count, unknowns);
    Eigen::VectorXd measured(count);
    for (Eigen::Index r = 0; r < count; ++r) {
        const DevicePoint& point = sweep.points[static_cast<std::size_t>(r)];
        design(r, 0) = point.vgs;
        design(r, 1) = point.vds - vdd;
        design(r, 2) = point.vsb;
        measured(r) = level[static_cast<std::size_t>(r)] - ioff_level;
    }
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> solver(design);
    if (solver.rank() < unknowns)
        return failed(fit, fmt::format("the points do not vary vgs, vds and vsb independently (rank {} of {})",
                                       solver.rank(), unknowns));
    Eigen::VectorXd slope = solver.solve(measured);
    Eigen::VectorXd error = design * slope - measured;

    fit.ioff = anchor->ids;
    fit.swing = 1 / slope(0);
    fit.eta = slope(1) / slope(0);
    fit.k_gamma = -slope(2) / slope(0);
    fit.residual = std::sqrt(error.squaredNorm() / static_cast<double>(count));
    if (!std::isfinite(fit.swing) || !std::isfinite(fit.eta) || !std::isfinite(fit.k_gamma) ||
        !std::isfinite(fit.residual))
        return failed(fit, "the fit gives a value that is not finite");
    if (!(fit.swing > 0))
        return failed(fit, fmt::format("the fitted swing {:.6g} V per decade is not positive", fit.swing));
    fit.ok = true;
    return fit;
}

std::vector<DeviceFit> fit_devices(const std::vector<SweptDevice>& devices, const Corner& corner,
                                   const std::vector<Row>& rows)
{
    std::vector<DeviceFit> fits;
    for (const DeviceSweep& sweep : read_device_sweep(devices, corner, rows))
        fits.push_back(fit_device(sweep, corner.vdd, corner.temperature));
    return fits;
}

}
