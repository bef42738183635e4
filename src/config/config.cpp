#include "config/config.hpp"

#include <cmath>
#include <cstdlib>
#include <set>

#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/text.hpp"

namespace udl {

namespace {

const std::set<std::string> sections = {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"};

struct Reader {
    std::string file;

    int line(const toml::node& node) const { return static_cast<int>(node.source().begin.line); }

    [[noreturn]] void fail(const toml::node& node, const std::string& message) const
    {
        throw Error(at(file, line(node)) + ": " + message);
    }

    void only(const toml::table& table, const std::set<std::string>& keys, const std::string& where) const
    {
        for (const auto& [key, node] : table)
            if (!keys.count(std::string(key.str())))
                fail(node, "unknown key '" + std::string(key.str()) + "'" + where);
    }

    const toml::table& table(const toml::node& node, const std::string& name) const
    {
        if (!node.is_table())
            fail(node, "'" + name + "' must be a table");
        return *node.as_table();
    }

    std::string text(const toml::node& node, const std::string& name) const
    {
        if (!node.is_string())
            fail(node, "'" + name + "' must be a string");
        return node.as_string()->get();
    }

    // cell and corner names become file and folder names below build
    void word(const toml::node& node, const std::string& value, const std::string& what) const
    {
        if (value.empty())
            fail(node, what + " name is empty");
        for (char c : value) {
            bool allowed = (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_';
            if (!allowed)
                fail(node, what + " name '" + value + "' may contain only letters, digits and underscores");
        }
    }

    double number(const toml::node& node, const std::string& name) const
    {
        if (node.is_integer())
            return static_cast<double>(node.as_integer()->get());
        if (!node.is_floating_point())
            fail(node, "'" + name + "' must be a number");
        double value = node.as_floating_point()->get();
        if (!std::isfinite(value))
            fail(node, "'" + name + "' must be finite");
        return value;
    }

    int count(const toml::node& node, const std::string& name, int least) const
    {
        if (!node.is_integer())
            fail(node, "'" + name + "' must be an integer");
        auto value = node.as_integer()->get();
        if (value < least || value > 100000000)
            fail(node, "'" + name + "' must be at least " + std::to_string(least));
        return static_cast<int>(value);
    }
};

}

const Corner* Config::find_corner(const std::string& name) const
{
    for (const auto& corner : corners)
        if (corner.name == name)
            return &corner;
    return nullptr;
}

const Corner& Config::corner(const std::string& name) const
{
    if (const Corner* found = find_corner(name))
        return *found;
    throw Error(file.string() + ": no corner named '" + name + "'");
}

Config parse_config(const std::string& text, const std::filesystem::path& file, const std::string& pdk_root)
{
    Reader reader{file.string()};
    toml::table root;
    try {
        root = toml::parse(text, file.string());
    } catch (const toml::parse_error& fault) {
        throw Error(at(file.string(), static_cast<int>(fault.source().begin.line)) + ": " +
                    std::string(fault.description()));
    }

    Config config;
    config.file = file;
    reader.only(root, {"cells", "kit", "corner", "run", "limits"}, "");

    // kit
    const toml::node* kit = root.get("kit");
    if (!kit)
        throw Error(file.string() + ": missing table [kit]");
    const auto& kit_table = reader.table(*kit, "kit");
    reader.only(kit_table, {"name"}, " in [kit]");
    if (const toml::node* name = kit_table.get("name")) {
        config.kit = reader.text(*name, "kit.name");
        if (config.kit != "ihp-sg13g2")
            reader.fail(*name, "kit '" + config.kit + "' is not supported; udleaksheet characterises ihp-sg13g2");
    }
    if (pdk_root.empty())
        throw Error(file.string() + ": PDK_ROOT is not set in the environment");
    config.pdk_root = pdk_root;

    // cells
    const toml::node* cells = root.get("cells");
    if (!cells || !cells->is_array())
        throw Error(at(file.string(), cells ? reader.line(*cells) : 0) + ": 'cells' must be a list of cell names");
    std::set<std::string> seen;
    for (const auto& node : *cells->as_array()) {
        std::string name = reader.text(node, "cells");
        reader.word(node, name, "cell");
        if (!seen.insert(name).second)
            reader.fail(node, "cell '" + name + "' is listed twice");
        config.cells.push_back(name);
        config.cell_lines.push_back(reader.line(node));
    }
    if (config.cells.empty())
        reader.fail(*cells, "'cells' is empty");

    // corners
    const toml::node* corners = root.get("corner");
    if (!corners || !corners->is_array_of_tables())
        throw Error(file.string() + ": at least one [[corner]] is needed");
    std::set<std::string> names;
    for (const auto& node : *corners->as_array()) {
        const auto& table = *node.as_table();
        reader.only(table, {"name", "section", "vdd", "temperature", "no_kit_reference"}, " in [[corner]]");
        for (const char* key : {"name", "section", "vdd", "temperature"})
            if (!table.get(key))
                reader.fail(node, std::string("[[corner]] needs '") + key + "'");
        Corner corner;
        corner.line = reader.line(node);
        corner.name = reader.text(*table.get("name"), "name");
        reader.word(*table.get("name"), corner.name, "corner");
        corner.section = reader.text(*table.get("section"), "section");
        corner.vdd = reader.number(*table.get("vdd"), "vdd");
        corner.temperature = reader.number(*table.get("temperature"), "temperature");
        if (!names.insert(corner.name).second)
            reader.fail(node, "corner '" + corner.name + "' is listed twice");
        if (!sections.count(corner.section))
            reader.fail(*table.get("section"), "unknown model section '" + corner.section +
                                                   "' (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs)");
        if (corner.vdd <= 0 || corner.vdd > 5)
            reader.fail(*table.get("vdd"), "vdd must lie in (0, 5] V");
        if (corner.temperature < -273 || corner.temperature > 300)
            reader.fail(*table.get("temperature"), "temperature must lie in [-273, 300] degC");
        if (const toml::node* reason = table.get("no_kit_reference")) {
            corner.no_kit_reference = reader.text(*reason, "no_kit_reference");
            if (corner.no_kit_reference.find_first_not_of(" \t") == std::string::npos)
                reader.fail(*reason, "'no_kit_reference' needs a reason");
        }
        config.corners.push_back(corner);
    }

    // run
    if (const toml::node* run = root.get("run")) {
        const auto& table = reader.table(*run, "run");
        reader.only(table, {"jobs", "cache", "launcher", "ngspice", "yosys", "sta", "build"}, " in [run]");
        if (const toml::node* node = table.get("jobs"))
            config.jobs = reader.count(*node, "jobs", 1);
        if (const toml::node* node = table.get("build"))
            config.build = reader.text(*node, "build");
        config.cache = config.build / "cache";
        if (const toml::node* node = table.get("cache"))
            config.cache = reader.text(*node, "cache");
        if (const toml::node* node = table.get("launcher"))
            config.launcher = reader.text(*node, "launcher");
        if (const toml::node* node = table.get("ngspice"))
            config.ngspice = reader.text(*node, "ngspice");
        if (config.ngspice.empty())
            reader.fail(*table.get("ngspice"), "'ngspice' is empty");
        if (const toml::node* node = table.get("yosys"))
            config.yosys = reader.text(*node, "yosys");
        if (config.yosys.empty())
            reader.fail(*table.get("yosys"), "'yosys' is empty");
        if (const toml::node* node = table.get("sta"))
            config.sta = reader.text(*node, "sta");
        if (config.sta.empty())
            reader.fail(*table.get("sta"), "'sta' is empty");
    }

    // limits
    if (const toml::node* limits = root.get("limits")) {
        const auto& table = reader.table(*limits, "limits");
        reader.only(table, {"itl1", "itl2", "itl4", "max_steps"}, " in [limits]");
        // ngspice 45 raises an itl1 or itl2 under 100 to 100 without a word
        if (const toml::node* node = table.get("itl1"))
            config.limits.itl1 = reader.count(*node, "itl1", 100);
        if (const toml::node* node = table.get("itl2"))
            config.limits.itl2 = reader.count(*node, "itl2", 100);
        if (const toml::node* node = table.get("itl4"))
            config.limits.itl4 = reader.count(*node, "itl4", 1);
        if (const toml::node* node = table.get("max_steps"))
            config.limits.max_steps = reader.count(*node, "max_steps", 10);
    }
    return config;
}

Config load_config(const std::filesystem::path& file)
{
    std::string text = read_file(file, "configuration");
    const char* root = std::getenv("PDK_ROOT");
    return parse_config(text, file, root ? root : "");
}

}
