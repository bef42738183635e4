#include "spice/decks.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <sstream>
#include <tuple>

#include "common/error.hpp"
#include "common/text.hpp"
#include "logic/logic.hpp"
#include "spice/render.hpp"

namespace udl {

namespace {

using kainjow::mustache::data;
using kainjow::mustache::list;
using kainjow::mustache::object;

constexpr double rise_start = 0.5e-9;
constexpr double fall_start = 2.5e-9;
constexpr double integration_window = 2e-9;
constexpr double step_seconds = 10e-12;
constexpr double edge_step = 5e-12;
constexpr double step_growth = 1.5;
constexpr double widest_step = 100e-12;
constexpr double pull_ohms = 1e6;
constexpr double vgs_step = 0.05;

const char* const operating_values[] = {"ids", "igs", "igd", "igb"};

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// the OSDI instance inside the kit's wrapper subcircuit, which names it after itself
std::string psp_instance(const std::string& path, const std::string& model)
{
    return "n." + lower(path) + ".n" + lower(model);
}

unsigned state_count(const Subckt& cell)
{
    if (cell.inputs.size() > 16)
        throw Error(at(cell.file.string(), cell.line) + ": " + cell.name + " has too many inputs to enumerate");
    return 1u << cell.inputs.size();
}

std::string joined(const std::vector<std::string>& words)
{
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

std::string subckt_text(const Subckt& cell)
{
    std::string text = cell.text;
    while (!text.empty() && (text.back() == '\n' || text.back() == '\r'))
        text.pop_back();
    if (text.empty())
        throw Error(at(cell.file.string(), cell.line) + ": " + cell.name + " has no subcircuit text");
    return text;
}

// inner nets, first appearance order
std::vector<std::string> inner_nets(const Subckt& cell)
{
    std::set<std::string> ports(cell.ports.begin(), cell.ports.end());
    std::vector<std::string> nets;
    for (const auto& device : cell.devices)
        for (const auto* net : {&device.drain, &device.gate, &device.source, &device.bulk})
            if (!ports.count(*net) && std::find(nets.begin(), nets.end(), *net) == nets.end())
                nets.push_back(*net);
    return nets;
}

data common_data(const Subckt& cell, const Corner& corner, const DeckSettings& settings)
{
    const std::string vdd = spice_number(corner.vdd);
    data deck;
    deck.set("cell", cell.name);
    deck.set("corner", corner.name);
    deck.set("section", corner.section);
    deck.set("itl1", std::to_string(settings.limits.itl1));
    deck.set("itl2", std::to_string(settings.limits.itl2));
    deck.set("itl4", std::to_string(settings.limits.itl4));
    deck.set("subckt", subckt_text(cell));
    deck.set("nodes", joined(cell.ports));
    deck.set("vdd", vdd);
    deck.set("temp", spice_number(corner.temperature));
    deck.set("power", cell.power);
    deck.set("ground", cell.ground);

    list sources;
    sources.push_back(object{{"source", "v" + cell.power}, {"port", cell.power}, {"initial", vdd}});
    sources.push_back(object{{"source", "v" + cell.ground}, {"port", cell.ground}, {"initial", "0"}});
    for (const auto& input : cell.inputs)
        sources.push_back(object{{"source", "v" + input}, {"port", input}, {"initial", "0"}});
    deck.set("sources", sources);
    return deck;
}

std::vector<unsigned> chosen_states(const Subckt& cell, const DeckSettings& settings)
{
    const unsigned count = state_count(cell);
    std::vector<unsigned> chosen;
    for (unsigned state = 0; state < count; ++state)
        if (settings.states.empty() ||
            std::find(settings.states.begin(), settings.states.end(), state) != settings.states.end())
            chosen.push_back(state);
    for (unsigned state : settings.states)
        if (state >= count)
            throw Error(cell.name + ": state " + std::to_string(state) + " is out of range");
    return chosen;
}

list state_list(const Subckt& cell, const Corner& corner, const DeckSettings& settings)
{
    list states;
    for (unsigned state : chosen_states(cell, settings)) {
        list levels;
        for (std::size_t i = 0; i < cell.inputs.size(); ++i)
            levels.push_back(object{{"source", "v" + cell.inputs[i]},
                                    {"level", level(state, i, cell.inputs.size()) ? spice_number(corner.vdd) : "0"}});
        states.push_back(object{{"state", std::to_string(state)}, {"levels", levels}});
    }
    return states;
}

std::string state_label(unsigned state, const Subckt& cell)
{
    return "state " + (cell.inputs.empty() ? std::to_string(state) : when_string(state, cell.inputs));
}

Job make_job(const std::string& kind, const Subckt& cell, const Corner& corner, const DeckSettings& settings,
             const data& deck)
{
    Job job;
    job.kind = kind;
    job.cell = cell.name;
    job.corner = corner.name;
    job.deck = render_template(settings.templates / (kind == "leakage_sweep" ? "leakage.sp" : kind + ".sp"), deck);
    job.max_steps = settings.limits.max_steps;
    return job;
}

Job leakage_deck(const std::string& kind, const Subckt& cell, const Corner& corner,
                 const std::vector<double>& temperatures, const DeckSettings& settings)
{
    if (temperatures.empty())
        throw Error(cell.name + " " + corner.name + ": leakage deck needs at least one temperature");
    data deck = common_data(cell, corner, settings);

    std::vector<std::string> values;
    for (const auto& port : {cell.power, cell.ground})
        values.push_back("i_" + port);
    for (const auto& input : cell.inputs)
        values.push_back("i_" + input);

    list nets;
    auto add_net = [&](const std::string& net, const std::string& probe) {
        nets.push_back(object{{"net", net}, {"probe", probe}, {"vector", "node_" + std::to_string(nets.size())}});
        values.push_back("v_" + net);
    };
    for (const auto& output : cell.outputs)
        add_net(output, output);
    for (const auto& net : inner_nets(cell))
        add_net(net, "xdut." + net);
    deck.set("nets", nets);

    // the sweep draws power only, so its many points leave the device values out
    list device_values;
    for (const auto& device : kind == "leakage" ? cell.devices : std::vector<Device>{})
        for (const char* quantity : operating_values) {
            std::string key = std::string(quantity) + "_" + device.name;
            device_values.push_back(object{{"vector", "device_" + std::to_string(device_values.size())},
                                           {"instance", psp_instance("xdut." + device.name, device.model)},
                                           {"quantity", quantity},
                                           {"key", key}});
            values.push_back(key);
        }
    deck.set("device_values", device_values);
    deck.set("states", state_list(cell, corner, settings));

    list temperature_list;
    for (double temperature : temperatures)
        temperature_list.push_back(object{{"temp", spice_number(temperature)}});
    deck.set("temperatures", temperature_list);

    Job job = make_job(kind, cell, corner, settings, deck);
    const bool sweep = kind == "leakage_sweep";
    for (double temperature : temperatures) {
        for (unsigned state : chosen_states(cell, settings)) {
            ExpectedRow row;
            row.tags = {{"cell", cell.name},
                        {"corner", corner.name},
                        {"temp", spice_number(temperature)},
                        {"state", std::to_string(state)}};
            row.values = values;
            row.label = (sweep ? "temp " + spice_number(temperature) + " " : "") + state_label(state, cell);
            job.expected.push_back(row);
        }
    }
    return job;
}

}

Job leakage_job(const Subckt& cell, const Corner& corner, const DeckSettings& settings)
{
    return leakage_deck("leakage", cell, corner, {corner.temperature}, settings);
}

Job leakage_sweep_job(const Subckt& cell, const Corner& corner, const std::vector<double>& temperatures,
                      const DeckSettings& settings)
{
    return leakage_deck("leakage_sweep", cell, corner, temperatures, settings);
}

Job logic_job(const Subckt& cell, const Corner& corner, const DeckSettings& settings)
{
    if (cell.outputs.empty())
        throw Error(at(cell.file.string(), cell.line) + ": " + cell.name + " has no output");
    data deck = common_data(cell, corner, settings);

    std::vector<std::string> values;
    list outputs;
    for (const auto& output : cell.outputs) {
        outputs.push_back(object{{"net", output}, {"index", std::to_string(outputs.size())},
                                 {"pull", spice_number(pull_ohms)}});
        for (const auto* suffix : {"", "_up", "_down"})
            values.push_back("v_" + output + suffix);
    }
    deck.set("outputs", outputs);
    deck.set("states", state_list(cell, corner, settings));

    Job job = make_job("logic", cell, corner, settings, deck);
    for (unsigned state : chosen_states(cell, settings)) {
        ExpectedRow row;
        row.tags = {{"cell", cell.name}, {"corner", corner.name}, {"state", std::to_string(state)}};
        row.values = values;
        row.label = state_label(state, cell);
        job.expected.push_back(row);
    }
    return job;
}

Job capacitance_job(const Subckt& cell, const Corner& corner, const std::string& pin, const DeckSettings& settings,
                    const std::vector<unsigned>& floating)
{
    const std::string where = at(cell.file.string(), cell.line) + ": " + cell.name;
    if (cell.inputs.empty())
        throw Error(where + " has no input");
    const unsigned count = state_count(cell);
    const std::size_t n = cell.inputs.size();
    const auto input = std::find(cell.inputs.begin(), cell.inputs.end(), pin);
    const bool is_input = input != cell.inputs.end();
    const bool is_output = std::find(cell.outputs.begin(), cell.outputs.end(), pin) != cell.outputs.end();
    if (!is_input && !is_output)
        throw Error(where + " has no input or output " + pin);

    // input sides, or the output's Z states
    std::vector<unsigned> states;
    if (is_input) {
        if (!floating.empty())
            throw Error(where + ": input " + pin + " is measured in its side states, not in a list of states");
        states = sides_of(static_cast<std::size_t>(input - cell.inputs.begin()), n);
    } else {
        if (floating.empty())
            throw Error(where + ": output " + pin + " is driven in every state, so it has no driver-off capacitance");
        for (unsigned state : floating) {
            if (state >= count)
                throw Error(where + ": state " + std::to_string(state) + " of output " + pin + " is out of range");
            if (std::find(states.begin(), states.end(), state) != states.end())
                throw Error(where + ": state " + std::to_string(state) + " of output " + pin + " is listed twice");
            states.push_back(state);
        }
    }

    data deck = common_data(cell, corner, settings);
    const std::string vdd = spice_number(corner.vdd);
    const std::string ramp = "pwl(0 0 " + spice_number(rise_start) + " 0 " + spice_number(rise_start + ramp_seconds) +
                             " " + vdd + " " + spice_number(fall_start) + " " + vdd + " " +
                             spice_number(fall_start + ramp_seconds) + " 0)";
    const double stop = fall_start + integration_window;

    std::vector<ExpectedRow> expected;
    list copies;
    for (unsigned state : states) {
        const std::string copy = "c" + std::to_string(copies.size());

        std::vector<std::string> nodes;
        for (const auto& port : cell.ports)
            nodes.push_back(port == cell.power || port == cell.ground ? port : port + "_" + copy);

        list drives;
        for (std::size_t i = 0; i < n; ++i) {
            std::string value = cell.inputs[i] == pin ? ramp : "dc " + (level(state, i, n) ? vdd : std::string("0"));
            drives.push_back(object{{"source", "v" + cell.inputs[i] + "_" + copy},
                                    {"node", cell.inputs[i] + "_" + copy},
                                    {"value", value}});
        }
        if (is_output)
            drives.push_back(object{{"source", "v" + pin + "_" + copy}, {"node", pin + "_" + copy}, {"value", ramp}});

        copies.push_back(object{{"copy", copy},
                                {"pin", pin},
                                {"side", std::to_string(state)},
                                {"nodes", joined(nodes)},
                                {"drives", drives},
                                {"pin_source", "v" + pin + "_" + copy}});

        ExpectedRow row;
        row.tags = {{"cell", cell.name}, {"corner", corner.name}, {"pin", pin}, {"side", std::to_string(state)}};
        row.values = {"q_rise", "q_fall", "steps"};
        row.label = "pin " + pin;
        if (is_output)
            row.label += " state " + when_string(state, cell.inputs);
        else if (n > 1)
            row.label += " side " + side_when(state, static_cast<std::size_t>(input - cell.inputs.begin()),
                                              cell.inputs);
        expected.push_back(row);
    }
    deck.set("copies", copies);
    deck.set("step", spice_number(step_seconds));
    deck.set("max_step", spice_number(widest_step));
    std::vector<double> edges = edge_times({rise_start, fall_start}, ramp_seconds, edge_step, step_growth, widest_step,
                                           stop);
    deck.set("edges", corner_pwl(edges));
    deck.set("stop", spice_number(stop));
    deck.set("rise_from", spice_number(rise_start));
    deck.set("rise_to", spice_number(rise_start + integration_window));
    deck.set("fall_from", spice_number(fall_start));
    deck.set("fall_to", spice_number(stop));

    Job job = make_job("capacitance", cell, corner, settings, deck);
    job.expected = expected;
    return job;
}

std::vector<Job> capacitance_jobs(const Subckt& cell, const Corner& corner,
                                  const std::map<std::string, std::vector<unsigned>>& floating,
                                  const DeckSettings& settings)
{
    std::vector<Job> jobs;
    for (const auto& input : cell.inputs)
        jobs.push_back(capacitance_job(cell, corner, input, settings));
    for (const auto& [output, states] : floating) {
        if (std::find(cell.outputs.begin(), cell.outputs.end(), output) == cell.outputs.end())
            throw Error(at(cell.file.string(), cell.line) + ": " + cell.name + " has no output " + output);
        jobs.push_back(capacitance_job(cell, corner, output, settings, states));
    }
    return jobs;
}

std::vector<double> edge_times(const std::vector<double>& starts, double edge, double spacing, double growth,
                               double widest, double stop)
{
    if (!(spacing > 0) || !(growth > 1) || !(widest >= spacing) || !std::isfinite(widest) || !(edge >= 0))
        throw Error("edge times need a positive spacing, a growth above 1 and a widest gap of at least the spacing");
    std::vector<double> times;
    for (double start : starts) {
        for (int k = 0; k * spacing < edge - 1e-6 * spacing; ++k)
            times.push_back(start + k * spacing);
        double time = start + edge;
        times.push_back(time);
        for (double gap = spacing; gap < widest; gap *= growth) {
            time += gap;
            times.push_back(time);
        }
    }

    // corners of overlapping edges closer than half the spacing merge, so the printed times stay apart
    std::sort(times.begin(), times.end());
    std::vector<double> kept;
    for (double time : times)
        if (time > 0 && time < stop && (kept.empty() || time - kept.back() >= spacing / 2))
            kept.push_back(time);
    return kept;
}

std::string corner_pwl(const std::vector<double>& times)
{
    std::string text = "0 0";
    for (double time : times)
        text += " " + spice_number(time) + " 0";
    return text;
}

namespace {

// the words after the model on the device's own line, continuations joined
std::string instance_parameters(const Subckt& cell, const Device& device)
{
    std::vector<std::string> lines = text_lines(cell.text);
    for (std::size_t i = 0; i < lines.size(); ++i) {
        std::istringstream first(lines[i]);
        std::string name;
        if (!(first >> name) || lower(name) != lower(device.name))
            continue;
        std::string statement = lines[i];
        for (std::size_t next = i + 1; next < lines.size(); ++next) {
            std::string lead = trim(lines[next]);
            if (lead.empty() || lead[0] == '*')
                continue;
            if (lead[0] != '+')
                break;
            statement += " " + lead.substr(1);
        }

        std::istringstream words(statement);
        std::vector<std::string> kept;
        std::string word;
        bool after_model = false;
        while (words >> word) {
            if (after_model)
                kept.push_back(word);
            else if (lower(word) == lower(device.model))
                after_model = true;
        }
        if (!after_model || kept.empty())
            break;
        return joined(kept);
    }
    throw Error(at(cell.file.string(), device.line) + ": " + cell.name + " device " + device.name +
                " has no parameters after its model " + device.model);
}

}

DeviceGrid device_grid(double vdd)
{
    if (!(vdd > 0.1) || !std::isfinite(vdd))
        throw Error("device sweep: VDD " + std::to_string(vdd) + " V is too low for the sweep's drain steps");
    DeviceGrid grid;
    grid.vgs_step = vgs_step;
    grid.vgs = {0, 0.05, 0.1, 0.15, 0.2, 0.25};
    grid.vds = {0.005, 0.01, 0.025, 0.05, 0.1, vdd / 3, 2 * vdd / 3, vdd};
    grid.vsb = {0, 0.1, 0.2, 0.3, 0.4};
    return grid;
}

std::vector<SweptDevice> swept_devices(const Netlist& netlist, const std::vector<std::string>& cells)
{
    std::vector<SweptDevice> devices;
    for (const auto& name : cells) {
        const Subckt& cell = netlist.cell(name);
        for (const auto& device : cell.devices) {
            DeviceKey key = device_key(device);
            auto known = std::find_if(devices.begin(), devices.end(),
                                      [&](const SweptDevice& swept) { return swept.key == key; });
            if (known != devices.end())
                continue;
            if (device.m != 1)
                throw Error(at(cell.file.string(), device.line) + ": " + cell.name + " device " + device.name +
                            " has m=" + std::to_string(device.m) + ", and the sweep places single devices");
            devices.push_back({key, device.model, instance_parameters(cell, device), cell.name + " " + device.name});
        }
    }
    return devices;
}

std::string device_tag(const DeviceKey& key)
{
    return std::string(1, key.type) + "_w" + spice_number(key.w * 1e6) + "u_l" + spice_number(key.l * 1e6) +
           "u_ng" + std::to_string(key.ng);
}

data swept_device_deck(const std::vector<SweptDevice>& devices, const Corner& corner, const DeckSettings& settings,
                       const std::function<std::string(const std::string& index, const SweptDevice& device)>& saved)
{
    data deck;
    deck.set("corner", corner.name);
    deck.set("section", corner.section);
    deck.set("itl1", std::to_string(settings.limits.itl1));
    deck.set("itl2", std::to_string(settings.limits.itl2));
    deck.set("itl4", std::to_string(settings.limits.itl4));
    deck.set("temp", spice_number(corner.temperature));

    list placed;
    std::string vectors;
    for (std::size_t k = 0; k < devices.size(); ++k) {
        const SweptDevice& device = devices[k];
        if (device.key.type != 'n' && device.key.type != 'p')
            throw Error(corner.name + ": device " + device.origin + " is neither nMOS nor pMOS");
        const std::string index = std::to_string(k);
        placed.push_back(object{{"index", index},
                                {"side", std::string(1, device.key.type)},
                                {"model", device.model},
                                {"parameters", device.parameters},
                                {"label", device.key.name()},
                                {"origin", device.origin}});
        vectors += saved(index, device);
    }
    deck.set("devices", placed);
    deck.set("saved", vectors);
    return deck;
}

Job device_sweep_job(const std::vector<SweptDevice>& devices, const Corner& corner, const DeckSettings& settings)
{
    if (devices.empty())
        throw Error(corner.name + ": the device sweep has no devices");
    const DeviceGrid grid = device_grid(corner.vdd);

    data deck = swept_device_deck(devices, corner, settings, [](const std::string& index, const SweptDevice& device) {
        return " vd" + index + "#branch vg" + index + "#branch @" + psp_instance("x" + index, device.model) + "[ids]";
    });
    deck.set("vgs_start", spice_number(grid.vgs.front()));
    deck.set("vgs_stop", spice_number(grid.vgs.back()));
    deck.set("vgs_step", spice_number(grid.vgs_step));

    Job job;
    job.kind = "device_sweep";
    job.cell = "devices";
    job.corner = corner.name;
    job.max_steps = settings.limits.max_steps;

    // one dc sweep of vgs per drain and bulk bias, every device at once
    list lines;
    for (std::size_t j = 0; j < grid.vds.size(); ++j)
        for (std::size_t m = 0; m < grid.vsb.size(); ++m) {
            const std::string point = std::to_string(j * grid.vsb.size() + m);
            list rows;
            for (std::size_t k = 0; k < devices.size(); ++k) {
                const std::string index = std::to_string(k);
                const std::string ids = "@" + psp_instance("x" + index, devices[k].model) + "[ids]";
                list values;
                ExpectedRow row;
                for (std::size_t i = 0; i < grid.vgs.size(); ++i) {
                    const std::string step = std::to_string(i);
                    values.push_back(object{{"vector", "x" + index + "_ids_" + step},
                                            {"expression", ids + "[" + step + "]"},
                                            {"key", "ids_" + step}});
                    values.push_back(object{{"vector", "x" + index + "_id_" + step},
                                            {"expression", "vd" + index + "#branch[" + step + "]"},
                                            {"key", "id_" + step}});
                    row.values.push_back("ids_" + step);
                    row.values.push_back("id_" + step);
                }
                rows.push_back(object{{"tag", device_tag(devices[k].key)}, {"point", point}, {"values", values}});
                row.tags = {{"corner", corner.name}, {"device", device_tag(devices[k].key)}, {"point", point}};
                row.label = "device " + devices[k].key.name() + " at vds " + spice_number(grid.vds[j]) +
                            " V vsb " + spice_number(grid.vsb[m]) + " V";
                job.expected.push_back(row);
            }
            lines.push_back(object{{"vds", spice_number(grid.vds[j])},
                                   {"vsb", spice_number(grid.vsb[m])},
                                   {"vbulk", spice_number(-grid.vsb[m])},
                                   {"rows", rows}});
        }
    deck.set("lines", lines);

    // gate current with the channel on, then with the gate below the drain
    list gates;
    for (const auto& [bias, vgs, vds] : {std::tuple<const char*, double, double>{"on", corner.vdd, 0.0},
                                         std::tuple<const char*, double, double>{"off", 0.0, corner.vdd}}) {
        list rows;
        for (std::size_t k = 0; k < devices.size(); ++k) {
            rows.push_back(object{{"tag", device_tag(devices[k].key)}, {"index", std::to_string(k)}});
            ExpectedRow row;
            row.tags = {{"corner", corner.name}, {"device", device_tag(devices[k].key)}, {"point", bias}};
            row.values = {"ig"};
            row.label = "device " + devices[k].key.name() + " gate current " + bias;
            job.expected.push_back(row);
        }
        gates.push_back(object{{"bias", bias}, {"vgs", spice_number(vgs)}, {"vds", spice_number(vds)},
                               {"rows", rows}});
    }
    deck.set("gates", gates);

    job.deck = render_template(settings.templates / "device_sweep.sp", deck);
    return job;
}

}
