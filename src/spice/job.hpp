#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace udl {

// an @row line to find
struct ExpectedRow {
    std::map<std::string, std::string> tags;   // e.g. {state: "2"}, matched exactly
    std::vector<std::string> values;           // present and finite
    std::string label;                          // for messages, e.g. "state !A&B"
};

struct Job {
    std::string kind;                           // e.g. leakage, capacitance_playback
    std::string cell;
    std::string corner;
    std::string deck;                           // whole deck text
    std::vector<ExpectedRow> expected;
    int max_steps = 0;                          // 0 for no limit
};

struct Row {
    std::map<std::string, std::string> tags;    // e.g. cell, corner, state
    std::map<std::string, double> values;
    int line = 0;
};

struct JobResult {
    bool ok = false;
    bool cached = false;
    std::filesystem::path cache_entry;          // empty when ngspice ran
    bool entry_rejected = false;                // erased and run again
    std::string error;                          // names kind, cell, corner, state
    std::vector<Row> rows;
    std::string output;                         // ngspice stdout and stderr
    int exit_status = 0;                        // ngspice's
    double seconds = 0;
};

}
