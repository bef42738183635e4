#include "app/setup.hpp"

#include <algorithm>

#include <fmt/format.h>

#include "check/report.hpp"
#include "common/text.hpp"

namespace udl {

namespace fs = std::filesystem;

namespace {

void remove_file(const fs::path& file, const std::string& why, std::ostream& out)
{
    fs::remove(file);
    out << "removed " << file.string() << ": " << why << "\n";
}

}

std::string Verdict::summary() const
{
    if (pass())
        return cell + " " + corner + " published";
    std::string text = cell + " " + corner + " not published:" + faults();
    if (!cache_entries.empty()) {
        text += "; from cache entries";
        for (const fs::path& entry : cache_entries)
            text += " " + entry.string();
    }
    return text;
}

std::string Verdict::faults() const
{
    std::vector<std::string> parts = reasons;
    std::vector<std::string> checks;
    std::map<std::string, std::vector<std::string>> states;
    std::map<std::string, std::vector<const Item*>> corner_rows;
    for (const Item& item : failures) {
        if (!states.count(item.check))
            checks.push_back(item.check);
        auto& list = states[item.check];
        if (item.cell.empty()) {
            corner_rows[item.check].push_back(&item);
            continue;
        }
        std::string state = item.state.empty() ? item.what : item.state;
        if (std::find(list.begin(), list.end(), state) == list.end())
            list.push_back(state);
    }
    for (const std::string& check : checks) {
        std::string part = check + " fails on";
        std::sort(states[check].begin(), states[check].end());
        for (const std::string& state : states[check])
            part += " " + state;

        // a corner's many rows are listed on its own line
        const auto& rows = corner_rows[check];
        if (rows.size() == 1)
            part += " " + (rows[0]->state.empty() ? rows[0]->what : rows[0]->state) + " " +
                    figure(rows[0]->written, rows[0]->unit) + " against " + figure(rows[0]->bound, rows[0]->unit);
        else if (rows.size() > 1)
            part += fmt::format(" {} rows of the corner", rows.size());
        parts.push_back(part);
    }
    std::string text;
    for (std::size_t index = 0; index < parts.size(); ++index)
        text += (index ? "; " : " ") + parts[index];
    return text;
}

int publish(const fs::path& stage, const fs::path& lib, const std::vector<Verdict>& verdicts)
{
    int count = 0;
    for (const Verdict& verdict : verdicts) {
        fs::path target = lib / verdict.corner / (verdict.cell + ".lib");
        if (!verdict.pass()) {
            fs::remove(target);
            continue;
        }
        fs::path source = stage / verdict.corner / (verdict.cell + ".lib");
        write_text(target, read_file(source, "staged library"));
        ++count;
    }
    return count;
}

// partials of a killed run
void remove_partials(const Setup& setup, std::ostream& out)
{
    for (const fs::path& folder : {setup.stage, setup.lib, setup.datasheet, setup.reports, setup.plots}) {
        if (!fs::is_directory(folder))
            continue;
        std::vector<fs::path> partials;
        for (const auto& entry : fs::recursive_directory_iterator(folder))
            if (entry.is_regular_file() && entry.path().extension() == ".partial")
                partials.push_back(entry.path());
        for (const fs::path& file : partials)
            remove_file(file, "left by an unfinished run", out);
    }
}

// remove all but keep
void keep_only(const fs::path& folder, const std::set<fs::path>& keep, std::ostream& out,
               const std::string& why)
{
    if (!fs::is_directory(folder))
        return;
    std::vector<fs::path> files, folders;
    for (const auto& entry : fs::recursive_directory_iterator(folder)) {
        if (entry.is_directory())
            folders.push_back(entry.path());
        else if (!keep.count(entry.path()))
            files.push_back(entry.path());
    }
    for (const fs::path& file : files)
        remove_file(file, why, out);
    std::sort(folders.rbegin(), folders.rend());
    for (const fs::path& inner : folders)
        if (fs::is_empty(inner))
            fs::remove(inner);
}

void remove_unconfigured(const Setup& setup, std::ostream& out)
{
    std::set<fs::path> lib, stage, datasheet{setup.datasheet / "leakage.csv"};
    for (const Corner& corner : setup.config.corners)
        for (const std::string& cell : setup.config.cells) {
            lib.insert(setup.lib / corner.name / (cell + ".lib"));
            for (const char* extension : {".lib", ".json", ".csv", ".cache"})
                stage.insert(staged_path(setup.stage, corner.name, cell, extension));
        }
    for (const std::string& cell : setup.config.cells)
        datasheet.insert(setup.datasheet / (cell + ".rst"));
    keep_only(setup.lib, lib, out);
    keep_only(setup.stage, stage, out);
    keep_only(setup.datasheet, datasheet, out);
}

}
