#pragma once

#include <filesystem>
#include <memory>
#include <string>
#include <vector>

#include "check/check.hpp"
#include "check/staged.hpp"
#include "config/config.hpp"
#include "spice/batch.hpp"

namespace udl {

// what a stage sees of one corner
struct StageContext {
    const Corner& corner;
    const std::vector<Corner>& corners;
    std::vector<const StagedCell*> cells;
    std::filesystem::path kit_netlist;
    const Group* kit_library = nullptr;     // the corner's kit Liberty, null when the kit ships none
    DeckSettings decks;
};

// A gate decides publishing and runs on build/stage. A report runs after publishing on the
// published cells and never decides anything.
class Stage {
public:
    enum class Role { gate, report };

    virtual ~Stage() = default;
    virtual std::string name() const = 0;
    virtual Role role() const = 0;
    virtual std::vector<JobGroup> jobs(const StageContext& context) const = 0;
    // results holds one merged result per job group, in order
    virtual Report judge(const StageContext& context, const std::vector<JobResult>& results) const = 0;
};

using Stages = std::vector<std::shared_ptr<const Stage>>;

// stage list
std::shared_ptr<const Stage> read_back_stage();
std::shared_ptr<const Stage> playback_stage();
std::shared_ptr<const Stage> capacitance_stage();
std::shared_ptr<const Stage> kit_stage();

Stages gate_stages();
Stages report_stages();

}
