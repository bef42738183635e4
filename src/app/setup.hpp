#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <ostream>
#include <set>
#include <string>
#include <vector>

#include "app/flow.hpp"
#include "check/check.hpp"
#include "check/stage.hpp"
#include "check/staged.hpp"
#include "config/config.hpp"
#include "kit/kit.hpp"
#include "kit/netlist.hpp"
#include "liberty/tree.hpp"
#include "liberty/writer.hpp"
#include "spice/batch.hpp"
#include "spice/pool.hpp"

namespace udl {

// what every command reads before it writes
struct Setup {
    Config config;
    Kit kit;
    Netlist netlist;
    std::map<std::string, double> areas;
    LibertyHeader header;
    std::map<std::string, std::shared_ptr<const Group>> kit_libraries;   // by corner, if shipped
    std::string digest;
    std::filesystem::path stage, lib, datasheet, reports, plots;
    DeckSettings decks;
    PoolSettings pool;
};

// all input, before any write
Setup prepare(const Options& options);
// prepare and find the programs that the stages run, printing a fault; 0, or 2 for a fault
int prepared(const Options& options, Setup& setup, std::ostream& err, const Stages& stages = {});

// verdicts by corner/cell
std::string key(const std::string& corner, const std::string& cell);
using Verdicts = std::map<std::string, Verdict>;

// cache counts of the command
struct Tally {
    int read = 0, run = 0, rejected = 0;

    void add(const std::vector<Job>& jobs, const std::vector<JobResult>& results, Verdicts& verdicts);
    std::string line() const;
};

std::vector<JobResult> run_batch(const Setup& setup, const Batch& batch, Tally& tally, Verdicts& verdicts,
                                 std::ostream& out);

// all stages, one pool call; sweeps and factors collect what reports give the datasheets
std::vector<Item> run_stages(const Setup& setup, const std::vector<const StagedCell*>& cells, const Stages& stages,
                             bool gates, Tally& tally, Verdicts& verdicts, std::ostream& out, std::ostream& err,
                             std::vector<SweepResult>* sweeps = nullptr, std::vector<StackFactor>* factors = nullptr);
void write_checks(const Setup& setup, const std::vector<Item>& items, std::ostream& out);
// one verdict per configured cell and corner, in configuration order
std::vector<Verdict> ordered(const Setup& setup, Verdicts& verdicts);

// what a report stage gave the datasheets at one corner, for the commands that do not run that stage
extern const char* const datasheet_inputs;
void save_datasheet_inputs(const std::filesystem::path& file, const Report& report);
// throws Error naming the file
void load_datasheet_inputs(const std::filesystem::path& file, std::vector<SweepResult>& sweeps,
                           std::vector<StackFactor>& factors);

// reports on the published cells, then the datasheets with their sweeps; false on any miss
bool report_published(const Setup& setup, const std::vector<Verdict>& list, const std::vector<StagedCell>& staged,
                      const Stages& reports, Tally& tally, std::ostream& out, std::ostream& err);

// build folder upkeep
void remove_partials(const Setup& setup, std::ostream& out);
void keep_only(const std::filesystem::path& folder, const std::set<std::filesystem::path>& keep, std::ostream& out,
               const std::string& why = "not a configured cell and corner");
void remove_unconfigured(const Setup& setup, std::ostream& out);

std::vector<const StagedCell*> pointers(const std::vector<StagedCell>& cells);
void print_memory(std::ostream& out);

}
