#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace udl {

// one marked result line the parser must find:  @row key=value ...
struct ExpectedRow {
    std::map<std::string, std::string> tags;   // e.g. {state: "2"}, matched exactly
    std::vector<std::string> values;           // names that must be present and finite
    std::string label;                          // for messages, e.g. "state !A&B"
};

struct Job {
    std::string kind;                           // leakage, logic, capacitance, playback, capacitance_playback
    std::string cell;
    std::string corner;
    std::string deck;                           // whole deck text
    std::vector<ExpectedRow> expected;
    int max_steps = 0;                          // greatest "steps" value a row may print, 0 for no limit
};

struct Row {
    std::map<std::string, std::string> tags;    // cell corner temp state pin side edge point
    std::map<std::string, double> values;
    int line = 0;
};

struct JobResult {
    bool ok = false;
    bool cached = false;
    std::filesystem::path cache_entry;          // entry the result was read from, empty when ngspice ran
    bool entry_rejected = false;                // an entry failed its check or parse, was erased and run again
    std::string error;                          // names kind, cell, corner and state
    std::vector<Row> rows;
    std::string output;                         // ngspice stdout and stderr
    double seconds = 0;
};

}
