#include "app/flow.hpp"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <map>
#include <memory>
#include <set>
#include <thread>

#include <sys/resource.h>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "app/lock.hpp"
#include "characterise/characterise.hpp"
#include "check/report.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "kit/kit.hpp"
#include "kit/netlist.hpp"
#include "liberty/tree.hpp"
#include "liberty/writer.hpp"
#include "logic/logic.hpp"
#include "report/datasheet.hpp"
#include "spice/batch.hpp"
#include "spice/cache.hpp"
#include "spice/decks.hpp"
#include "spice/pool.hpp"

namespace udl {

namespace fs = std::filesystem;

Config configured(const Options& options)
{
    Config config = load_config(options.config);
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
    return config;
}
using nlohmann::json;

namespace {

struct Setup {
    Config config;
    Kit kit;
    Netlist netlist;
    std::map<std::string, double> areas;
    LibertyHeader header;
    std::map<std::string, std::shared_ptr<const Group>> kit_libraries;   // by corner, if shipped
    std::string digest;
    fs::path stage, lib, datasheet, reports, plots;
    DeckSettings decks;
    PoolSettings pool;
};

// all input, before any write
Setup prepare(const Options& options)
{
    Setup setup;
    Config& config = setup.config;
    config = configured(options);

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

    // kit references
    auto typical = std::make_shared<const Group>(read_kit_liberty(setup.kit.typical_liberty()));
    setup.header = kit_header(*typical);
    for (const Corner& corner : config.corners) {
        fs::path reference = setup.kit.corner_liberty(corner.name);
        std::string where = at(config.file.string(), corner.line);
        bool shipped = fs::is_regular_file(reference);
        if (!shipped && corner.no_kit_reference.empty())
            throw Error(where + ": corner " + corner.name + " has no kit Liberty at " + reference.string() +
                        "; name a corner the kit ships, or give no_kit_reference with the reason");
        if (shipped && !corner.no_kit_reference.empty())
            throw Error(where + ": corner " + corner.name + " has no_kit_reference, but the kit ships " +
                        reference.string());
        if (shipped)
            setup.kit_libraries[corner.name] =
                reference == setup.kit.typical_liberty() ? typical : std::make_shared<const Group>(read_kit_liberty(reference));
    }
    setup.digest = kit_digest(setup.kit, ngspice_version(config.launcher, config.ngspice));

    setup.stage = config.build / "stage";
    setup.lib = config.build / "lib";
    setup.datasheet = config.build / "datasheet";
    setup.reports = config.build / "reports";
    setup.plots = config.build / "plots";
    setup.decks.limits = config.limits;
    setup.decks.split_states = options.split_states;
    setup.pool.workers = config.jobs;
    setup.pool.runs = config.build / "runs";
    setup.pool.spiceinit = setup.kit.spiceinit;
    setup.pool.launcher = config.launcher;
    setup.pool.ngspice = config.ngspice;
    setup.pool.pdk = config.kit;
    setup.pool.pdk_root = config.pdk_root;
    return setup;
}

std::string key(const std::string& corner, const std::string& cell)
{
    return corner + "/" + cell;
}

using Verdicts = std::map<std::string, Verdict>;

// cache counts of the command
struct Tally {
    int read = 0, run = 0, rejected = 0;

    void add(const std::vector<Job>& jobs, const std::vector<JobResult>& results, Verdicts& verdicts)
    {
        for (std::size_t index = 0; index < results.size(); ++index) {
            const JobResult& result = results[index];
            if (result.cached) {
                ++read;
                auto& entries = verdicts[key(jobs[index].corner, jobs[index].cell)].cache_entries;
                if (std::find(entries.begin(), entries.end(), result.cache_entry) == entries.end())
                    entries.push_back(result.cache_entry);
            } else {
                ++run;
            }
            rejected += result.entry_rejected ? 1 : 0;
        }
    }

    std::string line() const
    {
        return fmt::format("cache: {} read, {} run, {} failed their content check and ran again", read, run,
                           rejected);
    }
};

std::vector<JobResult> run_batch(const Setup& setup, const Batch& batch, Tally& tally, Verdicts& verdicts,
                                 std::ostream& out)
{
    Cache cache(setup.config.cache, setup.digest, setup.config.use_cache);
    std::vector<JobResult> results = run_jobs(batch.jobs(), setup.pool, cache, out);
    tally.add(batch.jobs(), results, verdicts);
    return results;
}

// characterise into build/stage
std::vector<StagedCell> characterise_all(const Setup& setup, const std::string& command, Tally& tally,
                                         Verdicts& verdicts, std::ostream& out)
{
    const Config& config = setup.config;
    struct Owner {
        const Corner* corner = nullptr;
        const Subckt* cell = nullptr;
        std::size_t logic = 0, leakage = 0, capacitance = 0;
        JobResult logic_result;
        std::string problem;   // no leakage or capacitance jobs
    };
    std::vector<Owner> owners;
    for (const Corner& corner : config.corners)
        for (const std::string& name : config.cells) {
            Owner owner;
            owner.corner = &corner;
            owner.cell = &setup.netlist.cell(name);
            owners.push_back(owner);
        }

    // logic first, because the driver-off capacitance jobs need each output's Z states
    Batch logic_batch;
    for (Owner& owner : owners) {
        const Subckt& cell = *owner.cell;
        owner.logic = logic_batch.add(per_state(setup.decks, state_count(cell.inputs.size()),
                                                [&](const DeckSettings& decks) {
                                                    return logic_job(cell, *owner.corner, decks);
                                                }));
    }
    std::vector<JobResult> logic_results = run_batch(setup, logic_batch, tally, verdicts, out);

    // capacitance groups
    std::vector<JobGroup> capacitance(owners.size());
    std::vector<std::size_t> order;
    for (std::size_t index = 0; index < owners.size(); ++index) {
        Owner& owner = owners[index];
        owner.logic_result = logic_batch.merged(logic_results, owner.logic);
        if (!owner.logic_result.ok) {
            owner.problem = owner.logic_result.error;
            continue;
        }
        try {
            auto floating = floating_states(*owner.cell, *owner.corner, owner.logic_result.rows);
            capacitance[index].jobs = capacitance_jobs(*owner.cell, *owner.corner, floating, setup.decks);
        } catch (const Error& fault) {
            owner.problem = fault.what();
            continue;
        }
        order.push_back(index);
    }

    // the widest cells' capacitance ahead of every leakage job, so no long job starts last
    auto cost = [&](std::size_t index) {
        std::size_t copies = 0;
        for (const Job& job : capacitance[index].jobs)
            copies += job.expected.size();
        return copies * owners[index].cell->devices.size();
    };
    std::vector<std::size_t> widest = order;
    std::stable_sort(widest.begin(), widest.end(),
                     [&](std::size_t left, std::size_t right) { return cost(left) > cost(right); });
    Batch batch;
    for (std::size_t index : widest)
        owners[index].capacitance = batch.add(std::move(capacitance[index]));
    for (std::size_t index : order) {
        Owner& owner = owners[index];
        const Subckt& cell = *owner.cell;
        owner.leakage = batch.add(per_state(setup.decks, state_count(cell.inputs.size()),
                                            [&](const DeckSettings& decks) {
                                                return leakage_job(cell, *owner.corner, decks);
                                            }));
    }
    std::vector<JobResult> results = run_batch(setup, batch, tally, verdicts, out);

    std::vector<StagedCell> staged;
    for (const Owner& owner : owners) {
        const Corner& corner = *owner.corner;
        const std::string& name = owner.cell->name;
        Verdict& verdict = verdicts[key(corner.name, name)];
        if (!owner.problem.empty()) {
            verdict.reasons.push_back(owner.problem);
            remove_staged(setup.stage, corner.name, name);
            continue;
        }
        JobResult leakage = batch.merged(results, owner.leakage);
        JobResult capacitance = batch.merged(results, owner.capacitance);
        for (const JobResult* result : {&leakage, &capacitance})
            if (!result->ok)
                verdict.reasons.push_back(result->error);
        if (!verdict.reasons.empty()) {
            remove_staged(setup.stage, corner.name, name);
            continue;
        }
        try {
            CellResult result = characterise(*owner.cell, corner, setup.areas.at(name), leakage.rows,
                                              owner.logic_result.rows, capacitance.rows);
            write_staged(setup.stage, result, write_liberty(result, setup.header, command),
                         datasheet_csv_header() + datasheet_csv_rows(result), verdict.cache_entries);
            staged.push_back(load_staged(setup.stage, corner.name, name));
        } catch (const Error& fault) {
            verdict.reasons.push_back(fault.what());
            remove_staged(setup.stage, corner.name, name);
        }
    }
    return staged;
}

// what a report stage gave the datasheets at one corner, for the commands that do not run that stage
const char* const datasheet_inputs = "datasheet.json";

void save_datasheet_inputs(const fs::path& file, const Report& report)
{
    json sweeps = json::array(), factors = json::array();
    for (const SweepResult& result : report.sweeps) {
        const CellSweep& sweep = result.sweep;
        json states = json::array();
        for (const SweepState& state : sweep.states) {
            json points = json::array();
            for (const SweepPoint& point : state.points)
                points.push_back({{"temperature", point.temperature}, {"ok", point.ok}, {"power", point.power},
                                  {"error", point.error}});
            states.push_back({{"when", state.when}, {"points", points}});
        }
        sweeps.push_back({{"cell", sweep.cell}, {"corner", sweep.corner}, {"vdd", sweep.vdd},
                          {"corner_temperature", sweep.corner_temperature}, {"states", states},
                          {"plot", result.plot.generic_string()}, {"plot_error", result.plot_error}});
    }
    for (const StackFactor& factor : report.stack_factors)
        factors.push_back({{"cell", factor.cell}, {"corner", factor.corner}, {"state", factor.state},
                           {"predicted", factor.predicted}, {"model", factor.model},
                           {"simulated", factor.simulated}, {"spice", factor.spice}});
    write_text(file, json{{"sweeps", sweeps}, {"stack_factors", factors}}.dump(1) + "\n");
}

// throws Error naming the file
void load_datasheet_inputs(const fs::path& file, std::vector<SweepResult>& sweeps, std::vector<StackFactor>& factors)
{
    try {
        json data = json::parse(read_file(file, "kept datasheet input"));
        for (const json& entry : data.at("sweeps")) {
            SweepResult& result = sweeps.emplace_back();
            CellSweep& sweep = result.sweep;
            sweep.cell = entry.at("cell").get<std::string>();
            sweep.corner = entry.at("corner").get<std::string>();
            sweep.vdd = entry.at("vdd").get<double>();
            sweep.corner_temperature = entry.at("corner_temperature").get<double>();
            for (const json& state_entry : entry.at("states")) {
                SweepState& state = sweep.states.emplace_back();
                state.when = state_entry.at("when").get<std::string>();
                for (const json& point_entry : state_entry.at("points")) {
                    SweepPoint& point = state.points.emplace_back();
                    point.temperature = point_entry.at("temperature").get<double>();
                    point.ok = point_entry.at("ok").get<bool>();
                    point.power = point_entry.at("power").get<double>();
                    point.error = point_entry.at("error").get<std::string>();
                }
            }
            result.plot = entry.at("plot").get<std::string>();
            result.plot_error = entry.at("plot_error").get<std::string>();
        }
        for (const json& entry : data.at("stack_factors")) {
            StackFactor& factor = factors.emplace_back();
            factor.cell = entry.at("cell").get<std::string>();
            factor.corner = entry.at("corner").get<std::string>();
            factor.state = entry.at("state").get<std::string>();
            factor.predicted = entry.at("predicted").get<bool>();
            factor.model = entry.at("model").get<double>();
            factor.simulated = entry.at("simulated").get<bool>();
            factor.spice = entry.at("spice").get<double>();
        }
    } catch (const json::exception& fault) {
        throw Error(file.string() + ": " + fault.what());
    }
}

void fail_corner(Verdicts& verdicts, const StageContext& context, const std::string& reason)
{
    for (const StagedCell* cell : context.cells)
        verdicts[key(cell->corner, cell->cell)].reasons.push_back(reason);
}

// all stages, one pool call
std::vector<Item> run_stages(const Setup& setup, const std::vector<const StagedCell*>& cells, const Stages& stages,
                             bool gates, Tally& tally, Verdicts& verdicts, std::ostream& out, std::ostream& err,
                             std::vector<SweepResult>* sweeps = nullptr, std::vector<StackFactor>* factors = nullptr)
{
    struct Planned {
        const Stage* stage;
        StageContext context;
        std::vector<std::size_t> members;
        bool broken = false;
    };
    Batch batch;
    std::vector<Planned> plan;
    for (const auto& stage : stages)
        for (const Corner& corner : setup.config.corners) {
            StageContext context{corner, setup.config.corners, {}, setup.kit.netlist, nullptr, setup.decks, {}, {},
                                 setup.config.yosys, setup.config.sta, setup.plots};
            context.work = setup.config.build / stage->name() / corner.name;
            for (const StagedCell* cell : cells)
                if (cell->corner == corner.name)
                    context.cells.push_back(cell);
            if (context.cells.empty())
                continue;
            auto library = setup.kit_libraries.find(corner.name);
            if (library != setup.kit_libraries.end()) {
                context.kit_library = library->second.get();
                context.kit_liberty = setup.kit.corner_liberty(corner.name);
            }

            Planned planned{stage.get(), context, {}, false};
            try {
                for (JobGroup& group : stage->jobs(context))
                    planned.members.push_back(batch.add(std::move(group)));
            } catch (const Error& fault) {
                fail_corner(verdicts, context, stage->name() + " at " + corner.name + ": " + fault.what());
                planned.broken = true;
            }
            plan.push_back(std::move(planned));
        }
    std::vector<JobResult> results = run_batch(setup, batch, tally, verdicts, out);

    // judges run side by side on the workers, because the sta judge waits on Yosys and OpenSTA
    struct Judged {
        Report report;
        std::string error;
    };
    std::vector<Judged> judged(plan.size());
    std::atomic<std::size_t> next{0};
    auto judge = [&] {
        for (std::size_t index = next++; index < plan.size(); index = next++) {
            const Planned& planned = plan[index];
            if (planned.broken)
                continue;
            std::vector<JobResult> merged;
            for (std::size_t member : planned.members)
                merged.push_back(batch.merged(results, member));
            try {
                judged[index].report = planned.stage->judge(planned.context, merged);
            } catch (const std::exception& fault) {
                judged[index].error = fault.what();
            }
        }
    };
    std::vector<std::thread> threads;
    for (int worker = 1; worker < setup.config.jobs; ++worker)
        threads.emplace_back(judge);
    judge();
    for (std::thread& thread : threads)
        thread.join();

    std::vector<Item> items;
    for (std::size_t index = 0; index < plan.size(); ++index) {
        const Planned& planned = plan[index];
        const fs::path kept = planned.context.work / datasheet_inputs;
        if (!gates)
            fs::remove(kept);
        if (planned.broken)
            continue;
        try {
            if (!judged[index].error.empty())
                throw Error(judged[index].error);
            const Report& report = judged[index].report;
            if (!gates)
                save_datasheet_inputs(kept, report);
            for (const auto& [file, text] : report.texts) {
                write_text(setup.reports / file, text);
                out << text;
            }
            for (const std::string& note : report.notes)
                err << note << "\n";
            if (sweeps)
                sweeps->insert(sweeps->end(), report.sweeps.begin(), report.sweeps.end());
            if (factors)
                factors->insert(factors->end(), report.stack_factors.begin(), report.stack_factors.end());
            for (const Item& item : report.items) {
                items.push_back(item);
                if (!item.failed())
                    continue;
                for (const StagedCell* cell : planned.context.cells)
                    if (item.cell.empty() || item.cell == cell->cell)
                        verdicts[key(cell->corner, cell->cell)].failures.push_back(item);
            }
        } catch (const Error& fault) {
            fail_corner(verdicts, planned.context,
                        planned.stage->name() + " at " + planned.context.corner.name + ": " + fault.what());
        }
    }

    // a corner row stands in every cell's verdict, so print each line once
    std::set<std::string> printed;
    for (const auto& [name, verdict] : verdicts) {
        std::vector<std::string> lines = verdict.reasons;
        for (const Item& item : verdict.failures)
            lines.push_back(item.message);
        for (const std::string& line : lines)
            if (printed.insert(line).second)
                err << (gates ? "FAIL " : "MISS ") << line << "\n";
    }
    return items;
}

void write_checks(const Setup& setup, const std::vector<Item>& items, std::ostream& out)
{
    std::string text = checks_table(items);
    for (const std::string& line : worst_errors(items)) {
        text += line + "\n";
        out << line << "\n";
    }
    write_text(setup.reports / "checks.txt", text);
}

std::vector<Verdict> ordered(const Setup& setup, Verdicts& verdicts)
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

void write_datasheets(const Setup& setup, const std::vector<Verdict>& verdicts, const std::vector<StagedCell>& staged,
                      const std::vector<SweepResult>& sweeps, const std::vector<StackFactor>& factors)
{
    // plots linked from the datasheet's own folder
    std::map<std::string, std::vector<SweepResult>> sweeps_of;
    for (SweepResult sweep : sweeps) {
        if (!sweep.plot.empty())
            sweep.plot = sweep.plot.lexically_relative(setup.datasheet);
        sweeps_of[sweep.sweep.cell].push_back(std::move(sweep));
    }

    std::map<std::string, std::vector<CellResult>> by_cell;
    std::string csv = datasheet_csv_header();
    for (const Verdict& verdict : verdicts) {
        if (!verdict.pass())
            continue;
        for (const StagedCell& cell : staged)
            if (cell.cell == verdict.cell && cell.corner == verdict.corner) {
                by_cell[cell.cell].push_back(cell.result);
                csv += datasheet_csv_rows(cell.result);
            }
    }
    for (const std::string& cell : setup.config.cells) {
        fs::path file = setup.datasheet / (cell + ".rst");
        if (by_cell.count(cell))
            write_text(file, datasheet_rst(by_cell[cell], sweeps_of[cell], factors));
        else
            fs::remove(file);
    }
    write_text(setup.datasheet / "leakage.csv", csv);
}

void remove_file(const fs::path& file, const std::string& why, std::ostream& out)
{
    fs::remove(file);
    out << "removed " << file.string() << ": " << why << "\n";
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
               const std::string& why = "not a configured cell and corner")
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

// reports on the published cells, then the datasheets with their sweeps; false on any miss
bool report_published(const Setup& setup, const std::vector<Verdict>& list, const std::vector<StagedCell>& staged,
                      const Stages& reports, Tally& tally, std::ostream& out, std::ostream& err)
{
    std::vector<const StagedCell*> passed;
    std::set<fs::path> plots;
    for (const Verdict& verdict : list) {
        if (!verdict.pass())
            continue;
        for (const StagedCell& cell : staged)
            if (cell.cell == verdict.cell && cell.corner == verdict.corner)
                passed.push_back(&cell);
        for (const char* extension : {".svg", ".gp"})
            plots.insert(setup.plots / (verdict.cell + "_" + verdict.corner + extension));
    }

    // a report that throws still leaves the datasheets written
    fs::create_directories(setup.plots);
    Verdicts misses;
    std::vector<SweepResult> sweeps;
    std::vector<StackFactor> factors;
    bool reported = true;
    try {
        run_stages(setup, passed, reports, false, tally, misses, out, err, &sweeps, &factors);
        for (const auto& entry : misses)
            reported = reported && entry.second.pass();
    } catch (const Error& fault) {
        err << "MISS reports: " << fault.what() << "\n";
        reported = false;
    }

    // the other reports as their last run left them, for the published cells alone
    std::set<std::string> ran, corners;
    for (const auto& stage : reports)
        ran.insert(stage->name());
    for (const StagedCell* cell : passed)
        corners.insert(cell->corner);
    auto published = [&](const std::string& cell, const std::string& corner) {
        return std::any_of(passed.begin(), passed.end(), [&](const StagedCell* one) {
            return one->cell == cell && one->corner == corner;
        });
    };
    for (const auto& stage : report_stages()) {
        if (ran.count(stage->name()))
            continue;
        for (const std::string& corner : corners) {
            fs::path file = setup.config.build / stage->name() / corner / datasheet_inputs;
            if (!fs::exists(file))
                continue;
            std::vector<SweepResult> kept_sweeps;
            std::vector<StackFactor> kept_factors;
            try {
                load_datasheet_inputs(file, kept_sweeps, kept_factors);
            } catch (const Error& fault) {
                err << "MISS " << stage->name() << " at " << corner << ": " << fault.what() << "\n";
                reported = false;
                continue;
            }
            for (SweepResult& sweep : kept_sweeps)
                if (published(sweep.sweep.cell, sweep.sweep.corner))
                    sweeps.push_back(std::move(sweep));
            for (StackFactor& factor : kept_factors)
                if (published(factor.cell, factor.corner))
                    factors.push_back(std::move(factor));
        }
    }
    write_datasheets(setup, list, staged, sweeps, factors);
    keep_only(setup.plots, plots, out, "not a published cell and corner");
    return reported;
}

std::vector<const StagedCell*> pointers(const std::vector<StagedCell>& cells)
{
    std::vector<const StagedCell*> list;
    for (const StagedCell& cell : cells)
        list.push_back(&cell);
    return list;
}

void print_memory(std::ostream& out)
{
    struct rusage self {}, children {};
    getrusage(RUSAGE_SELF, &self);
    getrusage(RUSAGE_CHILDREN, &children);
    out << fmt::format("peak resident memory: udleaksheet {:.1f} MB, largest ngspice {:.1f} MB\n",
                       self.ru_maxrss / 1024.0, children.ru_maxrss / 1024.0);
}

int prepared(const Options& options, Setup& setup, std::ostream& err)
{
    try {
        setup = prepare(options);
        return 0;
    } catch (const Error& fault) {
        err << "udleaksheet: " << fault.what() << "\n";
        return 2;
    }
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

int run_command(const Options& options, std::ostream& out, std::ostream& err)
{
    return run_command(options, out, err, gate_stages(), report_stages());
}

int run_command(const Options& options, std::ostream& out, std::ostream& err, const Stages& gates,
                const Stages& reports)
{
    Setup setup;
    if (int status = prepared(options, setup, err))
        return status;

    try {
        BuildLock lock(setup.config.build);
        remove_partials(setup, out);

        Tally tally;
        Verdicts verdicts;
        std::vector<StagedCell> staged = characterise_all(setup, options.command_line, tally, verdicts, out);
        std::vector<Item> items = run_stages(setup, pointers(staged), gates, true, tally, verdicts, out, err);
        write_checks(setup, items, out);

        std::vector<Verdict> list = ordered(setup, verdicts);
        int published = publish(setup.stage, setup.lib, list);
        remove_unconfigured(setup, out);
        bool reported = report_published(setup, list, staged, reports, tally, out, err);

        for (const std::string& line : corner_failures(items))
            out << line << "\n";
        for (const Verdict& verdict : list)
            out << verdict.summary() << "\n";
        out << fmt::format("published {} of {} cells and corners to {}\n", published, list.size(),
                           setup.lib.string());
        out << tally.line() << "\n";
        print_memory(out);
        return published == static_cast<int>(list.size()) && reported ? 0 : 1;
    } catch (const Error& fault) {
        err << "udleaksheet: " << fault.what() << "\n";
        return 1;
    }
}

int leakage_command(const Options& options, std::ostream& out, std::ostream& err)
{
    Setup setup;
    if (int status = prepared(options, setup, err))
        return status;

    try {
        BuildLock lock(setup.config.build);
        Batch batch;
        std::vector<std::size_t> members;
        for (const Corner& corner : setup.config.corners)
            for (const std::string& name : setup.config.cells) {
                const Subckt& cell = setup.netlist.cell(name);
                members.push_back(batch.add(per_state(setup.decks, state_count(cell.inputs.size()),
                                                      [&](const DeckSettings& decks) {
                                                          return leakage_job(cell, corner, decks);
                                                      })));
            }

        // the wall time covers the pool alone, so kit reading and the ngspice version are left out
        Tally tally;
        Verdicts verdicts;
        const auto start = std::chrono::steady_clock::now();
        std::vector<JobResult> results = run_batch(setup, batch, tally, verdicts, out);
        const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

        bool pass = true;
        for (std::size_t member : members) {
            JobResult merged = batch.merged(results, member);
            if (!merged.ok) {
                err << "FAIL " << merged.error << "\n";
                pass = false;
            }
        }
        out << tally.line() << "\n";
        if (!pass) {
            err << "udleaksheet: a leakage job failed, so the stage has no wall time\n";
            return 1;
        }
        out << fmt::format("leakage stage: {} cells and corners, {} jobs, {} ngspice processes, {} workers, "
                           "wall {:.3f} s\n",
                           members.size(), batch.jobs().size(), tally.run, setup.pool.workers, wall);
        print_memory(out);
        return 0;
    } catch (const Error& fault) {
        err << "udleaksheet: " << fault.what() << "\n";
        return 1;
    }
}

int check_command(const Options& options, const std::string& which, std::ostream& out, std::ostream& err)
{
    Stages chosen;
    std::string names;
    for (const auto& stage : gate_stages()) {
        names += (names.empty() ? "" : ", ") + stage->name();
        if (which == "all" || which == stage->name())
            chosen.push_back(stage);
    }
    if (chosen.empty()) {
        err << "udleaksheet: unknown check '" << which << "' (" << names << " or all)\n";
        return 2;
    }

    Setup setup;
    if (int status = prepared(options, setup, err))
        return status;

    try {
        BuildLock lock(setup.config.build);
        std::vector<StagedCell> staged;
        for (const Corner& corner : setup.config.corners)
            for (const std::string& cell : setup.config.cells)
                staged.push_back(load_staged(setup.stage, corner.name, cell));

        Tally tally;
        Verdicts verdicts;
        for (const StagedCell& cell : staged)
            verdicts[key(cell.corner, cell.cell)].cache_entries = cell.cache_entries;
        std::vector<Item> items = run_stages(setup, pointers(staged), chosen, true, tally, verdicts, out, err);
        write_checks(setup, items, out);

        bool pass = true;
        for (const std::string& line : corner_failures(items))
            out << line << "\n";
        for (const Verdict& verdict : ordered(setup, verdicts)) {
            out << verdict.cell << " " << verdict.corner << (verdict.pass() ? " passes" : " fails:" + verdict.faults())
                << "\n";
            pass = pass && verdict.pass();
        }
        out << tally.line() << "\n";
        return pass ? 0 : 1;
    } catch (const Error& fault) {
        err << "udleaksheet: " << fault.what() << "\n";
        return 1;
    }
}

int sweep_command(const Options& options, std::ostream& out, std::ostream& err)
{
    Stages sweep;
    for (const auto& stage : report_stages())
        if (stage->name() == "sweep")
            sweep.push_back(stage);
    return sweep_command(options, out, err, sweep);
}

int sweep_command(const Options& options, std::ostream& out, std::ostream& err, const Stages& reports)
{
    return report_command(options, out, err, reports, "swept");
}

int model_command(const Options& options, std::ostream& out, std::ostream& err)
{
    Stages model;
    for (const auto& stage : report_stages())
        if (stage->name() == "model")
            model.push_back(stage);
    return report_command(options, out, err, model, "modelled");
}

int report_command(const Options& options, std::ostream& out, std::ostream& err, const Stages& reports,
                   const std::string& done)
{
    Setup setup;
    if (int status = prepared(options, setup, err))
        return status;

    try {
        BuildLock lock(setup.config.build);

        // the staged record must be the one that was published
        std::vector<StagedCell> staged;
        std::vector<Verdict> list;
        for (const Corner& corner : setup.config.corners)
            for (const std::string& cell : setup.config.cells) {
                Verdict& verdict = list.emplace_back();
                verdict.cell = cell;
                verdict.corner = corner.name;
                fs::path published = setup.lib / corner.name / (cell + ".lib");
                if (!fs::is_regular_file(published)) {
                    verdict.reasons.push_back("not published");
                    out << cell << " " << corner.name << " is not published in " << setup.lib.string()
                        << ", so it is not " << done << "\n";
                    continue;
                }
                StagedCell& record = staged.emplace_back(load_staged(setup.stage, corner.name, cell));
                if (read_file(record.lib, "staged library") != read_file(published, "published library"))
                    throw Error(record.lib.string() + " differs from the published " + published.string() +
                                ", so the staged record is not the published one; run udleaksheet run");
            }
        if (staged.empty())
            throw Error("no cell is published in " + setup.lib.string() + "; run udleaksheet run first");

        Tally tally;
        bool reported = report_published(setup, list, staged, reports, tally, out, err);
        out << tally.line() << "\n";
        return reported ? 0 : 1;
    } catch (const Error& fault) {
        err << "udleaksheet: " << fault.what() << "\n";
        return 1;
    }
}

}
