#include "app/setup.hpp"

#include <atomic>
#include <thread>

#include "check/report.hpp"
#include "common/error.hpp"
#include "common/text.hpp"

namespace udl {

namespace fs = std::filesystem;

namespace {

void fail_corner(Verdicts& verdicts, const StageContext& context, const std::string& reason)
{
    for (const StagedCell* cell : context.cells)
        verdicts[key(cell->corner, cell->cell)].reasons.push_back(reason);
}

}

// all stages, one pool call
std::vector<Item> run_stages(const Setup& setup, const std::vector<const StagedCell*>& cells, const Stages& stages,
                             bool gates, Tally& tally, Verdicts& verdicts, std::ostream& out, std::ostream& err,
                             std::vector<SweepResult>* sweeps, std::vector<StackFactor>* factors)
{
    struct Planned {
        const Stage* stage;
        StageContext context;
        std::vector<std::size_t> members;
        std::string broken;       // why the stage cannot run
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

            Planned planned{stage.get(), context, {}, ""};
            try {
                for (JobGroup& group : stage->jobs(context))
                    planned.members.push_back(batch.add(std::move(group)));
            } catch (const std::exception& fault) {
                planned.broken = fault.what();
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
            if (!planned.broken.empty())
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

    // a gate that cannot judge stops the run, and a report that cannot run or write misses at its corner
    std::vector<Item> items;
    std::vector<std::string> unjudged;
    for (std::size_t index = 0; index < plan.size(); ++index) {
        const Planned& planned = plan[index];
        const fs::path kept = planned.context.work / datasheet_inputs;
        try {
            if (!gates)
                discard_file(kept);
            if (!planned.broken.empty())
                throw Error(planned.broken);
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
        } catch (const std::exception& fault) {
            std::string line = planned.stage->name() + " at " + planned.context.corner.name + ": " + fault.what();
            if (gates)
                unjudged.push_back(line);
            else
                fail_corner(verdicts, planned.context, line);
        }
    }
    if (!unjudged.empty()) {
        std::string text;
        for (const std::string& line : unjudged)
            text += (text.empty() ? "" : "\n") + ("cannot judge: " + line);
        throw Unjudged(text);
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

}
