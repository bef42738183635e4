#include "app/setup.hpp"

#include <algorithm>

#include <sys/resource.h>

#include <fmt/format.h>

#include "common/command.hpp"
#include "common/error.hpp"
#include "spice/cache.hpp"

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
            setup.kit_libraries[corner.name] = reference == setup.kit.typical_liberty()
                                                   ? typical
                                                   : std::make_shared<const Group>(read_kit_liberty(reference));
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

int prepared(const Options& options, Setup& setup, std::ostream& err, const Stages& stages)
{
    try {
        setup = prepare(options);
        for (const auto& stage : stages)
            for (const std::string& program : stage->programs(setup.config))
                try {
                    find_program(program);
                } catch (const Error& fault) {
                    throw Error("the " + stage->name() + " gate needs " + program + ": " + fault.what());
                }
        return 0;
    } catch (const Error& fault) {
        err << "udleaksheet: " << fault.what() << "\n";
        return 2;
    }
}

std::string key(const std::string& corner, const std::string& cell)
{
    return corner + "/" + cell;
}

void Tally::add(const std::vector<Job>& jobs, const std::vector<JobResult>& results, Verdicts& verdicts)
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

std::string Tally::line() const
{
    return fmt::format("cache: {} read, {} run, {} failed their content check and ran again", read, run, rejected);
}

std::vector<JobResult> run_batch(const Setup& setup, const Batch& batch, Tally& tally, Verdicts& verdicts,
                                 std::ostream& out)
{
    Cache cache(setup.config.cache, setup.digest, setup.config.use_cache);
    std::vector<JobResult> results = run_jobs(batch.jobs(), setup.pool, cache, out);
    tally.add(batch.jobs(), results, verdicts);
    return results;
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

}
