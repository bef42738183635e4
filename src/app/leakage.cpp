#include "app/setup.hpp"

#include <chrono>

#include <fmt/format.h>

#include "app/lock.hpp"
#include "common/error.hpp"
#include "logic/logic.hpp"
#include "spice/decks.hpp"

namespace udl {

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

}
