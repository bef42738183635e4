#include "model/gate.hpp"

#include <cmath>

#include <fmt/format.h>

#include "common/error.hpp"
#include "spice/render.hpp"

namespace udl {

namespace {

using kainjow::mustache::data;
using kainjow::mustache::list;
using kainjow::mustache::object;

const char* const families[] = {"on", "off"};

double interpolated(const std::vector<double>& volts, const std::vector<double>& amps, double at)
{
    if (volts.size() < 2 || volts.size() != amps.size())
        throw Error("a gate law needs two points or more");
    at = std::fabs(at);
    std::size_t upper = 1;
    while (upper + 1 < volts.size() && volts[upper] < at)
        ++upper;
    const double x0 = volts[upper - 1], x1 = volts[upper];
    const double y0 = std::fabs(amps[upper - 1]), y1 = std::fabs(amps[upper]);
    const double share = (at - x0) / (x1 - x0);
    if (y0 > 0 && y1 > 0)
        return y0 * std::pow(y1 / y0, share);
    return y0 + share * (y1 - y0);
}

}

double GateLaw::on_at(double at) const
{
    return interpolated(volts, on, at);
}

double GateLaw::off_at(double at) const
{
    return interpolated(volts, off, at);
}

Job gate_sweep_job(const std::vector<SweptDevice>& devices, const Corner& corner, const DeckSettings& settings)
{
    if (devices.empty())
        throw Error(corner.name + ": the gate sweep has no devices");
    if (!(corner.vdd > 0))
        throw Error(corner.name + ": the gate sweep needs a positive VDD");

    data deck = swept_device_deck(devices, corner, settings,
                                  [](const std::string& index, const SweptDevice&) { return " vg" + index + "#branch"; });

    Job job;
    job.kind = "gate_sweep";
    job.cell = "devices";
    job.corner = corner.name;
    job.max_steps = settings.limits.max_steps;

    list sweeps;
    for (const char* family : families) {
        list rows;
        for (std::size_t k = 0; k < devices.size(); ++k) {
            const std::string index = std::to_string(k);
            const std::string tag = device_tag(devices[k].key);
            list values;
            ExpectedRow row;
            for (int step = 0; step <= gate_steps; ++step) {
                const std::string key = "ig_" + std::to_string(step);
                values.push_back(object{{"vector", "x" + index + "_" + family + "_" + std::to_string(step)},
                                        {"index", index},
                                        {"step", std::to_string(step)},
                                        {"key", key}});
                row.values.push_back(key);
            }
            rows.push_back(object{{"tag", tag}, {"values", values}});
            row.tags = {{"corner", corner.name}, {"point", family}, {"device", tag}};
            row.label = "device " + devices[k].key.name() + " gate current " + family;
            job.expected.push_back(row);
        }
        sweeps.push_back(object{{"family", family},
                                {"source", std::string(family) == "on" ? "vgate" : "vdrain"},
                                {"vdd", spice_number(corner.vdd)},
                                {"step", spice_number(corner.vdd / gate_steps)},
                                {"rows", rows}});
    }
    deck.set("families", sweeps);

    job.deck = render_template(settings.templates / "gate_sweep.sp", deck);
    return job;
}

std::map<DeviceKey, GateLaw> read_gate_sweep(const std::vector<SweptDevice>& devices, const Corner& corner,
                                             const std::vector<Row>& rows)
{
    std::map<DeviceKey, GateLaw> laws;
    for (const SweptDevice& device : devices) {
        const std::string tag = device_tag(device.key);
        GateLaw& law = laws[device.key];
        for (int step = 0; step <= gate_steps; ++step)
            law.volts.push_back(corner.vdd * step / gate_steps);
        for (const char* family : families) {
            const std::string where = fmt::format("gate_sweep {} device {} {}", corner.name, device.key.name(), family);
            const Row* found = nullptr;
            for (const Row& row : rows) {
                auto tag_of = [&](const char* key) {
                    auto entry = row.tags.find(key);
                    return entry == row.tags.end() ? std::string() : entry->second;
                };
                if (tag_of("corner") != corner.name || tag_of("point") != family || tag_of("device") != tag)
                    continue;
                if (found)
                    throw Error(fmt::format("{}: the row appears twice (output lines {} and {})", where, found->line,
                                            row.line));
                found = &row;
            }
            if (!found)
                throw Error(where + ": row is missing");
            std::vector<double>& amps = std::string(family) == "on" ? law.on : law.off;
            for (int step = 0; step <= gate_steps; ++step) {
                auto value = found->values.find("ig_" + std::to_string(step));
                if (value == found->values.end() || !std::isfinite(value->second))
                    throw Error(fmt::format("{}: ig_{} is missing or not finite", where, step));
                amps.push_back(std::fabs(value->second));
            }
        }
    }
    return laws;
}

}
