#include "kit/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>
#include <tuple>

#include "common/error.hpp"
#include "common/text.hpp"

namespace udl {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> split_blanks(const std::string& text)
{
    std::vector<std::string> words;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

bool is_blank(const std::string& line)
{
    return std::all_of(line.begin(), line.end(), [](unsigned char c) { return std::isspace(c); });
}

char first_char(const std::string& line)
{
    for (char c : line)
        if (!std::isspace(static_cast<unsigned char>(c)))
            return c;
    return '\0';
}

// e.g. 1.12u or 10meg
bool spice_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    const char* begin = text.c_str();
    char* end = nullptr;
    double number = std::strtod(begin, &end);
    if (end == begin)
        return false;
    std::string suffix = lower(std::string(end));
    double scale = 1;
    if (suffix.empty())
        scale = 1;
    else if (suffix == "meg")
        scale = 1e6;
    else if (suffix.size() == 1) {
        switch (suffix[0]) {
        case 'f': scale = 1e-15; break;
        case 'p': scale = 1e-12; break;
        case 'n': scale = 1e-9; break;
        case 'u': scale = 1e-6; break;
        case 'm': scale = 1e-3; break;
        case 'k': scale = 1e3; break;
        case 'g': scale = 1e9; break;
        case 't': scale = 1e12; break;
        default: return false;
        }
    } else
        return false;
    value = number * scale;
    return std::isfinite(value);
}

bool whole_number(const std::string& text, int& value)
{
    double number = 0;
    if (!spice_number(text, number) || number != std::floor(number) || number < 1 || number > 1e6)
        return false;
    value = static_cast<int>(number);
    return true;
}

// logical line, continuations joined
struct Statement {
    std::string text;
    int line = 0;
};

// subcircuit call line
void parse_device(const Statement& statement, const std::filesystem::path& file, Subckt& cell,
                  std::vector<std::string>& diode_nodes)
{
    std::string where = at(file.string(), statement.line);
    std::vector<std::string> words = split_blanks(statement.text);

    std::size_t first_parameter = words.size();
    for (std::size_t i = 1; i < words.size(); ++i)
        if (words[i].find('=') != std::string::npos) {
            first_parameter = i;
            break;
        }
    if (first_parameter < 3)
        throw Error(where + ": device " + words[0] + " has no model or nodes");

    std::vector<std::string> nodes(words.begin() + 1, words.begin() + static_cast<long>(first_parameter) - 1);
    std::string model = words[first_parameter - 1];
    std::string model_key = lower(model);

    std::map<std::string, double> parameters;
    std::map<std::string, std::string> parameter_text;
    for (std::size_t i = first_parameter; i < words.size(); ++i) {
        const std::string& word = words[i];
        std::size_t equals = word.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == word.size())
            throw Error(where + ": device " + words[0] + " has a malformed parameter '" + word + "'");
        std::string name = lower(word.substr(0, equals));
        std::string text = word.substr(equals + 1);
        double value = 0;
        if (!spice_number(text, value))
            throw Error(where + ": device " + words[0] + " parameter " + name + " has no number in '" + text + "'");
        if (parameters.count(name))
            throw Error(where + ": device " + words[0] + " repeats parameter " + name);
        parameters[name] = value;
        parameter_text[name] = text;
    }

    // antenna diodes are kept out of the transistor list, but their nodes count for the ports
    if (model_key.find("antenna") != std::string::npos) {
        if (nodes.size() != 2)
            throw Error(where + ": diode " + words[0] + " needs 2 nodes, has " + std::to_string(nodes.size()));
        diode_nodes.insert(diode_nodes.end(), nodes.begin(), nodes.end());
        return;
    }

    Device device;
    device.name = words[0];
    device.model = model;
    device.line = statement.line;
    if (model_key.find("nmos") != std::string::npos)
        device.type = 'n';
    else if (model_key.find("pmos") != std::string::npos)
        device.type = 'p';
    else
        throw Error(where + ": device " + words[0] + " has unknown model '" + model + "'");
    if (nodes.size() != 4)
        throw Error(where + ": transistor " + words[0] + " needs 4 nodes (d g s b), has " +
                    std::to_string(nodes.size()));
    device.drain = nodes[0];
    device.gate = nodes[1];
    device.source = nodes[2];
    device.bulk = nodes[3];

    for (const char* name : {"w", "l"}) {
        auto found = parameters.find(name);
        if (found == parameters.end())
            throw Error(where + ": transistor " + words[0] + " has no " + name);
        if (found->second <= 0)
            throw Error(where + ": transistor " + words[0] + " has " + name + " <= 0");
    }
    device.w = parameters["w"];
    device.l = parameters["l"];
    if (parameters.count("ng") && !whole_number(parameter_text["ng"], device.ng))
        throw Error(where + ": transistor " + words[0] + " has ng '" + parameter_text["ng"] + "', not a count");
    if (parameters.count("m") && !whole_number(parameter_text["m"], device.m))
        throw Error(where + ": transistor " + words[0] + " has m '" + parameter_text["m"] + "', not a count");

    cell.devices.push_back(device);
}

void classify_ports(Subckt& cell, const std::vector<std::string>& diode_nodes)
{
    std::string where = at(cell.file.string(), cell.line);

    std::set<std::string> gates, channels, diodes;
    for (const Device& device : cell.devices) {
        gates.insert(lower(device.gate));
        channels.insert(lower(device.drain));
        channels.insert(lower(device.source));
    }
    for (const std::string& node : diode_nodes)
        diodes.insert(lower(node));

    bool has_power = false, has_ground = false;
    for (const std::string& port : cell.ports) {
        std::string key = lower(port);
        if (key == "vdd") {
            cell.power = port;
            has_power = true;
            continue;
        }
        if (key == "vss") {
            cell.ground = port;
            has_ground = true;
            continue;
        }
        if (channels.count(key))
            cell.outputs.push_back(port);
        else if (gates.count(key) || diodes.count(key))
            cell.inputs.push_back(port);
        else
            throw Error(where + ": port " + port + " of " + cell.name + " connects to no device");
    }
    if (!has_power || !has_ground)
        throw Error(where + ": " + cell.name + " has no " + (has_power ? "VSS" : "VDD") + " port");
}

}

const Subckt& Netlist::cell(const std::string& name) const
{
    auto found = cells.find(name);
    if (found == cells.end())
        throw Error("cell " + name + " is not in " + file.string());
    return found->second;
}

Netlist read_netlist(const std::filesystem::path& file)
{
    return parse_netlist(read_file(file, "netlist"), file);
}

Netlist parse_netlist(const std::string& text, const std::filesystem::path& file)
{
    Netlist netlist;
    netlist.file = file;

    std::vector<std::string> lines = text_lines(text);

    Subckt* open = nullptr;
    std::size_t open_first = 0;
    std::vector<std::string> diode_nodes;

    for (std::size_t index = 0; index < lines.size(); ++index) {
        const std::string& line = lines[index];
        int number = static_cast<int>(index) + 1;
        if (is_blank(line) || first_char(line) == '*')
            continue;
        if (first_char(line) == '+')
            throw Error(at(file.string(), number) + ": continuation line without a statement");

        // join continuations past comments
        Statement statement{line, number};
        std::size_t last = index;
        for (std::size_t next = index + 1; next < lines.size(); ++next) {
            const std::string& following = lines[next];
            char lead = first_char(following);
            if (lead == '*' || is_blank(following))
                continue;
            if (lead != '+')
                break;
            statement.text += " " + following.substr(following.find('+') + 1);
            last = next;
        }
        index = last;

        std::vector<std::string> words = split_blanks(statement.text);
        std::string keyword = lower(words[0]);
        std::string where = at(file.string(), number);

        if (keyword == ".subckt") {
            if (open)
                throw Error(where + ": .subckt inside " + open->name + ", which has no .ends");
            if (words.size() < 2)
                throw Error(where + ": .subckt without a name");
            if (netlist.cells.count(words[1]))
                throw Error(where + ": subcircuit " + words[1] + " is defined twice");
            Subckt& cell = netlist.cells[words[1]];
            cell.name = words[1];
            cell.file = file;
            cell.line = number;
            for (std::size_t i = 2; i < words.size(); ++i) {
                if (words[i].find('=') != std::string::npos)
                    throw Error(where + ": subcircuit parameters are not supported ('" + words[i] + "')");
                cell.ports.push_back(words[i]);
            }
            open = &cell;
            open_first = static_cast<std::size_t>(number - 1);
            diode_nodes.clear();
            continue;
        }

        if (keyword == ".ends") {
            if (!open)
                throw Error(where + ": .ends without .subckt");
            std::string verbatim;
            for (std::size_t i = open_first; i <= index; ++i)
                verbatim += lines[i] + "\n";
            open->text = verbatim;
            classify_ports(*open, diode_nodes);
            open = nullptr;
            continue;
        }

        if (!open)
            throw Error(where + ": unexpected statement outside a subcircuit: " + words[0]);
        if (keyword[0] == 'x')
            parse_device(statement, file, *open, diode_nodes);
        else
            throw Error(where + ": unsupported statement in " + open->name + ": " + words[0]);
    }

    if (open)
        throw Error(at(file.string(), open->line) + ": subcircuit " + open->name + " has no .ends");
    if (netlist.cells.empty())
        throw Error(file.string() + ": no subcircuit found");
    return netlist;
}

namespace {

// picometres, so widths written as 740.00n and 0.74u are one key
std::tuple<char, long long, long long, int> ordered(const DeviceKey& key)
{
    return {key.type, std::llround(key.w * 1e12), std::llround(key.l * 1e12), key.ng};
}

}

std::string DeviceKey::name() const
{
    return std::string(1, type) + " w=" + spice_number(w * 1e6) + "u l=" + spice_number(l * 1e6) +
           "u ng=" + std::to_string(ng);
}

bool DeviceKey::operator<(const DeviceKey& other) const
{
    return ordered(*this) < ordered(other);
}

bool DeviceKey::operator==(const DeviceKey& other) const
{
    return ordered(*this) == ordered(other);
}

DeviceKey device_key(const Device& device)
{
    DeviceKey key;
    key.type = device.type;
    key.w = device.w;
    key.l = device.l;
    key.ng = device.ng;
    return key;
}

}
