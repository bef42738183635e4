#include "app/setup.hpp"

#include "app/lock.hpp"
#include "check/report.hpp"
#include "common/error.hpp"

namespace udl {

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
    if (int status = prepared(options, setup, err, chosen))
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
    } catch (const Unjudged& fault) {
        err << "udleaksheet: " << fault.what() << "\n";
        return 2;
    } catch (const Error& fault) {
        err << "udleaksheet: " << fault.what() << "\n";
        return 1;
    }
}

}
