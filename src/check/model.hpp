#pragma once

#include <map>
#include <string>
#include <vector>

#include "check/check.hpp"
#include "check/stage.hpp"
#include "model/solver.hpp"

namespace udl {

// miss bounds of the stack model
constexpr double model_relative = 0.25;
constexpr double model_floor_amps = 1e-12;
constexpr double model_node_volts = 0.020;

double current_bound(double simulated);                 // 25% of it or 1 pA, whichever is larger
bool current_within(double predicted, double simulated);
bool node_within(double predicted, double simulated);

// ngspice's side of one state
struct SimulatedState {
    bool ok = false;
    std::string error;
    double stack = 0;                    // A, |ids| of the prediction's stack terms
    double gate = 0;                     // A, |igs| + |igd| + |igb| over every device
    double power = 0;                    // W, the characterised state power
    bool factored = false;
    double stack_factor = 0;             // over the prediction's reference ioff
    std::map<std::string, double> nodes; // the prediction's solved nets, V
};

// from the state's device operating points and nets; a missing device or net leaves ok false with the reason
SimulatedState simulated_state(const Subckt& cell, const StatePrediction& prediction, const StateResult& state);

struct StateComparison {
    std::string cell, corner;
    StatePrediction prediction;
    SimulatedState simulated;
    bool compared = false;               // predicted and simulated
    std::vector<std::string> misses;     // each with its error
};

StateComparison compare_state(const std::string& cell, const std::string& corner, const StatePrediction& prediction,
                              const SimulatedState& simulated);

// largest error over its bound among the compared states, the first of equals
struct WorstError {
    bool found = false;
    std::size_t index = 0;
    double predicted = 0, simulated = 0;
};
WorstError worst_stack_error(const std::vector<StateComparison>& states);
WorstError worst_gate_error(const std::vector<StateComparison>& states);

// items, stack factors and model_CORNER.txt of one corner; a failure fails the command, a miss is listed only
Report model_corner_report(const Corner& corner, const std::vector<DeviceFit>& fits,
                           const std::vector<StateComparison>& states, const std::vector<std::string>& failures);

// the report stage with the solver's options
std::shared_ptr<const Stage> model_stage(const SolverOptions& options);

}
