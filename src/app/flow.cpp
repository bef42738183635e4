#include "app/flow.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include <sys/resource.h>

#include <fmt/format.h>

#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "kit/kit.hpp"
#include "kit/netlist.hpp"
#include "liberty/tree.hpp"
#include "liberty/writer.hpp"
#include "report/datasheet.hpp"
#include "spice/cache.hpp"
#include "spice/decks.hpp"
#include "spice/pool.hpp"

namespace udl {

namespace fs = std::filesystem;

namespace {

struct Setup {
    Config config;
    Kit kit;
    Netlist netlist;
    std::map<std::string, double> areas;
    Group typical;                        // the kit's typical Liberty, parsed once
    LibertyHeader header;
    std::string digest;
    fs::path stage, lib, datasheet, reports, runs;
    DeckSettings decks;
    PoolSettings pool;
    bool split_states = false;
};

// everything that can fail on bad input is read here, before any file is written
Setup prepare(const Options& options)
{
    Setup setup;
    Config& config = setup.config;
    config = load_config(options.config);
    if (options.jobs) {
        if (*options.jobs < 1)
            throw Error("--jobs must be at least 1");
        config.jobs = *options.jobs;
    }
    if (options.cache)
        config.cache = *options.cache;
    if (options.no_cache)
        config.use_cache = false;
    if (options.launcher)
        config.launcher = *options.launcher;

    setup.kit = find_kit(config);
    setup.netlist = read_netlist(setup.kit.netlist);
    setup.areas = read_lef_areas(setup.kit.lef);
    for (std::size_t index = 0; index < config.cells.size(); ++index) {
        const std::string& cell = config.cells[index];
        std::string where = at(config.file.string(), config.cell_lines[index]);
        if (!setup.netlist.cells.count(cell))
            throw Error(where + ": cell '" + cell + "' is not in " + setup.kit.netlist.string());
        if (!setup.areas.count(cell))
            throw Error(where + ": cell '" + cell + "' has no SIZE in " + setup.kit.lef.string());
        const Subckt& subckt = setup.netlist.cell(cell);
        if (subckt.inputs.empty() || subckt.outputs.empty())
            throw Error(where + ": cell '" + cell + "' has no input or no output in " + setup.kit.netlist.string());
    }
    setup.typical = read_liberty(setup.kit.typical_liberty());
    setup.header = kit_header(setup.typical);
    setup.digest = kit_digest(setup.kit, ngspice_version(config.launcher, config.ngspice));

    setup.stage = config.build / "stage";
    setup.lib = config.build / "lib";
    setup.datasheet = config.build / "datasheet";
    setup.reports = config.build / "reports";
    setup.runs = config.build / "runs";
    setup.decks.limits = config.limits;
    setup.pool.workers = config.jobs;
    setup.pool.runs = setup.runs;
    setup.pool.spiceinit = setup.kit.spiceinit;
    setup.pool.launcher = config.launcher;
    setup.pool.ngspice = config.ngspice;
    setup.pool.pdk = config.kit;
    setup.split_states = options.split_states;
    return setup;
}

void write_text(const fs::path& file, const std::string& text)
{
    fs::create_directories(file.parent_path());
    fs::path temporary = file;
    temporary += ".partial";
    {
        std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
        if (!stream)
            throw Error(temporary.string() + ": cannot write");
        stream << text;
        if (!stream.flush())
            throw Error(temporary.string() + ": cannot write");
    }
    fs::rename(temporary, file);
}

bool prepared(const Options& options, Setup& setup, std::ostream& err)
{
    try {
        setup = prepare(options);
        return true;
    } catch (const Error& fault) {
        err << "udleaksheet: " << fault.what() << "\n";
        return false;
    }
}

std::string key(const std::string& corner, const std::string& cell)
{
    return corner + "/" + cell;
}

struct Staged {
    std::string cell;
    std::string corner;
    fs::path lib, json, csv;
    CellResult result;
    Group library;
};

fs::path staged_file(const Setup& setup, const std::string& corner, const std::string& cell, const char* extension)
{
    return setup.stage / corner / (cell + extension);
}

void remove_staged(const Setup& setup, const std::string& corner, const std::string& cell)
{
    for (const char* extension : {".lib", ".json", ".csv"})
        fs::remove(staged_file(setup, corner, cell, extension));
}

Staged load_staged(const Setup& setup, const std::string& corner, const std::string& cell)
{
    Staged staged;
    staged.cell = cell;
    staged.corner = corner;
    staged.lib = staged_file(setup, corner, cell, ".lib");
    staged.json = staged_file(setup, corner, cell, ".json");
    staged.csv = staged_file(setup, corner, cell, ".csv");
    staged.result = load_result(staged.json);
    staged.library = read_liberty(staged.lib);
    return staged;
}

const Group& cell_group(const Staged& staged)
{
    const Group* cell = staged.library.child("cell", staged.cell);
    if (!cell)
        throw Error(staged.lib.string() + ": no cell (" + staged.cell + ")");
    return *cell;
}

// one job, or one a state in the benchmark's split mode, each result merged back into one
struct Batch {
    std::vector<Job> jobs;
    std::vector<std::vector<std::size_t>> members;

    std::size_t add(std::vector<Job> group)
    {
        members.emplace_back();
        for (Job& job : group) {
            members.back().push_back(jobs.size());
            jobs.push_back(std::move(job));
        }
        return members.size() - 1;
    }

    JobResult merged(const std::vector<JobResult>& results, std::size_t member) const
    {
        JobResult merged;
        merged.ok = true;
        for (std::size_t index : members[member]) {
            const JobResult& result = results[index];
            if (!result.ok) {
                merged.ok = false;
                merged.error = result.error;
                merged.rows.clear();
                return merged;
            }
            merged.rows.insert(merged.rows.end(), result.rows.begin(), result.rows.end());
            merged.seconds += result.seconds;
        }
        return merged;
    }
};

template <typename Build>
std::vector<Job> per_state(const Setup& setup, unsigned states, Build build)
{
    if (!setup.split_states)
        return {build(setup.decks)};
    std::vector<Job> jobs;
    for (unsigned state = 0; state < states; ++state) {
        DeckSettings settings = setup.decks;
        settings.states = {state};
        jobs.push_back(build(settings));
    }
    return jobs;
}

struct CheckSet {
    bool readback = true, playback = true, capacitance = true, kit = true;
};

void add_items(std::map<std::string, Verdict>& verdicts, const Report& report)
{
    for (const Item& item : report.items)
        if (!item.pass)
            verdicts[key(item.corner, item.cell)].failures.push_back(item);
}

std::string check_report_line(const Item& item)
{
    return fmt::format("{:<11} {:<16} {:<15} {:<14} {:<12} {:>14.6g} {:>14.6g} {:>12.4g} {}", item.check, item.cell,
                       item.corner, item.state.empty() ? "-" : item.state, item.what.empty() ? "-" : item.what,
                       item.written, item.measured, item.bound, item.pass ? "pass" : "FAIL");
}

struct Worst {
    double relative = -1;
    double share = -1;      // error over bound
    std::string error;      // with its unit
    std::string where;
};

void track_worst(Worst& worst, const Item& item)
{
    double error = std::fabs(item.written - item.measured);
    double relative = item.measured != 0 ? error / std::fabs(item.measured) : 0;
    double share = item.bound > 0 ? error / item.bound : 0;
    if (share > worst.share) {
        worst.share = share;
        worst.relative = relative;
        worst.where = item.cell + " " + item.corner + " " + item.state + " " + item.what;
        if (item.check == "capacitance")
            worst.error = fmt::format("{:.4f} fF", error * 1e15);
        else
            worst.error = fmt::format("{:.4f} {}", error * 1e12, item.what == "power" ? "pW" : "pA");
    }
}

// read-back, playback, capacitance playback and kit comparison on staged cells
void run_checks(const Setup& setup, std::vector<Staged>& staged, const CheckSet& checks,
                std::map<std::string, Verdict>& verdicts, std::ostream& out, std::ostream& err)
{
    const Config& config = setup.config;
    std::vector<Item> all;

    if (checks.readback)
        for (const Staged& cell : staged) {
            try {
                Report report = read_back(cell.library, cell.result);
                add_items(verdicts, report);
                all.insert(all.end(), report.items.begin(), report.items.end());
            } catch (const Error& fault) {
                verdicts[key(cell.corner, cell.cell)].reasons.push_back(fault.what());
            }
        }

    if (checks.playback || checks.capacitance) {
        Batch batch;
        struct Owner {
            std::size_t cell;
            bool playback;
            std::size_t member;
        };
        std::vector<Owner> owners;
        for (std::size_t index = 0; index < staged.size(); ++index) {
            const Staged& cell = staged[index];
            try {
                unsigned states = 1u << cell.result.inputs.size();
                if (checks.playback)
                    owners.push_back({index, true, batch.add(per_state(setup, states, [&](const DeckSettings& decks) {
                                          return playback_job(cell.library, setup.kit.netlist, config.corners, decks);
                                      }))});
                if (checks.capacitance)
                    owners.push_back({index, false,
                                      batch.add({capacitance_playback_job(cell.library, setup.kit.netlist,
                                                                          config.corners, setup.decks)})});
            } catch (const Error& fault) {
                verdicts[key(cell.corner, cell.cell)].reasons.push_back(fault.what());
            }
        }
        Cache cache(config.cache, setup.digest, config.use_cache);
        std::vector<JobResult> results = run_jobs(batch.jobs, setup.pool, cache, out);
        for (const Owner& owner : owners) {
            const Staged& cell = staged[owner.cell];
            JobResult result = batch.merged(results, owner.member);
            if (!result.ok) {
                verdicts[key(cell.corner, cell.cell)].reasons.push_back(result.error);
                continue;
            }
            try {
                Report report = owner.playback
                                    ? playback_judge(cell.library, read_datasheet_csv(cell.csv), result, config.corners)
                                    : capacitance_playback_judge(cell.library, result, config.corners);
                add_items(verdicts, report);
                all.insert(all.end(), report.items.begin(), report.items.end());
            } catch (const Error& fault) {
                verdicts[key(cell.corner, cell.cell)].reasons.push_back(fault.what());
            }
        }
    }

    if (checks.kit)
        for (const Corner& corner : config.corners) {
            std::vector<Group> libraries;
            std::vector<std::string> cells;
            for (const Staged& cell : staged)
                if (cell.corner == corner.name) {
                    libraries.push_back(cell.library);
                    cells.push_back(cell.cell);
                }
            if (libraries.empty())
                continue;
            fs::path reference = setup.kit.corner_liberty(corner.name);
            if (!fs::exists(reference)) {
                out << "kit comparison at " << corner.name << ": the kit ships no Liberty for this corner, "
                    << "so its states are not compared\n";
                continue;
            }
            Group shipped = reference == setup.kit.typical_liberty() ? Group() : read_liberty(reference);
            const Group& kit = reference == setup.kit.typical_liberty() ? setup.typical : shipped;
            KitComparison comparison = compare_with_kit(libraries, kit, corner.name);
            add_items(verdicts, comparison.report);
            all.insert(all.end(), comparison.report.items.begin(), comparison.report.items.end());
            write_text(setup.reports / ("kit_" + corner.name + ".txt"), comparison.histogram);
            out << comparison.histogram;
            if (!comparison.pass)
                for (const std::string& cell : cells)
                    verdicts[key(corner.name, cell)].reasons.push_back(
                        fmt::format("kit median error {:.1f}% at {} is over {:.0f}%", 100 * comparison.median,
                                    corner.name, 100 * kit_median_bound));
        }

    // per-item report
    std::ostringstream lines;
    lines << fmt::format("{:<11} {:<16} {:<15} {:<14} {:<12} {:>14} {:>14} {:>12} {}\n", "check", "cell", "corner",
                         "state", "what", "written", "measured", "bound", "verdict");
    std::map<std::string, Worst> worst;
    for (const Item& item : all) {
        lines << check_report_line(item) << "\n";
        if (item.check == "playback" || item.check == "capacitance")
            track_worst(worst[item.check], item);
    }
    for (const auto& [check, figure] : worst) {
        std::string line = fmt::format("{} worst error: {}, {:.3f}% ({:.2f} of its bound) at {}", check,
                                       figure.error, 100 * figure.relative, figure.share, figure.where);
        lines << line << "\n";
        out << line << "\n";
    }
    write_text(setup.reports / "checks.txt", lines.str());

    for (const auto& [name, verdict] : verdicts) {
        for (const std::string& reason : verdict.reasons)
            err << "FAIL " << reason << "\n";
        for (const Item& item : verdict.failures)
            err << "FAIL " << item.message << "\n";
    }
}

std::vector<Verdict> ordered(const Setup& setup, std::map<std::string, Verdict>& verdicts)
{
    std::vector<Verdict> list;
    for (const Corner& corner : setup.config.corners)
        for (const std::string& cell : setup.config.cells) {
            Verdict& verdict = verdicts[key(corner.name, cell)];
            verdict.cell = cell;
            verdict.corner = corner.name;
            list.push_back(verdict);
        }
    return list;
}

void write_datasheets(const Setup& setup, const std::vector<Verdict>& verdicts, const std::vector<Staged>& staged)
{
    std::map<std::string, std::vector<CellResult>> by_cell;
    std::string csv = datasheet_csv_header();
    for (const Verdict& verdict : verdicts) {
        if (!verdict.pass())
            continue;
        for (const Staged& cell : staged)
            if (cell.cell == verdict.cell && cell.corner == verdict.corner) {
                by_cell[cell.cell].push_back(cell.result);
                csv += datasheet_csv_rows(cell.result);
            }
    }
    for (const std::string& cell : setup.config.cells) {
        fs::path file = setup.datasheet / (cell + ".rst");
        if (by_cell.count(cell))
            write_text(file, datasheet_rst(by_cell[cell]));
        else
            fs::remove(file);
    }
    write_text(setup.datasheet / "leakage.csv", csv);
}

}

std::string Verdict::summary() const
{
    if (pass())
        return cell + " " + corner + " published";
    return cell + " " + corner + " not published:" + faults();
}

std::string Verdict::faults() const
{
    std::vector<std::string> parts = reasons;
    std::vector<std::string> checks;
    std::map<std::string, std::vector<std::string>> states;
    for (const Item& item : failures) {
        if (!states.count(item.check))
            checks.push_back(item.check);
        auto& list = states[item.check];
        std::string state = item.state.empty() ? item.what : item.state;
        if (std::find(list.begin(), list.end(), state) == list.end())
            list.push_back(state);
    }
    for (const std::string& check : checks) {
        std::string part = check + " fails on";
        std::sort(states[check].begin(), states[check].end());
        for (const std::string& state : states[check])
            part += " " + state;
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

int run_command(const Options& options, std::ostream& out, std::ostream& err)
{
    Setup setup;
    if (!prepared(options, setup, err))
        return 2;
    const Config& config = setup.config;

    try {
        // characterisation jobs
        Batch batch;
        struct Owner {
            std::string corner, cell;
            std::size_t leakage, logic, capacitance;
        };
        std::vector<Owner> owners;
        for (const Corner& corner : config.corners)
            for (const std::string& cell : config.cells) {
                const Subckt& subckt = setup.netlist.cell(cell);
                unsigned states = 1u << subckt.inputs.size();
                Owner owner{corner.name, cell, 0, 0, 0};
                owner.leakage = batch.add(per_state(setup, states, [&](const DeckSettings& decks) {
                    return leakage_job(subckt, corner, decks);
                }));
                owner.logic = batch.add(per_state(setup, states, [&](const DeckSettings& decks) {
                    return logic_job(subckt, corner, decks);
                }));
                owner.capacitance = batch.add({capacitance_job(subckt, corner, setup.decks)});
                owners.push_back(owner);
            }
        Cache cache(config.cache, setup.digest, config.use_cache);
        std::vector<JobResult> results = run_jobs(batch.jobs, setup.pool, cache, out);

        std::map<std::string, Verdict> verdicts;
        std::vector<Staged> staged;
        for (const Owner& owner : owners) {
            const Corner& corner = config.corner(owner.corner);
            const std::string& cell = owner.cell;
            JobResult leakage = batch.merged(results, owner.leakage);
            JobResult logic = batch.merged(results, owner.logic);
            JobResult capacitance = batch.merged(results, owner.capacitance);
            Verdict& verdict = verdicts[key(corner.name, cell)];
            for (const JobResult* result : {&leakage, &logic, &capacitance})
                if (!result->ok)
                    verdict.reasons.push_back(result->error);
            if (!verdict.reasons.empty()) {
                remove_staged(setup, corner.name, cell);
                continue;
            }
            try {
                CellResult result = characterise(setup.netlist.cell(cell), corner, setup.areas.at(cell), leakage.rows,
                                                  logic.rows, capacitance.rows);
                fs::create_directories(setup.stage / corner.name);
                save_result(result, staged_file(setup, corner.name, cell, ".json"));
                write_text(staged_file(setup, corner.name, cell, ".lib"),
                           write_liberty(result, setup.header, options.command_line));
                write_text(staged_file(setup, corner.name, cell, ".csv"),
                           datasheet_csv_header() + datasheet_csv_rows(result));
                staged.push_back(load_staged(setup, corner.name, cell));
            } catch (const Error& fault) {
                verdict.reasons.push_back(fault.what());
                remove_staged(setup, corner.name, cell);
            }
        }

        run_checks(setup, staged, CheckSet{}, verdicts, out, err);

        std::vector<Verdict> list = ordered(setup, verdicts);
        int published = publish(setup.stage, setup.lib, list);
        write_datasheets(setup, list, staged);

        for (const Verdict& verdict : list)
            out << verdict.summary() << "\n";
        out << fmt::format("published {} of {} cells and corners to {}\n", published, list.size(),
                           setup.lib.string());
        struct rusage self {}, children {};
        getrusage(RUSAGE_SELF, &self);
        getrusage(RUSAGE_CHILDREN, &children);
        out << fmt::format("peak resident memory: udleaksheet {:.1f} MB, largest ngspice {:.1f} MB\n",
                           self.ru_maxrss / 1024.0, children.ru_maxrss / 1024.0);
        return published == static_cast<int>(list.size()) ? 0 : 1;
    } catch (const Error& fault) {
        err << "udleaksheet: " << fault.what() << "\n";
        return 1;
    }
}

int check_command(const Options& options, const std::string& which, std::ostream& out, std::ostream& err)
{
    CheckSet checks{false, false, false, false};
    if (which == "readback" || which == "all")
        checks.readback = true;
    if (which == "playback" || which == "all")
        checks.playback = true;
    if (which == "capacitance" || which == "all")
        checks.capacitance = true;
    if (which == "kit" || which == "all")
        checks.kit = true;
    if (!checks.readback && !checks.playback && !checks.capacitance && !checks.kit) {
        err << "udleaksheet: unknown check '" << which << "' (readback, playback, capacitance, kit, all)\n";
        return 2;
    }

    Setup setup;
    if (!prepared(options, setup, err))
        return 2;

    try {
        std::vector<Staged> staged;
        for (const Corner& corner : setup.config.corners)
            for (const std::string& cell : setup.config.cells)
                staged.push_back(load_staged(setup, corner.name, cell));
        for (const Staged& cell : staged)
            cell_group(cell);
        std::map<std::string, Verdict> verdicts;
        run_checks(setup, staged, checks, verdicts, out, err);
        std::vector<Verdict> list = ordered(setup, verdicts);
        bool pass = true;
        for (const Verdict& verdict : list) {
            out << (verdict.pass() ? verdict.cell + " " + verdict.corner + " passes"
                                   : verdict.cell + " " + verdict.corner + " fails:" + verdict.faults()) << "\n";
            pass = pass && verdict.pass();
        }
        return pass ? 0 : 1;
    } catch (const Error& fault) {
        err << "udleaksheet: " << fault.what() << "\n";
        return 1;
    }
}

}
