#include "app/setup.hpp"

#include "app/lock.hpp"
#include "common/error.hpp"
#include "common/text.hpp"

namespace udl {

namespace fs = std::filesystem;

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
