#include "app/shift.hpp"

#include <chrono>
#include <map>
#include <sstream>

#include <fmt/format.h>

#include "app/flow.hpp"
#include "app/lock.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "kit/kit.hpp"
#include "kit/netlist.hpp"
#include "shift/shift.hpp"
#include "spice/cache.hpp"
#include "spice/decks.hpp"
#include "spice/pool.hpp"

namespace udl {

namespace fs = std::filesystem;

namespace {

struct Planned {
    const Subckt* cell = nullptr;
    const Corner* corner = nullptr;
    std::size_t base = 0;
    std::map<std::string, std::size_t> doubled;   // job of each series device
};

std::string version_word(const std::string& line)
{
    std::istringstream words(line);
    for (std::string word; words >> word;)
        if (word.rfind("ngspice-", 0) == 0)
            return word;
    return line;
}

}

int shift_command(const Options& options, std::ostream& out, std::ostream& err)
{
    Config config;
    Kit kit;
    Netlist netlist;
    std::string version, digest;
    try {
        config = configured(options);

        kit = find_kit(config);
        netlist = read_netlist(kit.netlist);
        for (std::size_t index = 0; index < config.cells.size(); ++index)
            if (!netlist.cells.count(config.cells[index]))
                throw Error(at(config.file.string(), config.cell_lines[index]) + ": cell '" + config.cells[index] +
                            "' is not in " + kit.netlist.string());
        version = ngspice_version(config.launcher, config.ngspice);
        digest = kit_digest(kit, version);
    } catch (const Error& fault) {
        err << "udleaksheet: " << fault.what() << "\n";
        return 2;
    }

    try {
        // the same decks and pool as the run, so the unmodified decks come from its cache
        DeckSettings decks;
        decks.limits = config.limits;
        PoolSettings pool;
        pool.workers = config.jobs;
        pool.runs = config.build / "runs";
        pool.spiceinit = kit.spiceinit;
        pool.launcher = config.launcher;
        pool.ngspice = config.ngspice;
        pool.pdk = config.kit;
        pool.pdk_root = config.pdk_root;

        BuildLock lock(config.build);

        std::vector<Job> jobs;
        std::vector<Planned> plan;
        std::vector<std::string> without;
        for (const std::string& name : config.cells)
            if (series_devices(netlist.cell(name)).empty())
                without.push_back(name);
        for (const Corner& corner : config.corners)
            for (const std::string& name : config.cells) {
                const Subckt& cell = netlist.cell(name);
                Planned& planned = plan.emplace_back();
                planned.cell = &cell;
                planned.corner = &corner;
                planned.base = jobs.size();
                jobs.push_back(leakage_job(cell, corner, decks));
                for (const std::string& device : series_devices(cell)) {
                    planned.doubled[device] = jobs.size();
                    Job& job = jobs.emplace_back(leakage_job(doubled_length(cell, device), corner, decks));
                    job.kind = "shift";
                    job.cell = name + " " + device;
                }
            }

        Cache cache(config.cache, digest, config.use_cache);
        const auto start = std::chrono::steady_clock::now();
        std::vector<JobResult> results = run_jobs(jobs, pool, cache, out);
        const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

        int cached = 0;
        bool failed = false;
        for (const JobResult& result : results) {
            cached += result.cached ? 1 : 0;
            if (!result.ok) {
                err << "FAIL " << result.error << "\n";
                failed = true;
            }
        }
        if (failed)
            throw Error("a leakage deck failed, so no shift report is written");

        std::vector<Shift> shifts;
        for (const Planned& planned : plan) {
            std::map<std::string, std::vector<Row>> doubled;
            for (const auto& [device, index] : planned.doubled)
                doubled[device] = results[index].rows;
            std::vector<Shift> measured = measure_shifts(*planned.cell, *planned.corner, results[planned.base].rows,
                                                         doubled);
            shifts.insert(shifts.end(), measured.begin(), measured.end());
        }

        std::string command = "udleaksheet";
        if (options.config != "udleaksheet.toml")
            command += " --config " + options.config.string();
        command += fmt::format(" --jobs {} shift", config.jobs);
        const std::string origin = fmt::format(
            " ({}, {}, kit digest {}): {} cells at {} corners, {} leakage decks ({} from the cache), "
            "wall {:.1f} s on {} workers",
            command, version_word(version), digest.substr(0, 16), config.cells.size(), config.corners.size(),
            jobs.size(), cached, wall, config.jobs);
        const fs::path report = config.build / "reports" / "stack_shift.txt";
        write_text(report, shift_report_text(shifts, without, origin));

        std::optional<Shift> chosen = chosen_shift(shifts);
        out << fmt::format("shift: {} measured states and devices, written to {}\n", shifts.size(), report.string());
        out << fmt::format("shift: {} leakage decks, {} from the cache, wall {:.1f} s on {} workers\n", jobs.size(),
                           cached, wall, config.jobs);
        if (!chosen) {
            err << "udleaksheet: no shift reaches twice the playback bound, so no stack fault can be chosen\n";
            return 1;
        }
        out << fmt::format("chosen: {} {} {} {}, {:.4f} pW to {:.4f} pW, shift {:.4f} pW against a bound of "
                           "{:.4f} pW, margin {:.4f}\n",
                           chosen->cell, chosen->corner, chosen->state, chosen->device, chosen->power * 1e12,
                           chosen->doubled * 1e12, chosen->shift() * 1e12, chosen->bound() * 1e12,
                           chosen->margin());
        return 0;
    } catch (const Error& fault) {
        err << "udleaksheet: " << fault.what() << "\n";
        return 1;
    }
}

}
