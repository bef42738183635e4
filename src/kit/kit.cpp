#include "kit/kit.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>
#include <vector>


#include "common/command.hpp"
#include "common/error.hpp"
#include "common/hash.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "liberty/numbers.hpp"


namespace udl {

namespace fs = std::filesystem;

namespace {

void require(const fs::path& path, bool folder)
{
    std::error_code code;
    bool found = folder ? fs::is_directory(path, code) : fs::is_regular_file(path, code);
    if (!found)
        throw Error(path.string() + ": kit " + (folder ? "folder" : "file") + " not found");
}


}

fs::path Kit::typical_liberty() const
{
    return liberty / "sg13g2_stdcell_typ_1p20V_25C.lib";
}

fs::path Kit::corner_liberty(const std::string& corner) const
{
    return liberty / ("sg13g2_stdcell_" + corner + ".lib");
}

Kit find_kit(const Config& config)
{
    if (config.pdk_root.empty())
        throw Error("PDK_ROOT is not set, so the kit " + config.kit + " cannot be found");

    Kit kit;
    kit.root = config.pdk_root / config.kit;
    std::error_code code;
    if (config.kit.empty() || !fs::is_directory(kit.root, code))
        throw Error("kit " + config.kit + " not found: " + kit.root.string() + " is not a folder");

    fs::path tech = kit.root / "libs.tech" / "ngspice";
    fs::path cells = kit.root / "libs.ref" / "sg13g2_stdcell";
    kit.spiceinit = tech / ".spiceinit";
    kit.models = tech / "models";
    kit.osdi = tech / "osdi";
    kit.netlist = cells / "spice" / "sg13g2_stdcell.spice";
    kit.lef = cells / "lef" / "sg13g2_stdcell.lef";
    kit.liberty = cells / "lib";
    kit.verilog = cells / "verilog" / "sg13g2_stdcell.v";

    require(kit.spiceinit, false);
    require(kit.models, true);
    require(kit.models / "cornerMOSlv.lib", false);
    require(kit.osdi, true);
    require(kit.netlist, false);
    require(kit.lef, false);
    require(kit.liberty, true);
    require(kit.typical_liberty(), false);
    require(kit.verilog, false);
    return kit;
}

Group read_kit_liberty(const fs::path& file)
{
    Group library = read_liberty(file);
    check_numbers(library);
    return library;
}

std::map<std::string, double> read_lef_areas(const fs::path& file)
{
    std::ifstream stream(file);
    if (!stream)
        throw Error(file.string() + ": cannot open LEF");

    std::map<std::string, double> areas;
    std::string macro;
    int macro_line = 0;
    bool sized = false;
    bool properties = false;
    std::string line;
    int number = 0;

    while (std::getline(stream, line)) {
        ++number;
        std::string where = at(file.string(), number);
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words_in(line);
        std::vector<std::string> words;
        for (std::string word; words_in >> word;)
            words.push_back(word);
        if (words.empty())
            continue;

        // PROPERTYDEFINITIONS also uses the word MACRO
        if (properties) {
            if (words[0] == "END" && words.size() > 1 && words[1] == "PROPERTYDEFINITIONS")
                properties = false;
            continue;
        }
        if (macro.empty()) {
            if (words[0] == "PROPERTYDEFINITIONS")
                properties = true;
            else if (words[0] == "MACRO") {
                if (words.size() < 2)
                    throw Error(where + ": MACRO without a name");
                macro = words[1];
                macro_line = number;
                sized = false;
            }
            continue;
        }

        if (words[0] == "MACRO")
            throw Error(where + ": MACRO inside " + macro + ", which has no END");
        if (words[0] == "SIZE") {
            double width = 0, height = 0;
            char* end = nullptr;
            bool good = words.size() >= 5 && words[2] == "BY" && words[4] == ";";
            if (good) {
                width = std::strtod(words[1].c_str(), &end);
                good = *end == '\0' && !words[1].empty();
            }
            if (good) {
                height = std::strtod(words[3].c_str(), &end);
                good = *end == '\0' && !words[3].empty();
            }
            if (!good || !(width > 0) || !(height > 0))
                throw Error(where + ": cannot read SIZE of " + macro);
            // LEF sizes sit on a 5 nm grid, so rounding to 1e-6 um2 only removes binary noise
            areas[macro] = std::round(width * height * 1e6) / 1e6;
            sized = true;
        } else if (words[0] == "END" && words.size() > 1 && words[1] == macro) {
            if (!sized)
                throw Error(at(file.string(), macro_line) + ": MACRO " + macro + " has no SIZE");
            macro.clear();
        }
    }

    if (!macro.empty())
        throw Error(at(file.string(), macro_line) + ": MACRO " + macro + " has no END");
    if (areas.empty())
        throw Error(file.string() + ": no MACRO with a SIZE");
    return areas;
}

std::string ngspice_version(const std::string& launcher, const std::string& ngspice)
{
    // split as the job pool splits it, so the version comes from the ngspice that runs the decks
    std::vector<std::string> words = split_command(launcher);
    words.push_back(ngspice);
    words.push_back("--version");
    std::string command;
    for (const std::string& word : words)
        command += (command.empty() ? "" : " ") + word;
    if (ngspice.empty())
        throw Error("cannot run '" + command + "': no ngspice program given");

    Captured run = run_captured(words);
    if (run.signalled)
        throw Error("'" + command + "' was killed by signal " + std::to_string(run.status));
    if (run.status != 0) {
        std::string first = trim(run.output.substr(0, run.output.find('\n')));
        throw Error("'" + command + "' exited with status " + std::to_string(run.status) +
                    (first.empty() ? "" : ": " + first));
    }

    std::istringstream lines(run.output);
    for (std::string line; std::getline(lines, line);)
        if (line.find("ngspice-") != std::string::npos)
            return trim(line);
    throw Error("'" + command + "' printed no line holding 'ngspice-'");
}

std::string kit_digest(const Kit& kit, const std::string& version)
{
    std::vector<fs::path> files{kit.spiceinit, kit.netlist};
    for (const fs::path& folder : {kit.models, kit.osdi}) {
        std::error_code code;
        fs::recursive_directory_iterator walk(folder, fs::directory_options::follow_directory_symlink, code);
        if (code)
            throw Error(folder.string() + ": cannot list kit folder: " + code.message());
        for (const fs::directory_entry& entry : walk)
            if (entry.is_regular_file())
                files.push_back(entry.path());
    }

    // relative names keep a copied kit with equal contents at an equal digest
    std::vector<std::pair<std::string, fs::path>> named;
    for (const fs::path& file : files)
        named.emplace_back(file.lexically_relative(kit.root).generic_string(), file);
    std::sort(named.begin(), named.end());

    Sha256 digest;
    for (const auto& [name, file] : named) {
        std::string bytes = read_file(file, "kit file");
        digest.add(name);
        digest.add(std::string(1, '\0'));
        digest.add(std::to_string(bytes.size()));
        digest.add(std::string(1, '\0'));
        digest.add(bytes);
    }
    digest.add("version");
    digest.add(std::string(1, '\0'));
    digest.add(version);
    return digest.hex();
}

}
