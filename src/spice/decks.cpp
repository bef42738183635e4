#include "spice/decks.hpp"

#include <algorithm>
#include <set>

#include "common/error.hpp"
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
constexpr double pull_ohms = 1e6;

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

Job capacitance_job(const Subckt& cell, const Corner& corner, const DeckSettings& settings)
{
    if (cell.inputs.empty())
        throw Error(at(cell.file.string(), cell.line) + ": " + cell.name + " has no input");
    data deck = common_data(cell, corner, settings);
    const std::string vdd = spice_number(corner.vdd);
    const std::string ramp = "pwl(0 0 " + spice_number(rise_start) + " 0 " + spice_number(rise_start + ramp_seconds) +
                             " " + vdd + " " + spice_number(fall_start) + " " + vdd + " " +
                             spice_number(fall_start + ramp_seconds) + " 0)";

    // throws on too many inputs
    state_count(cell);

    std::vector<ExpectedRow> expected;
    list copies;
    const std::size_t n = cell.inputs.size();
    for (std::size_t pin = 0; pin < n; ++pin) {
        for (unsigned side : sides_of(pin, n)) {
            const std::string copy = "c" + std::to_string(copies.size());

            std::vector<std::string> nodes;
            for (const auto& port : cell.ports)
                nodes.push_back(port == cell.power || port == cell.ground ? port : port + "_" + copy);

            list drives;
            for (std::size_t i = 0; i < n; ++i) {
                std::string value = i == pin ? ramp : "dc " + (level(side, i, n) ? vdd : std::string("0"));
                drives.push_back(object{{"source", "v" + cell.inputs[i] + "_" + copy},
                                        {"node", cell.inputs[i] + "_" + copy},
                                        {"value", value}});
            }

            copies.push_back(object{{"copy", copy},
                                    {"pin", cell.inputs[pin]},
                                    {"side", std::to_string(side)},
                                    {"nodes", joined(nodes)},
                                    {"drives", drives},
                                    {"pin_source", "v" + cell.inputs[pin] + "_" + copy}});

            ExpectedRow row;
            row.tags = {{"cell", cell.name}, {"corner", corner.name}, {"pin", cell.inputs[pin]},
                        {"side", std::to_string(side)}};
            row.values = {"q_rise", "q_fall", "steps"};
            row.label = "pin " + cell.inputs[pin];
            if (n > 1)
                row.label += " side " + side_when(side, pin, cell.inputs);
            expected.push_back(row);
        }
    }
    deck.set("copies", copies);
    deck.set("step", spice_number(1e-12));
    deck.set("max_step", spice_number(2e-12));
    deck.set("stop", spice_number(fall_start + integration_window));
    deck.set("rise_from", spice_number(rise_start));
    deck.set("rise_to", spice_number(rise_start + integration_window));
    deck.set("fall_from", spice_number(fall_start));
    deck.set("fall_to", spice_number(fall_start + integration_window));

    Job job = make_job("capacitance", cell, corner, settings, deck);
    job.expected = expected;
    return job;
}

}
