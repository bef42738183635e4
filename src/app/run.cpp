#include "app/setup.hpp"

#include <algorithm>

#include <fmt/format.h>

#include "app/lock.hpp"
#include "characterise/characterise.hpp"
#include "check/report.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "logic/logic.hpp"
#include "report/datasheet.hpp"
#include "spice/decks.hpp"

namespace udl {

namespace fs = std::filesystem;

namespace {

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

}

int run_command(const Options& options, std::ostream& out, std::ostream& err)
{
    return run_command(options, out, err, gate_stages(), report_stages());
}

int run_command(const Options& options, std::ostream& out, std::ostream& err, const Stages& gates,
                const Stages& reports)
{
    Setup setup;
    if (int status = prepared(options, setup, err, gates))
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
    } catch (const Unjudged& fault) {
        err << "udleaksheet: " << fault.what() << "\n"
            << "udleaksheet: nothing is published, and build/lib, build/datasheet and build/plots are as they were\n";
        return 2;
    } catch (const Error& fault) {
        err << "udleaksheet: " << fault.what() << "\n";
        return 1;
    }
}

}
