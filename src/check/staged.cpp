#include "check/staged.hpp"

#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"

namespace udl {

namespace fs = std::filesystem;

namespace {

const char* const extensions[] = {".lib", ".json", ".csv", ".cache"};

}

fs::path staged_path(const fs::path& stage, const std::string& corner, const std::string& cell,
                     const std::string& extension)
{
    return stage / corner / (cell + extension);
}

void write_staged(const fs::path& stage, const CellResult& result, const std::string& liberty, const std::string& csv,
                  const std::vector<fs::path>& cache_entries)
{
    std::string entries;
    for (const fs::path& entry : cache_entries)
        entries += entry.string() + "\n";
    fs::create_directories(stage / result.corner);
    save_result(result, staged_path(stage, result.corner, result.cell, ".json"));
    write_text(staged_path(stage, result.corner, result.cell, ".lib"), liberty);
    write_text(staged_path(stage, result.corner, result.cell, ".csv"), csv);
    write_text(staged_path(stage, result.corner, result.cell, ".cache"), entries);
}

StagedCell load_staged(const fs::path& stage, const std::string& corner, const std::string& cell)
{
    StagedCell staged;
    staged.cell = cell;
    staged.corner = corner;
    staged.lib = staged_path(stage, corner, cell, ".lib");
    staged.result = load_result(staged_path(stage, corner, cell, ".json"));
    staged.library = read_liberty(staged.lib);
    staged.datasheet = read_datasheet_csv(staged_path(stage, corner, cell, ".csv"));

    fs::path cache = staged_path(stage, corner, cell, ".cache");
    std::istringstream lines(read_file(cache, "list of cache entries"));
    for (std::string line; std::getline(lines, line);)
        if (!line.empty())
            staged.cache_entries.push_back(line);

    if (!staged.library.child("cell", cell))
        throw Error(staged.lib.string() + ": no cell " + cell);
    if (staged.result.cell != cell || staged.result.corner != corner)
        throw Error(staged_path(stage, corner, cell, ".json").string() + ": holds " + staged.result.cell + " at " +
                    staged.result.corner + ", not " + cell + " at " + corner);
    return staged;
}

void remove_staged(const fs::path& stage, const std::string& corner, const std::string& cell)
{
    for (const char* extension : extensions)
        fs::remove(staged_path(stage, corner, cell, extension));
}

}
