#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "kit/netlist.hpp"
#include "model/gate.hpp"
#include "model/model.hpp"
#include "spice/decks.hpp"

namespace udl {

// counts, never seconds
struct SolverLimits {
    int newton = 100;                    // iterations
    int bisection = 5000;                // sweeps over the nodes, each node bisected to 1e-12 V
};

struct SolverOptions {
    SolverLimits limits;
    bool drain_factor = true;            // false for the lecture's form
    bool gate_currents = true;           // gate currents in the node balance
};

// nodes with a voltage are held, the others are solved
struct NetworkDevice {
    std::string name;
    char type = 'n';
    const DeviceFit* fit = nullptr;
    const GateLaw* law = nullptr;        // needed with gate currents in the balance
    std::size_t drain = 0, source = 0;   // node indices
    double gate = 0, bulk = 0;           // V
    bool on = false;                     // gate at the level that turns it on
    double multiplier = 1;
};

struct Network {
    std::vector<std::string> names;
    std::vector<double> held;            // V, NaN for a node to solve
    std::vector<NetworkDevice> devices;
    double vdd = 0;
};

enum class Method { none, closed_form, newton, bisection };
std::string method_name(Method method);

struct Solution {
    bool converged = false;
    Method method = Method::none;
    bool from_closed_form = false;       // Newton started at the lecture's closed form
    bool newton_failed = false;          // bisection took over
    int iterations = 0;                  // of the method that finished
    std::vector<double> volts;           // every node, when converged
    std::string reason;                  // why not converged
};

Solution solve_network(const Network& network, const SolverOptions& options = {});

// signed, drain to source
double channel_current(const NetworkDevice& device, double drain, double source, bool drain_factor = true);

// signed, from the gate into the terminal: half the law's on current per edge of an on device, and its off current
// per edge of an off device, at the voltage across that edge
double edge_current(const NetworkDevice& device, double terminal);

// lecture's closed form for one node between two devices, each with its other node held; throws Error otherwise
double closed_form(const Network& network, std::size_t node);

enum class Outcome { predicted, unpredicted, not_converged };
std::string outcome_name(Outcome outcome);

struct DevicePrediction {
    std::string name;
    DeviceKey key;
    bool on = false;
    double channel = 0;                  // A, drain to source
    double gate = 0;                     // A, sum over the edges of the magnitudes
};

// an off device that carries the stack current of its stage
struct StackTerm {
    std::string device;
    bool high_drain = true;              // the current enters at its drain, else at its source
};

struct StagePrediction {
    std::vector<std::string> devices;
    std::vector<std::string> solved;     // inner nodes and a floating output
    Solution solution;
    double stack = 0;                    // A
    std::string reference;               // off device whose ioff the stack factor divides by
    double reference_ioff = 0;           // A
};

struct StatePrediction {
    unsigned index = 0;
    std::string when;
    Outcome outcome = Outcome::predicted;
    std::string reason;
    std::map<std::string, char> levels;  // '0' and '1' held at a rail, 'Z' solved
    std::map<std::string, double> nodes; // solved nets, V
    std::vector<StagePrediction> stages; // evaluation order
    std::vector<StackTerm> stack_terms;
    std::vector<DevicePrediction> devices;
    double stack = 0;                    // A
    double gate = 0;                     // A
    double power = 0;                    // W
    double reference_ioff = 0;           // A, summed over the stages
    double stack_factor = 0;
};

// devices joined through drain and source nets other than the rails and inputs, in netlist order
std::vector<std::vector<std::size_t>> channel_stages(const Subckt& cell);

StatePrediction predict_state(const Subckt& cell, unsigned state, double vdd, double temperature,
                              const std::map<DeviceKey, DeviceFit>& fits, const std::map<DeviceKey, GateLaw>& laws,
                              const SolverOptions& options = {});

}
