#include "characterise/result.hpp"

#include <fstream>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "common/error.hpp"
#include "common/text.hpp"

namespace udl {

using nlohmann::json;

const SourceCurrent& StateResult::source(const std::string& name) const
{
    for (const SourceCurrent& entry : sources)
        if (entry.name == name)
            return entry;
    throw Error(fmt::format("state {} has no source {}", when, name));
}

double StateResult::supply() const
{
    return source("VDD").delivered;
}

double StateResult::ground() const
{
    return -source("VSS").delivered;
}

double CellResult::leakage_mean() const
{
    if (states.empty())
        throw Error(fmt::format("{} at {} has no states", cell, corner));
    double sum = 0;
    for (const StateResult& entry : states)
        sum += entry.power;
    return sum / static_cast<double>(states.size());
}

const StateResult& CellResult::state(unsigned index) const
{
    for (const StateResult& entry : states)
        if (entry.index == index)
            return entry;
    throw Error(fmt::format("{} at {} has no state {}", cell, corner, index));
}

// json mapping

NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE(SourceCurrent, name, volts, delivered)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE(DeviceOperatingPoint, name, ids, igs, igd, igb)

static void to_json(json& out, const StateResult& state)
{
    json outputs = json::object();
    for (const auto& [name, value] : state.outputs)
        outputs[name] = std::string(1, value);
    out = json{{"index", state.index}, {"when", state.when}, {"sources", state.sources},
               {"power", state.power}, {"nets", state.nets}, {"outputs", outputs}, {"devices", state.devices}};
}

static void from_json(const json& in, StateResult& state)
{
    in.at("index").get_to(state.index);
    in.at("when").get_to(state.when);
    in.at("sources").get_to(state.sources);
    in.at("power").get_to(state.power);
    in.at("nets").get_to(state.nets);
    in.at("devices").get_to(state.devices);
    for (const auto& [name, value] : in.at("outputs").items()) {
        auto text = value.get<std::string>();
        if (text != "0" && text != "1" && text != "Z")
            throw Error(fmt::format("output {} of state {} is '{}'", name, state.when, text));
        state.outputs[name] = text[0];
    }
}

NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE(SideCapacitance, side, when, rise, fall)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE(PinCapacitance, pin, sides, rise, fall, capacitance)

void save_result(const CellResult& result, const std::filesystem::path& file)
{
    json out{{"cell", result.cell},
             {"corner", result.corner},
             {"section", result.section},
             {"vdd", result.vdd},
             {"temperature", result.temperature},
             {"area", result.area},
             {"inputs", result.inputs},
             {"outputs", result.outputs},
             {"states", result.states},
             {"functions", result.functions},
             {"three_state", result.three_state},
             {"pins", result.pins}};

    std::ofstream stream(file, std::ios::binary);
    if (!stream)
        throw Error(fmt::format("{}: cannot open for writing", file.string()));
    stream << out.dump(1) << '\n';
    if (!stream)
        throw Error(fmt::format("{}: write failed", file.string()));
}

CellResult load_result(const std::filesystem::path& file)
{
    std::string text = read_file(file, "characterisation result");

    CellResult result;
    try {
        json in = json::parse(text);
        in.at("cell").get_to(result.cell);
        in.at("corner").get_to(result.corner);
        in.at("section").get_to(result.section);
        in.at("vdd").get_to(result.vdd);
        in.at("temperature").get_to(result.temperature);
        in.at("area").get_to(result.area);
        in.at("inputs").get_to(result.inputs);
        in.at("outputs").get_to(result.outputs);
        in.at("states").get_to(result.states);
        in.at("functions").get_to(result.functions);
        in.at("three_state").get_to(result.three_state);
        in.at("pins").get_to(result.pins);
    } catch (const json::exception& fault) {
        throw Error(fmt::format("{}: garbled characterisation result ({})", file.string(), fault.what()));
    } catch (const Error& fault) {
        throw Error(fmt::format("{}: {}", file.string(), fault.what()));
    }

    if (result.states.size() != (std::size_t{1} << result.inputs.size()))
        throw Error(fmt::format("{}: {} states for {} inputs", file.string(), result.states.size(),
                                result.inputs.size()));
    return result;
}

}
