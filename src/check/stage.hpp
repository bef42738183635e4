#pragma once

#include <filesystem>
#include <memory>
#include <string>
#include <vector>

#include "check/check.hpp"
#include "check/staged.hpp"
#include "common/error.hpp"
#include "config/config.hpp"
#include "spice/batch.hpp"

namespace udl {

// stage input for one corner
struct StageContext {
    const Corner& corner;
    const std::vector<Corner>& corners;
    std::vector<const StagedCell*> cells;
    std::filesystem::path kit_netlist;
    const Group* kit_library = nullptr;     // null when not shipped
    DeckSettings decks;
    std::filesystem::path kit_liberty;      // file of kit_library, empty when not shipped
    std::filesystem::path work;             // the stage's own folder for this corner, build/NAME/CORNER
    std::string yosys = "yosys";
    std::string sta = "sta";
    std::filesystem::path plots = {};       // build/plots
};

// a gate decides publishing on build/stage, and a report sees only published cells
class Stage {
public:
    enum class Role { gate, report };

    virtual ~Stage() = default;
    virtual std::string name() const = 0;
    virtual Role role() const = 0;
    // programs besides ngspice that the stage runs, found before anything is staged
    virtual std::vector<std::string> programs(const Config&) const { return {}; }
    virtual std::vector<JobGroup> jobs(const StageContext& context) const = 0;
    // one result per job group
    virtual Report judge(const StageContext& context, const std::vector<JobResult>& results) const = 0;
};

using Stages = std::vector<std::shared_ptr<const Stage>>;

// a gate that started and could not judge, so the run stops before publishing
class Unjudged : public Error {
public:
    explicit Unjudged(const std::string& message) : Error(message) {}
};

// one job group per cell, each cell judged on its own result
template <typename Judge>
Report judge_each(const StageContext& context, const std::vector<JobResult>& results, Judge judge)
{
    Report report;
    for (std::size_t index = 0; index < context.cells.size(); ++index) {
        Report one = judge(*context.cells[index], results.at(index));
        report.items.insert(report.items.end(), one.items.begin(), one.items.end());
    }
    return report;
}

// stage list
std::shared_ptr<const Stage> read_back_stage();
std::shared_ptr<const Stage> playback_stage();
std::shared_ptr<const Stage> capacitance_stage();
std::shared_ptr<const Stage> kit_stage();
std::shared_ptr<const Stage> sta_stage();
std::shared_ptr<const Stage> sweep_stage(const std::string& gnuplot = "gnuplot");
std::shared_ptr<const Stage> model_stage();

Stages gate_stages();
Stages report_stages();

}
