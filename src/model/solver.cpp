#include "model/solver.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <numeric>
#include <set>

#include <Eigen/Dense>
#include <fmt/format.h>

#include "common/error.hpp"
#include "logic/logic.hpp"

namespace udl {

namespace {

constexpr double unknown = std::numeric_limits<double>::quiet_NaN();
constexpr double balanced = 1e-9;          // residual over the currents that meet at a node
constexpr double settled_volts = 1e-9;     // largest change of a bisection sweep
constexpr double bracket_volts = 1e-12;
constexpr int halvings = 64;
constexpr double largest_step = 0.1;       // V per Newton iteration
constexpr double difference_step = 1e-7;   // V, for the Jacobian
constexpr double merged_drop = 1e-4;       // V across an on device inside one node
constexpr double same_volts = 1e-9;
constexpr double same_degrees = 1e-9;
constexpr double idle_current = 1e-21;     // A, the least scale of a row, so a node with no current stays well scaled

bool held(double volts)
{
    return !std::isnan(volts);
}

// union find over node indices
class Groups {
public:
    explicit Groups(std::size_t size) : parent_(size) { std::iota(parent_.begin(), parent_.end(), 0); }

    std::size_t find(std::size_t node)
    {
        while (parent_[node] != node)
            node = parent_[node] = parent_[parent_[node]];
        return node;
    }

    void join(std::size_t first, std::size_t second) { parent_[find(first)] = find(second); }

private:
    std::vector<std::size_t> parent_;
};

constexpr std::size_t none = static_cast<std::size_t>(-1);

// solved nodes in groups, each group one unknown; an on device inside a group carries no drop
class Balance {
public:
    Balance(const Network& network, const std::vector<bool>& merged, const SolverOptions& options)
        : network_(network), options_(options), slot_(network.held.size(), none)
    {
        Groups groups(network.held.size());
        for (std::size_t index = 0; index < network.devices.size(); ++index) {
            const NetworkDevice& device = network.devices[index];
            if (merged[index] && !held(network.held[device.drain]) && !held(network.held[device.source]))
                groups.join(device.drain, device.source);
        }
        std::map<std::size_t, std::size_t> slots;
        for (std::size_t node = 0; node < network.held.size(); ++node) {
            if (held(network.held[node]))
                continue;
            auto [entry, added] = slots.emplace(groups.find(node), slots.size());
            slot_[node] = entry->second;
            if (added)
                members_.emplace_back();
            members_[entry->second].push_back(node);
        }

        low_ = high_ = 0;
        bool first = true;
        for (double volts : network.held)
            if (held(volts)) {
                low_ = first ? volts : std::min(low_, volts);
                high_ = first ? volts : std::max(high_, volts);
                first = false;
            }
        if (first)
            high_ = network.vdd;
    }

    std::size_t size() const { return members_.size(); }
    const std::vector<std::size_t>& members(std::size_t unknown) const { return members_[unknown]; }
    std::size_t slot(std::size_t node) const { return slot_[node]; }
    double low() const { return low_; }
    double high() const { return high_; }

    double volts(std::size_t node, const std::vector<double>& x) const
    {
        return slot_[node] == none ? network_.held[node] : x[slot_[node]];
    }

    std::vector<double> expand(const std::vector<double>& x) const
    {
        std::vector<double> all(network_.held.size());
        for (std::size_t node = 0; node < all.size(); ++node)
            all[node] = volts(node, x);
        return all;
    }

    // current out of each unknown, and the sum of the magnitudes that meet there
    void residual(const std::vector<double>& x, std::vector<double>& flow, std::vector<double>& scale) const
    {
        flow.assign(size(), 0.0);
        scale.assign(size(), 0.0);
        for (const NetworkDevice& device : network_.devices) {
            const std::size_t drain = slot_[device.drain], source = slot_[device.source];
            if (device.drain != device.source && (drain != source || drain == none)) {
                double current =
                    channel_current(device, volts(device.drain, x), volts(device.source, x), options_.drain_factor);
                if (drain != none) {
                    flow[drain] += current;
                    scale[drain] += std::fabs(current);
                }
                if (source != none) {
                    flow[source] -= current;
                    scale[source] += std::fabs(current);
                }
            }
            if (!options_.gate_currents)
                continue;
            for (std::size_t node : {device.drain, device.source}) {
                if (slot_[node] == none)
                    continue;
                double current = edge_current(device, volts(node, x));
                flow[slot_[node]] -= current;
                scale[slot_[node]] += std::fabs(current);
            }
        }
    }

    bool is_balanced(const std::vector<double>& flow, const std::vector<double>& scale) const
    {
        for (std::size_t k = 0; k < flow.size(); ++k)
            if (!std::isfinite(flow[k]) || std::fabs(flow[k]) > balanced * scale[k])
                return false;
        return true;
    }

    // a group's neighbours across its devices, for the first guess
    std::vector<double> first_guess() const
    {
        std::vector<double> x(size(), 0.5 * (low_ + high_));
        std::vector<double> sum(size(), 0.0);
        std::vector<int> count(size(), 0);
        for (const NetworkDevice& device : network_.devices)
            for (auto [inner, outer] : {std::pair{device.drain, device.source}, std::pair{device.source, device.drain}})
                if (slot_[inner] != none && slot_[outer] == none) {
                    sum[slot_[inner]] += network_.held[outer];
                    ++count[slot_[inner]];
                }
        for (std::size_t k = 0; k < x.size(); ++k)
            if (count[k])
                x[k] = sum[k] / count[k];
        return x;
    }

private:
    const Network& network_;
    SolverOptions options_;
    std::vector<std::size_t> slot_;
    std::vector<std::vector<std::size_t>> members_;
    double low_ = 0, high_ = 0;
};

struct Attempt {
    bool converged = false;
    int iterations = 0;
    std::vector<double> x;
    std::string reason;
};

Attempt newton(const Balance& balance, std::vector<double> x, int limit)
{
    const std::size_t size = balance.size();
    std::vector<double> flow, scale, shifted, unused;
    for (int iteration = 0; iteration <= limit; ++iteration) {
        balance.residual(x, flow, scale);
        if (balance.is_balanced(flow, scale))
            return {true, iteration, x, ""};
        if (iteration == limit)
            break;

        Eigen::MatrixXd jacobian(size, size);
        Eigen::VectorXd right(size);
        // rows over the currents that meet at the node, because their sizes span many decades
        for (std::size_t column = 0; column < size; ++column) {
            std::vector<double> moved = x;
            moved[column] += difference_step;
            balance.residual(moved, shifted, unused);
            for (std::size_t row = 0; row < size; ++row)
                jacobian(row, column) = (shifted[row] - flow[row]) / difference_step / (scale[row] + idle_current);
        }
        for (std::size_t row = 0; row < size; ++row)
            right(row) = -flow[row] / (scale[row] + idle_current);
        Eigen::FullPivLU<Eigen::MatrixXd> lu(jacobian);
        if (!lu.isInvertible())
            return {false, iteration, x, fmt::format("the Jacobian is singular at iteration {}", iteration + 1)};
        Eigen::VectorXd step = lu.solve(right);

        double longest = step.cwiseAbs().maxCoeff();
        if (!std::isfinite(longest))
            return {false, iteration, x, fmt::format("the step is not finite at iteration {}", iteration + 1)};
        double shrink = longest > largest_step ? largest_step / longest : 1.0;
        for (std::size_t k = 0; k < size; ++k)
            x[k] = std::clamp(x[k] + shrink * step(static_cast<Eigen::Index>(k)), balance.low(), balance.high());
    }
    return {false, limit, x, fmt::format("Newton did not balance the nodes within {} iterations", limit)};
}

// one node at a time, each bisected between the held extremes; the current out of a node rises with its own
// voltage, so every sweep brackets
Attempt bisection(const Balance& balance, std::vector<double> x, int limit)
{
    std::vector<double> flow, scale;
    auto out_of = [&](std::size_t k, double volts) {
        x[k] = volts;
        balance.residual(x, flow, scale);
        return flow[k];
    };
    for (int sweep = 1; sweep <= limit; ++sweep) {
        double change = 0;
        for (std::size_t k = 0; k < balance.size(); ++k) {
            const double before = x[k];
            double low = balance.low(), high = balance.high(), volts = 0;
            if (out_of(k, low) >= 0)
                volts = low;
            else if (out_of(k, high) <= 0)
                volts = high;
            else {
                for (int step = 0; step < halvings && high - low > bracket_volts; ++step) {
                    double middle = 0.5 * (low + high);
                    (out_of(k, middle) > 0 ? high : low) = middle;
                }
                volts = 0.5 * (low + high);
            }
            x[k] = volts;
            change = std::max(change, std::fabs(volts - before));
        }
        if (change < settled_volts)
            return {true, sweep, x, ""};
    }
    return {false, limit, x, fmt::format("bisection did not settle the nodes within {} sweeps", limit)};
}

// log10 of the lecture's current as a + b * x, for a device between a held node and the unknown x,
// with the current flowing from the higher node to the lower
struct LogLine {
    double a = 0, b = 0;
};

LogLine log_line(const NetworkDevice& device, double other, bool unknown_is_high)
{
    const DeviceFit& fit = *device.fit;
    if (!(fit.swing > 0) || !(fit.ioff > 0))
        throw Error(device.name + ": the fit has no positive ioff and swing");
    // u at x = 0 and its slope, with p the terminal the current enters and q the one it leaves
    double at_zero = 0, slope = 0;
    const double p = unknown_is_high ? 0 : other, q = unknown_is_high ? other : 0;
    if (device.type == 'n') {
        at_zero = (device.gate - q) + fit.eta * (p - q - fit.vdd) - fit.k_gamma * (q - device.bulk);
        slope = unknown_is_high ? fit.eta : -(1 + fit.eta + fit.k_gamma);
    } else {
        at_zero = (p - device.gate) + fit.eta * (p - q - fit.vdd) - fit.k_gamma * (device.bulk - p);
        slope = unknown_is_high ? 1 + fit.eta + fit.k_gamma : -fit.eta;
    }
    return {std::log10(fit.ioff * device.multiplier) + at_zero / fit.swing, slope / fit.swing};
}

// the two devices across one group, or none
std::vector<std::size_t> crossing(const Network& network, const std::vector<std::size_t>& group)
{
    std::set<std::size_t> inside(group.begin(), group.end());
    std::vector<std::size_t> devices;
    for (std::size_t index = 0; index < network.devices.size(); ++index) {
        const NetworkDevice& device = network.devices[index];
        bool drain = inside.count(device.drain) > 0, source = inside.count(device.source) > 0;
        if (drain != source)
            devices.push_back(index);
    }
    return devices;
}

double closed_form_of(const Network& network, const std::vector<std::size_t>& group)
{
    std::vector<std::size_t> devices = crossing(network, group);
    std::set<std::size_t> inside(group.begin(), group.end());
    if (devices.size() != 2)
        throw Error(fmt::format("the closed form needs two devices at the node, not {}", devices.size()));
    double outer[2];
    for (int side = 0; side < 2; ++side) {
        const NetworkDevice& device = network.devices[devices[side]];
        std::size_t other = inside.count(device.drain) ? device.source : device.drain;
        if (!held(network.held[other]))
            throw Error("the closed form needs both outer nodes held");
        outer[side] = network.held[other];
    }
    if (outer[0] == outer[1])
        return outer[0];
    const int top = outer[0] > outer[1] ? 0 : 1;
    LogLine upper = log_line(network.devices[devices[top]], outer[top], false);
    LogLine lower = log_line(network.devices[devices[1 - top]], outer[1 - top], true);
    // equal currents: upper.a + upper.b x = lower.a + lower.b x
    return (upper.a - lower.a) / (lower.b - upper.b);
}

bool gate_current_present(const Network& network)
{
    for (const NetworkDevice& device : network.devices)
        if (device.law)
            for (const auto* amps : {&device.law->on, &device.law->off})
                for (double value : *amps)
                    if (value != 0)
                        return true;
    return false;
}

}

std::string method_name(Method method)
{
    switch (method) {
    case Method::none: return "held";
    case Method::closed_form: return "closed form";
    case Method::newton: return "Newton";
    case Method::bisection: return "bisection";
    }
    return "?";
}

std::string outcome_name(Outcome outcome)
{
    switch (outcome) {
    case Outcome::predicted: return "predicted";
    case Outcome::unpredicted: return "unpredicted";
    case Outcome::not_converged: return "not converged";
    }
    return "?";
}

double channel_current(const NetworkDevice& device, double drain, double source, bool drain_factor)
{
    if (drain == source)
        return 0;
    const double high = std::max(drain, source), low = std::min(drain, source);
    double magnitude = device.type == 'n'
                           ? subthreshold_current(*device.fit, device.gate - low, high - low, low - device.bulk,
                                                  drain_factor)
                           : subthreshold_current(*device.fit, high - device.gate, high - low, device.bulk - high,
                                                  drain_factor);
    magnitude *= device.multiplier;
    return drain > source ? magnitude : -magnitude;
}

double edge_current(const NetworkDevice& device, double terminal)
{
    if (!device.law)
        throw Error(device.name + " has no gate law");
    const double across = device.gate - terminal;
    const double magnitude = device.on ? device.law->on_at(across) / 2 : device.law->off_at(across);
    return across < 0 ? -magnitude * device.multiplier : magnitude * device.multiplier;
}

double closed_form(const Network& network, std::size_t node)
{
    if (node >= network.held.size() || held(network.held[node]))
        throw Error("the closed form solves one node that is not held");
    return closed_form_of(network, {node});
}

Solution solve_network(const Network& network, const SolverOptions& options)
{
    Solution solution;
    if (network.held.size() != network.names.size())
        throw Error("network with unequal names and nodes");
    for (const NetworkDevice& device : network.devices) {
        if (!device.fit)
            throw Error(device.name + " has no fit");
        if (options.gate_currents && !device.law)
            throw Error(device.name + " has no gate law");
        if (device.drain >= network.held.size() || device.source >= network.held.size())
            throw Error(device.name + " names a node outside the network");
    }

    // on devices between two solved nodes start merged
    std::vector<bool> merged(network.devices.size(), false);
    for (std::size_t index = 0; index < network.devices.size(); ++index) {
        const NetworkDevice& device = network.devices[index];
        merged[index] = device.on && !held(network.held[device.drain]) && !held(network.held[device.source]);
    }

    for (;;) {
        Balance balance(network, merged, options);
        if (balance.size() == 0) {
            solution.converged = true;
            solution.volts = network.held;
            return solution;
        }

        Attempt attempt;
        solution.method = Method::newton;
        solution.from_closed_form = false;
        solution.newton_failed = false;
        std::vector<double> start = balance.first_guess();
        if (!solution.volts.empty())
            for (std::size_t k = 0; k < balance.size(); ++k) {
                double sum = 0;
                for (std::size_t node : balance.members(k))
                    sum += solution.volts[node];
                start[k] = sum / static_cast<double>(balance.members(k).size());
            }
        bool exact = false;
        if (solution.volts.empty() && balance.size() == 1 && crossing(network, balance.members(0)).size() == 2) {
            try {
                double volts = closed_form_of(network, balance.members(0));
                if (volts >= balance.low() && volts <= balance.high()) {
                    start[0] = volts;
                    solution.from_closed_form = true;
                    exact = !options.drain_factor && !(options.gate_currents && gate_current_present(network));
                }
            } catch (const Error&) {
                // no closed form for these fits, so Newton starts from the first guess
            }
        }
        if (exact) {
            attempt = {true, 0, start, ""};
            solution.method = Method::closed_form;
        } else {
            attempt = newton(balance, start, options.limits.newton);
            if (!attempt.converged) {
                solution.newton_failed = true;
                solution.method = Method::bisection;
                std::string first = attempt.reason;
                attempt = bisection(balance, start, options.limits.bisection);
                if (!attempt.converged) {
                    solution.iterations = attempt.iterations;
                    solution.reason = first + ", and " + attempt.reason;
                    return solution;
                }
            }
        }
        solution.iterations = attempt.iterations;
        solution.volts = balance.expand(attempt.x);

        // an on device left merged must carry its group's current with less than merged_drop across it
        std::vector<double> flow, scale;
        balance.residual(attempt.x, flow, scale);
        bool split = false;
        for (std::size_t index = 0; index < network.devices.size(); ++index) {
            if (!merged[index])
                continue;
            const NetworkDevice& device = network.devices[index];
            const double volts = solution.volts[device.drain];
            const double through = scale[balance.slot(device.drain)];
            if (std::fabs(channel_current(device, volts + merged_drop, volts, options.drain_factor)) < through) {
                merged[index] = false;
                split = true;
            }
        }
        if (!split) {
            solution.converged = true;
            return solution;
        }
    }
}

std::vector<std::vector<std::size_t>> channel_stages(const Subckt& cell)
{
    std::set<std::string> fixed(cell.inputs.begin(), cell.inputs.end());
    fixed.insert(cell.power);
    fixed.insert(cell.ground);

    Groups groups(cell.devices.size());
    std::map<std::string, std::size_t> first_on;
    for (std::size_t index = 0; index < cell.devices.size(); ++index)
        for (const std::string& net : {cell.devices[index].drain, cell.devices[index].source}) {
            if (fixed.count(net))
                continue;
            auto [entry, added] = first_on.emplace(net, index);
            if (!added)
                groups.join(index, entry->second);
        }

    std::map<std::size_t, std::size_t> order;
    std::vector<std::vector<std::size_t>> stages;
    for (std::size_t index = 0; index < cell.devices.size(); ++index) {
        auto [entry, added] = order.emplace(groups.find(index), stages.size());
        if (added)
            stages.emplace_back();
        stages[entry->second].push_back(index);
    }
    return stages;
}

StatePrediction predict_state(const Subckt& cell, unsigned state, double vdd, double temperature,
                              const std::map<DeviceKey, DeviceFit>& fits, const std::map<DeviceKey, GateLaw>& laws,
                              const SolverOptions& options)
{
    StatePrediction prediction;
    prediction.index = state;
    prediction.when = when_string(state, cell.inputs);
    auto stop = [&](Outcome outcome, const std::string& reason) {
        if (prediction.outcome == Outcome::predicted) {
            prediction.outcome = outcome;
            prediction.reason = reason;
        }
    };
    if (!(vdd > 0))
        throw Error(fmt::format("{}: VDD {} V is not positive", cell.name, vdd));

    // levels a gate can use
    std::map<std::string, char>& levels = prediction.levels;
    levels[cell.power] = '1';
    levels[cell.ground] = '0';
    for (std::size_t input = 0; input < cell.inputs.size(); ++input)
        levels[cell.inputs[input]] = level(state, input, cell.inputs.size()) ? '1' : '0';
    std::map<std::string, char> known = levels;

    // fits
    std::vector<const DeviceFit*> fit_of(cell.devices.size(), nullptr);
    std::vector<const GateLaw*> law_of(cell.devices.size(), nullptr);
    for (std::size_t index = 0; index < cell.devices.size(); ++index) {
        const Device& device = cell.devices[index];
        DevicePrediction& outcome = prediction.devices.emplace_back();
        outcome.name = device.name;
        outcome.key = device_key(device);
        auto found = fits.find(outcome.key);
        if (found == fits.end())
            stop(Outcome::unpredicted, fmt::format("{} ({}) has no fit", device.name, outcome.key.name()));
        else if (!found->second.ok)
            stop(Outcome::unpredicted, fmt::format("{} ({}) has no fit: {}", device.name, outcome.key.name(),
                                                   found->second.error));
        else if (std::fabs(found->second.vdd - vdd) > same_volts ||
                 std::fabs(found->second.temperature - temperature) > same_degrees)
            stop(Outcome::unpredicted, fmt::format("{} ({}) is fitted at {:g} V and {:g} degC, not {:g} V and {:g} "
                                                   "degC", device.name, outcome.key.name(), found->second.vdd,
                                                   found->second.temperature, vdd, temperature));
        else
            fit_of[index] = &found->second;
        auto law = laws.find(outcome.key);
        if (law == laws.end())
            stop(Outcome::unpredicted, fmt::format("{} ({}) has no gate law", device.name, outcome.key.name()));
        else
            law_of[index] = &law->second;
    }

    std::map<std::string, double> net_volts;
    std::vector<std::vector<std::size_t>> stages = channel_stages(cell);
    std::vector<bool> done(stages.size(), false);
    for (std::size_t finished = 0; finished < stages.size(); ++finished) {
        // a stage whose gates are all held
        std::size_t next = none;
        std::string waiting;
        for (std::size_t s = 0; s < stages.size() && next == none; ++s) {
            if (done[s])
                continue;
            bool ready = true;
            for (std::size_t index : stages[s]) {
                const Device& device = cell.devices[index];
                if (!known.count(device.gate)) {
                    ready = false;
                    if (waiting.empty())
                        waiting = fmt::format("the gate of {} is on {}, which no stage holds at a rail", device.name,
                                              device.gate);
                }
            }
            if (ready)
                next = s;
        }
        if (next == none) {
            stop(Outcome::unpredicted, waiting);
            break;
        }
        done[next] = true;
        const std::vector<std::size_t>& members = stages[next];
        StagePrediction& stage = prediction.stages.emplace_back();

        // nets of the stage, held by fully-on devices of the passing type
        std::vector<std::string> names;
        std::map<std::string, std::size_t> node;
        for (std::size_t index : members) {
            const Device& device = cell.devices[index];
            stage.devices.push_back(device.name);
            for (const std::string& net : {device.drain, device.source})
                if (node.emplace(net, names.size()).second)
                    names.push_back(net);
        }
        std::map<std::string, char> hold;
        for (const std::string& net : names)
            if (known.count(net) && (net == cell.power || net == cell.ground ||
                                     std::find(cell.inputs.begin(), cell.inputs.end(), net) != cell.inputs.end()))
                hold[net] = known[net];
        auto is_on = [&](const Device& device) { return (known.at(device.gate) == '1') == (device.type == 'n'); };
        std::string contention;
        for (bool changed = true; changed;) {
            changed = false;
            for (std::size_t index : members) {
                const Device& device = cell.devices[index];
                if (!is_on(device))
                    continue;
                const char passes = device.type == 'n' ? '0' : '1';
                for (auto [from, to] : {std::pair{device.drain, device.source}, std::pair{device.source, device.drain}}) {
                    auto source = hold.find(from);
                    if (source == hold.end() || source->second != passes)
                        continue;
                    auto target = hold.find(to);
                    if (target == hold.end()) {
                        hold[to] = passes;
                        changed = true;
                    } else if (target->second != passes && contention.empty()) {
                        contention = fmt::format("{} joins {} to both rails", device.name, to);
                    }
                }
            }
        }
        if (!contention.empty())
            stop(Outcome::unpredicted, contention);

        for (const std::string& net : names) {
            auto found = hold.find(net);
            if (found != hold.end()) {
                levels[net] = found->second;
                known[net] = found->second;
            } else {
                levels[net] = 'Z';
                stage.solved.push_back(net);
            }
        }

        // stack terms: the off devices through which current leaves the nets joined to a held high net by on
        // devices, so the junction current of an inner node is not counted
        std::set<std::string> reach;
        for (const auto& [net, level] : hold)
            if (level == '1')
                reach.insert(net);
        for (bool changed = true; changed;) {
            changed = false;
            for (std::size_t index : members) {
                const Device& device = cell.devices[index];
                if (is_on(device) && reach.count(device.drain) != reach.count(device.source)) {
                    reach.insert(device.drain);
                    reach.insert(device.source);
                    changed = true;
                }
            }
        }
        for (const std::string& net : reach) {
            auto found = hold.find(net);
            if (found != hold.end() && found->second == '0')
                stop(Outcome::unpredicted, "on devices join " + net + " to both rails");
        }
        for (std::size_t index : members) {
            const Device& device = cell.devices[index];
            if (device.drain == device.source || is_on(device) ||
                reach.count(device.drain) == reach.count(device.source))
                continue;
            prediction.stack_terms.push_back({device.name, reach.count(device.drain) > 0});
            if (fit_of[index] && fit_of[index]->ioff * device.m > stage.reference_ioff) {
                stage.reference_ioff = fit_of[index]->ioff * device.m;
                stage.reference = device.name;
            }
        }

        if (prediction.outcome != Outcome::predicted)
            continue;

        // network of the stage
        Network network;
        network.names = names;
        network.vdd = vdd;
        for (const std::string& net : names) {
            auto found = hold.find(net);
            network.held.push_back(found == hold.end() ? unknown : found->second == '1' ? vdd : 0.0);
        }
        for (std::size_t index : members) {
            const Device& device = cell.devices[index];
            if (device.bulk != cell.power && device.bulk != cell.ground) {
                stop(Outcome::unpredicted, fmt::format("the bulk of {} is on {}, not a rail", device.name,
                                                       device.bulk));
                break;
            }
            NetworkDevice& entry = network.devices.emplace_back();
            entry.name = device.name;
            entry.type = device.type;
            entry.fit = fit_of[index];
            entry.law = law_of[index];
            entry.drain = node.at(device.drain);
            entry.source = node.at(device.source);
            entry.gate = known.at(device.gate) == '1' ? vdd : 0.0;
            entry.bulk = device.bulk == cell.power ? vdd : 0.0;
            entry.on = is_on(device);
            entry.multiplier = device.m;
        }
        if (prediction.outcome != Outcome::predicted)
            continue;

        stage.solution = solve_network(network, options);
        if (!stage.solution.converged) {
            std::string nets;
            for (const std::string& net : stage.solved)
                nets += (nets.empty() ? "" : ", ") + net;
            stop(Outcome::not_converged, fmt::format("{} not solved: {}", nets, stage.solution.reason));
            continue;
        }
        for (std::size_t k = 0; k < names.size(); ++k) {
            net_volts[names[k]] = stage.solution.volts[k];
            if (!held(network.held[k]))
                prediction.nodes[names[k]] = stage.solution.volts[k];
        }

        // currents of the stage
        for (std::size_t position = 0; position < members.size(); ++position) {
            const NetworkDevice& entry = network.devices[position];
            DevicePrediction& outcome = prediction.devices[members[position]];
            outcome.on = entry.on;
            const double drain = stage.solution.volts[entry.drain], source = stage.solution.volts[entry.source];
            outcome.channel = channel_current(entry, drain, source, options.drain_factor);
            outcome.gate = std::fabs(edge_current(entry, drain)) + std::fabs(edge_current(entry, source));
        }
        for (const StackTerm& term : prediction.stack_terms) {
            auto member = std::find(stage.devices.begin(), stage.devices.end(), term.device);
            if (member == stage.devices.end())
                continue;
            const DevicePrediction& outcome = prediction.devices[members[member - stage.devices.begin()]];
            stage.stack += term.high_drain ? outcome.channel : -outcome.channel;
        }
    }

    if (prediction.outcome != Outcome::predicted) {
        prediction.nodes.clear();
        return prediction;
    }

    // power: VDD times the current out of the nets held high
    auto high = [&](const std::string& net) { return levels.at(net) == '1'; };
    double flow = 0;
    for (std::size_t index = 0; index < cell.devices.size(); ++index) {
        const Device& device = cell.devices[index];
        const DevicePrediction& outcome = prediction.devices[index];
        if (high(device.drain) && !high(device.source))
            flow += outcome.channel;
        if (high(device.source) && !high(device.drain))
            flow -= outcome.channel;

        NetworkDevice entry;
        entry.fit = fit_of[index];
        entry.law = law_of[index];
        entry.on = outcome.on;
        entry.gate = high(device.gate) ? vdd : 0.0;
        entry.multiplier = device.m;
        for (const std::string& net : {device.drain, device.source}) {
            double current = edge_current(entry, net_volts.at(net));
            if (high(device.gate) && !high(net))
                flow += current;
            if (high(net) && !high(device.gate))
                flow -= current;
        }
        prediction.gate += outcome.gate;
    }
    prediction.power = vdd * flow;

    for (const StagePrediction& stage : prediction.stages) {
        prediction.stack += stage.stack;
        prediction.reference_ioff += stage.reference_ioff;
    }
    prediction.stack_factor = prediction.reference_ioff > 0 ? prediction.stack / prediction.reference_ioff : 0;
    return prediction;
}

}
