#include "app/setup.hpp"

#include <algorithm>
#include <functional>

#include <nlohmann/json.hpp>

#include "common/error.hpp"
#include "common/hash.hpp"
#include "common/text.hpp"
#include "report/datasheet.hpp"

namespace udl {

namespace fs = std::filesystem;
using nlohmann::json;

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
                                  {"error", point.error}, {"miss", point.miss}});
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
    write_text(file, sealed(json{{"sweeps", sweeps}, {"stack_factors", factors}}.dump(1) + "\n"));
}

// throws Error naming the file
void load_datasheet_inputs(const fs::path& file, std::vector<SweepResult>& sweeps, std::vector<StackFactor>& factors)
{
    try {
        std::string content;
        if (!unseal(read_file(file, "kept datasheet input"), content))
            throw Error(file.string() + ": its sha256 line is missing or does not match the text, so the file was "
                                        "changed after it was written; run its command again");
        json data = json::parse(content);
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
                    point.miss = point_entry.at("miss").get<std::string>();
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

namespace {

// false when a page could not be written
bool write_datasheets(const Setup& setup, const std::vector<Verdict>& verdicts, const std::vector<StagedCell>& staged,
                      const std::vector<SweepResult>& sweeps, const std::vector<StackFactor>& factors,
                      std::ostream& err)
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

    // a page that cannot be written is removed, so no page of an earlier run stands beside this build/lib
    bool written = true;
    auto remove_page = [&](const fs::path& file) {
        try {
            discard_file(file);
        } catch (const Error& fault) {
            written = false;
            err << "MISS datasheet of an earlier run stays: " << fault.what() << "\n";
        }
    };
    auto write_page = [&](const fs::path& file, const std::function<std::string()>& text) {
        try {
            write_text(file, text());
        } catch (const std::exception& fault) {
            written = false;
            err << "MISS datasheet " << file.string() << " not written: " << fault.what() << "\n";
            remove_page(file);
        }
    };
    for (const std::string& cell : setup.config.cells) {
        fs::path file = setup.datasheet / (cell + ".rst");
        if (by_cell.count(cell))
            write_page(file, [&] { return datasheet_rst(by_cell[cell], sweeps_of[cell], factors); });
        else
            remove_page(file);
    }
    write_page(setup.datasheet / "leakage.csv", [&] { return csv; });
    return written;
}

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

    // a report that throws or cannot write still leaves the datasheets written from this run's figures
    Verdicts misses;
    std::vector<SweepResult> sweeps;
    std::vector<StackFactor> factors;
    bool reported = true;
    try {
        run_stages(setup, passed, reports, false, tally, misses, out, err, &sweeps, &factors);
        for (const auto& entry : misses)
            reported = reported && entry.second.pass();
    } catch (const std::exception& fault) {
        err << "MISS reports: " << fault.what() << "\n";
        reported = false;
    }
    bool swept = std::any_of(reports.begin(), reports.end(), [](const auto& stage) { return stage->name() == "sweep"; });
    for (const StagedCell* cell : passed)
        if (swept && std::none_of(sweeps.begin(), sweeps.end(), [&](const SweepResult& sweep) {
                return sweep.sweep.cell == cell->cell && sweep.sweep.corner == cell->corner;
            }))
            err << "MISS datasheet " << (setup.datasheet / (cell->cell + ".rst")).string() << " has no sweep table at "
                << cell->corner << ", because the sweep gave no result there in this run\n";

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
    reported = write_datasheets(setup, list, staged, sweeps, factors, err) && reported;
    try {
        keep_only(setup.plots, plots, out, "not a published cell and corner");
    } catch (const std::exception& fault) {
        err << "MISS plots: " << fault.what() << "\n";
        reported = false;
    }
    return reported;
}

}
