#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <limits>
#include <map>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <fmt/format.h>

#include "kit/netlist.hpp"
#include "logic/logic.hpp"
#include "app/flow.hpp"
#include "check/model.hpp"
#include "check/staged.hpp"
#include "model/fit.hpp"
#include "model/gate.hpp"
#include "model/solver.hpp"
#include "report/datasheet.hpp"
#include "spice/decks.hpp"

#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using namespace udl;
using namespace udl::test;

namespace {

constexpr double held_nowhere = std::numeric_limits<double>::quiet_NaN();

// Estimating Static Power, slide times 02:41 and 10:59: S 0.1 V/decade, eta 0.1, k_gamma 0.066, VDD 1 V,
// Ioff 5.63 nA for nMOS and 9.3 nA for pMOS
DeviceFit lecture_fit(char type)
{
    DeviceFit fit;
    fit.key.type = type;
    fit.ok = true;
    fit.vdd = 1.0;
    fit.temperature = 25;
    fit.ioff = type == 'n' ? 5.63e-9 : 9.3e-9;
    fit.swing = 0.1;
    fit.eta = 0.1;
    fit.k_gamma = 0.066;
    return fit;
}

SolverOptions lecture_form()
{
    SolverOptions options;
    options.drain_factor = false;
    options.gate_currents = false;
    return options;
}

// a fit per geometry of the cell
std::map<DeviceKey, DeviceFit> fits_for(const Subckt& cell, DeviceFit (*make)(char))
{
    std::map<DeviceKey, DeviceFit> fits;
    for (const Device& device : cell.devices) {
        DeviceFit fit = make(device.type);
        fit.key = device_key(device);
        fits[fit.key] = fit;
    }
    return fits;
}

// round figures near the kit's at 1.2 V, for tests of the solver's mechanics only
DeviceFit kit_like_fit(char type)
{
    DeviceFit fit;
    fit.key.type = type;
    fit.ok = true;
    fit.vdd = 1.2;
    fit.temperature = 25;
    fit.ioff = type == 'n' ? 20e-12 : 10e-12;
    fit.swing = 0.09;
    fit.eta = 0.08;
    fit.k_gamma = 0.1;
    fit.gate_on = type == 'n' ? 20e-12 : 5e-12;
    fit.gate_off = type == 'n' ? 4e-12 : 2e-12;
    return fit;
}

// straight lines from 0 to the fit's gate currents at VDD
std::map<DeviceKey, GateLaw> laws_from(const std::map<DeviceKey, DeviceFit>& fits)
{
    std::map<DeviceKey, GateLaw> laws;
    for (const auto& [key, fit] : fits)
        laws[key] = GateLaw{{0, fit.vdd}, {0, std::fabs(fit.gate_on)}, {0, std::fabs(fit.gate_off)}};
    return laws;
}

StatePrediction predict(const Subckt& cell, unsigned state, double vdd, const std::map<DeviceKey, DeviceFit>& fits,
                        const SolverOptions& options = {})
{
    return predict_state(cell, state, vdd, 25, fits, laws_from(fits), options);
}

const Subckt& lecture_cell(const std::string& name)
{
    static const Netlist netlist = read_netlist(case_file("model/solver_lecture.spice"));
    return netlist.cell(name);
}

const Subckt& kit_cell(const std::string& name)
{
    static const Netlist netlist = read_netlist(kit_netlist());
    return netlist.cell(name);
}

unsigned state_of(const Subckt& cell, const std::string& bits)
{
    REQUIRE(bits.size() == cell.inputs.size());
    unsigned state = 0;
    for (char bit : bits)
        state = state << 1 | (bit == '1' ? 1u : 0u);
    return state;
}

// one node between an nMOS from a held top and an nMOS to 0 V
Network two_stack(const DeviceFit& fit, double top, bool top_on, bool bottom_on, double vdd)
{
    Network network;
    network.names = {"top", "x", "bottom"};
    network.held = {top, held_nowhere, 0.0};
    network.vdd = vdd;
    NetworkDevice upper;
    upper.name = "upper";
    upper.fit = &fit;
    upper.drain = 0;
    upper.source = 1;
    upper.gate = top_on ? vdd : 0.0;
    upper.on = top_on;
    NetworkDevice lower = upper;
    lower.name = "lower";
    lower.drain = 1;
    lower.source = 2;
    lower.gate = bottom_on ? vdd : 0.0;
    lower.on = bottom_on;
    network.devices = {upper, lower};
    return network;
}

}

TEST_CASE("the lecture's 3-input NAND at 110 leaks 10^-0.3 of Ioff through its off device", "[model][lecture]")
{
    // slide time 00:21: A and B pass VDD - Vt to the drain of C, and 10^-0.3 fixes Vt at 0.3 V through eta / S = 1
    const DeviceFit fit = lecture_fit('n');
    Network network;
    network.names = {"x2", "VSS"};
    network.held = {1.0 - 0.3, 0.0};
    network.vdd = 1.0;
    NetworkDevice off;
    off.name = "XNC";
    off.fit = &fit;
    off.drain = 0;
    off.source = 1;
    network.devices = {off};
    Solution solution = solve_network(network, lecture_form());
    REQUIRE(solution.converged);

    const double current = channel_current(off, solution.volts[0], solution.volts[1], false);
    const double factor = current / fit.ioff;
    std::string line = fmt::format("3-input NAND at 110: solver {:.4f} Ioff = {:.4f} nA, lecture 0.501 Ioff = 2.815 nA",
                                   factor, current / 1e-9);
    INFO(line);
    std::printf("%s\n", line.c_str());
    CHECK_THAT(factor, WithinAbs(0.501, 0.0005));
    CHECK_THAT(factor, WithinRel(std::pow(10.0, -0.3), 1e-12));
    // the lecture rounds 0.501 * 5.63 nA to 2.815 nA
    CHECK_THAT(current, WithinRel(2.815e-9, 0.003));
}

TEST_CASE("the lecture's 2-input NOR at 11 gives Vx = 1.166/1.266 V and 10^-0.92101 of Ioff", "[model][lecture]")
{
    // slide times 10:59 and 12:50
    const Subckt& cell = lecture_cell("lecture_nor2");
    StatePrediction prediction = predict(cell, state_of(cell, "11"), 1.0, fits_for(cell, lecture_fit),
                                               lecture_form());
    REQUIRE(prediction.outcome == Outcome::predicted);
    REQUIRE(prediction.nodes.count("x"));
    const double vx = prediction.nodes.at("x");
    const double factor = prediction.stack_factor;
    std::string line = fmt::format("2-input NOR at 11: solver Vx = {:.5f} V, lecture 1.166/1.266 = 0.92101 V; solver "
                                   "{:.4f} Ioff = {:.4f} nA, lecture 10^-0.92101 = 0.120 Ioff (0.1201 and 0.1199) = "
                                   "1.117 nA",
                                   vx, factor, prediction.stack / 1e-9);
    INFO(line);
    std::printf("%s\n", line.c_str());
    CHECK_THAT(vx, WithinAbs(1.166 / 1.266, 1e-12));
    CHECK_THAT(vx, WithinAbs(0.92101, 0.000005));
    CHECK_THAT(factor, WithinAbs(0.120, 0.0005));
    CHECK_THAT(factor, WithinRel(std::pow(10.0, -1.166 / 1.266), 1e-9));
    CHECK_THAT(prediction.stack, WithinAbs(1.117e-9, 0.005e-9));

    REQUIRE(prediction.stages.size() == 1);
    const Solution& solution = prediction.stages[0].solution;
    CHECK(solution.method == Method::closed_form);
    CHECK(solution.iterations == 0);
    REQUIRE(prediction.stack_terms.size() == 1);
    CHECK(prediction.stack_terms[0].device == "XPA");
    CHECK(prediction.stages[0].reference == "XPA");
}

TEST_CASE("the balanced 3-input NAND at 110 holds both inner nodes below VDD and one current through the stack",
          "[model][lecture]")
{
    // the lecture puts VDD - Vt on the drain of C; the solver balances the weakly-on A and B against C instead
    const Subckt& cell = lecture_cell("lecture_nand3");
    StatePrediction prediction = predict(cell, state_of(cell, "110"), 1.0, fits_for(cell, lecture_fit),
                                               lecture_form());
    REQUIRE(prediction.outcome == Outcome::predicted);
    std::string line = fmt::format("3-input NAND at 110 balanced: x1 {:.4f} V, x2 {:.4f} V, {:.4f} Ioff", prediction.nodes.at("x1"),
                                   prediction.nodes.at("x2"), prediction.stack_factor);
    INFO(line);
    std::printf("%s\n", line.c_str());
    const Solution& solution = prediction.stages.at(0).solution;
    CHECK(solution.method == Method::newton);
    CHECK(prediction.nodes.at("x1") > prediction.nodes.at("x2"));
    CHECK(prediction.nodes.at("x2") < 1.0);
    double through[3] = {};
    for (const DevicePrediction& device : prediction.devices)
        for (int k = 0; k < 3; ++k)
            if (device.name == std::string("XN") + char('A' + k))
                through[k] = device.channel;
    CHECK_THAT(through[0], WithinRel(through[2], 1e-8));
    CHECK_THAT(through[1], WithinRel(through[2], 1e-8));
    CHECK_THAT(prediction.stack, WithinRel(through[2], 1e-12));
}

TEST_CASE("with the drain factor Newton corrects the closed form until the two currents are equal", "[model]")
{
    const DeviceFit fit = kit_like_fit('n');
    Network network = two_stack(fit, 1.2, false, false, 1.2);
    SolverOptions options;
    options.gate_currents = false;
    const double start = closed_form(network, 1);
    Solution solution = solve_network(network, options);
    REQUIRE(solution.converged);
    CHECK(solution.method == Method::newton);
    CHECK(solution.from_closed_form);
    CHECK_FALSE(solution.newton_failed);
    const double x = solution.volts[1];
    CHECK(std::fabs(x - start) > 1e-4);
    const double upper = channel_current(network.devices[0], 1.2, x);
    const double lower = channel_current(network.devices[1], x, 0.0);
    CHECK_THAT(upper, WithinRel(lower, 1e-8));

    // the lecture's form gives the closed form itself
    Solution exact = solve_network(network, lecture_form());
    REQUIRE(exact.converged);
    CHECK(exact.method == Method::closed_form);
    CHECK(exact.volts[1] == start);
}

TEST_CASE("two separate stacks under the lecture's form are solved by Newton, each at its own closed form", "[model]")
{
    const DeviceFit fit = lecture_fit('n');
    Network first = two_stack(fit, 1.0, false, false, 1.0);
    Network second = two_stack(fit, 0.6, false, false, 1.0);
    const double x = closed_form(first, 1), y = closed_form(second, 1);
    REQUIRE(std::fabs(x - y) > 1e-3);

    // nodes top, x, bottom, then the second stack's top and y
    Network both = first;
    both.names = {"top", "x", "bottom", "top2", "y"};
    both.held = {1.0, held_nowhere, 0.0, 0.6, held_nowhere};
    const std::size_t moved[] = {3, 4, 2};
    for (NetworkDevice device : second.devices) {
        device.name += "2";
        device.drain = moved[device.drain];
        device.source = moved[device.source];
        both.devices.push_back(device);
    }

    Solution solution = solve_network(both, lecture_form());
    REQUIRE(solution.converged);
    CHECK(solution.method == Method::newton);
    CHECK_FALSE(solution.from_closed_form);
    CHECK_THAT(solution.volts[1], WithinAbs(x, 1e-6));
    CHECK_THAT(solution.volts[4], WithinAbs(y, 1e-6));
}

TEST_CASE("a node pinned at the step of the lecture's form needs the bisection fallback", "[model]")
{
    // the lecture's form steps at Vds = 0, so no voltage balances a node held down by an on device
    const DeviceFit fit = lecture_fit('n');
    Network network = two_stack(fit, 1.0, false, true, 1.0);
    Solution solution = solve_network(network, lecture_form());
    REQUIRE(solution.converged);
    CHECK(solution.newton_failed);
    CHECK(solution.method == Method::bisection);
    CHECK(solution.iterations >= 1);
    CHECK_THAT(solution.volts[1], WithinAbs(0.0, 1e-9));
}

TEST_CASE("a Newton count of one hands a three-device stack to bisection, which lands where Newton does", "[model]")
{
    const Subckt& cell = kit_cell("sg13g2_nand3_1");
    const auto fits = fits_for(cell, kit_like_fit);
    StatePrediction newton = predict(cell, 0, 1.2, fits);
    REQUIRE(newton.outcome == Outcome::predicted);
    CHECK(newton.stages.at(0).solution.method == Method::newton);

    SolverOptions short_count;
    short_count.limits.newton = 1;
    StatePrediction fallback = predict(cell, 0, 1.2, fits, short_count);
    REQUIRE(fallback.outcome == Outcome::predicted);
    const Solution& solution = fallback.stages.at(0).solution;
    CHECK(solution.newton_failed);
    CHECK(solution.method == Method::bisection);
    for (const auto& [net, volts] : newton.nodes) {
        CAPTURE(net);
        CHECK_THAT(fallback.nodes.at(net), WithinAbs(volts, 1e-8));
    }
    CHECK_THAT(fallback.stack, WithinRel(newton.stack, 1e-6));
}

TEST_CASE("a solve that exhausts both counts is reported not converged and gets no value", "[model]")
{
    const Subckt& cell = kit_cell("sg13g2_nand3_1");
    SolverOptions tiny;
    tiny.limits.newton = 1;
    tiny.limits.bisection = 1;
    StatePrediction prediction = predict(cell, 0, 1.2, fits_for(cell, kit_like_fit), tiny);
    CHECK(prediction.outcome == Outcome::not_converged);
    CHECK_THAT(prediction.reason, ContainsSubstring("within 1 iterations"));
    CHECK_THAT(prediction.reason, ContainsSubstring("within 1 sweeps"));
    CHECK(prediction.nodes.empty());
    CHECK(prediction.stack == 0);
    CHECK(prediction.power == 0);
    CHECK_FALSE(prediction.stack_terms.empty());

    const DeviceFit fit = lecture_fit('n');
    Solution solution = solve_network(two_stack(fit, 1.0, false, true, 1.0), [] {
        SolverOptions options = lecture_form();
        options.limits.bisection = 1;
        return options;
    }());
    CHECK_FALSE(solution.converged);
    CHECK(solution.volts.empty());
}

TEST_CASE("a device without a fit or gate law of the corner leaves its cell's states unpredicted and names it", "[model]")
{
    const Subckt& cell = kit_cell("sg13g2_nor2_1");
    auto fits = fits_for(cell, kit_like_fit);
    DeviceKey pmos = device_key(cell.devices.at(2));
    REQUIRE(pmos.type == 'p');
    fits.erase(pmos);
    for (unsigned state = 0; state < 4; ++state) {
        StatePrediction prediction = predict(cell, state, 1.2, fits);
        CHECK(prediction.outcome == Outcome::unpredicted);
        CHECK_THAT(prediction.reason, ContainsSubstring("XP0 (" + pmos.name() + ") has no fit"));
        CHECK(prediction.nodes.empty());
    }

    fits = fits_for(cell, kit_like_fit);
    fits[pmos].ok = false;
    fits[pmos].error = "fewer than four points";
    StatePrediction failed = predict(cell, 3, 1.2, fits);
    CHECK(failed.outcome == Outcome::unpredicted);
    CHECK_THAT(failed.reason, ContainsSubstring("has no fit: fewer than four points"));

    // a fit of another corner, and a device without its gate law
    fits = fits_for(cell, kit_like_fit);
    StatePrediction elsewhere = predict(cell, 3, 1.32, fits);
    CHECK(elsewhere.outcome == Outcome::unpredicted);
    CHECK_THAT(elsewhere.reason, ContainsSubstring("is fitted at 1.2 V and 25 degC, not 1.32 V and 25 degC"));
    auto laws = laws_from(fits);
    laws.erase(pmos);
    StatePrediction lawless = predict_state(cell, 3, 1.2, 25, fits, laws);
    CHECK(lawless.outcome == Outcome::unpredicted);
    CHECK(lawless.reason == "XP0 (" + pmos.name() + ") has no gate law");
}

TEST_CASE("an inverter's state power is VDD times its off current and both gate currents", "[model]")
{
    const Subckt& cell = kit_cell("sg13g2_inv_1");
    const auto fits = fits_for(cell, kit_like_fit);
    const DeviceFit n = kit_like_fit('n'), p = kit_like_fit('p');
    const double vt = thermal_voltage(25);

    StatePrediction low = predict(cell, 0, 1.2, fits);
    REQUIRE(low.outcome == Outcome::predicted);
    CHECK(low.levels.at("Y") == '1');
    const double off = n.ioff * (1 - std::exp(-1.2 / vt));
    CHECK_THAT(low.stack, WithinRel(off, 1e-12));
    CHECK_THAT(low.gate, WithinRel(p.gate_on + n.gate_off, 1e-12));
    CHECK_THAT(low.power, WithinRel(1.2 * (off + p.gate_on + n.gate_off), 1e-12));
    CHECK_THAT(low.stack_factor, WithinRel(off / n.ioff, 1e-12));
    CHECK(low.nodes.empty());

    StatePrediction high = predict(cell, 1, 1.2, fits);
    REQUIRE(high.outcome == Outcome::predicted);
    CHECK(high.levels.at("Y") == '0');
    CHECK_THAT(high.stack, WithinRel(p.ioff * (1 - std::exp(-1.2 / vt)), 1e-12));
    CHECK_THAT(high.gate, WithinRel(n.gate_on + p.gate_off, 1e-12));
    REQUIRE(high.stack_terms.size() == 1);
    CHECK(high.stack_terms[0].device == "XP0");
    CHECK_FALSE(high.stack_terms[0].high_drain);
}

TEST_CASE("stages are evaluated in the order their gates are driven", "[model]")
{
    const auto fits = [](const Subckt& cell) { return fits_for(cell, kit_like_fit); };

    // xnor2_1: the inner nand drives the output stage
    const Subckt& xnor = kit_cell("sg13g2_xnor2_1");
    CHECK(channel_stages(xnor).size() == 2);
    for (unsigned state = 0; state < 4; ++state) {
        StatePrediction prediction = predict(xnor, state, 1.2, fits(xnor));
        CAPTURE(prediction.when);
        REQUIRE(prediction.outcome == Outcome::predicted);
        const bool a = state & 2, b = state & 1;
        CHECK(prediction.levels.at("net1") == (a && b ? '0' : '1'));
        CHECK(prediction.levels.at("Y") == (a == b ? '1' : '0'));
        CHECK(prediction.stages.at(0).devices.size() == 4);
    }

    // mux2_2: the select inverter, the mux and the output buffer
    const Subckt& mux = kit_cell("sg13g2_mux2_2");
    CHECK(channel_stages(mux).size() == 3);
    for (unsigned state = 0; state < 8; ++state) {
        StatePrediction prediction = predict(mux, state, 1.2, fits(mux));
        CAPTURE(prediction.when);
        REQUIRE(prediction.outcome == Outcome::predicted);
        const bool a0 = state & 4, a1 = state & 2, s = state & 1;
        CHECK(prediction.levels.at("Sb") == (s ? '0' : '1'));
        CHECK(prediction.levels.at("X") == ((s ? a1 : a0) ? '1' : '0'));
        CHECK(prediction.stages.back().devices.size() == 2);
    }
}

TEST_CASE("ebufn_2's floating output is solved as an inner node between the rails", "[model]")
{
    const Subckt& cell = kit_cell("sg13g2_ebufn_2");
    const auto fits = fits_for(cell, kit_like_fit);
    for (unsigned state = 0; state < 4; ++state) {
        StatePrediction prediction = predict(cell, state, 1.2, fits);
        CAPTURE(prediction.when, prediction.reason);
        REQUIRE(prediction.outcome == Outcome::predicted);
        const bool enabled_low = !(state & 1);
        if (enabled_low) {
            CHECK(prediction.levels.at("Z") == ((state & 2) ? '1' : '0'));
            continue;
        }
        CHECK(prediction.levels.at("Z") == 'Z');
        REQUIRE(prediction.nodes.count("Z"));
        CHECK(prediction.nodes.at("Z") > 0);
        CHECK(prediction.nodes.at("Z") < 1.2);
        CHECK(prediction.stack > 0);
    }
}

TEST_CASE("nodes joined by a fully-on device are one node, and a weakly-on one is split out", "[model]")
{
    const Subckt& cell = kit_cell("sg13g2_nand3_1");
    const auto fits = fits_for(cell, kit_like_fit);

    // !A&B&!C: B is on between net2 and net3 with both near 0 V
    StatePrediction joined = predict(cell, state_of(cell, "010"), 1.2, fits);
    REQUIRE(joined.outcome == Outcome::predicted);
    CHECK(joined.nodes.at("net2") == joined.nodes.at("net3"));
    CHECK(joined.stages.at(0).solution.from_closed_form);

    // A&B&!C: A and B pass a degraded high, so the nodes differ
    StatePrediction split = predict(cell, state_of(cell, "110"), 1.2, fits);
    REQUIRE(split.outcome == Outcome::predicted);
    CHECK(split.nodes.at("net2") > split.nodes.at("net3") + 1e-3);
    CHECK(split.nodes.at("net3") > 0.6);
}

TEST_CASE("a current misses just past 25% or 1 pA, whichever is larger, on either side", "[model][bound]")
{
    const double pA = 1e-12;
    // 25% of 100 pA
    CHECK(current_within(124.999 * pA, 100 * pA));
    CHECK_FALSE(current_within(125.001 * pA, 100 * pA));
    CHECK(current_within(75.001 * pA, 100 * pA));
    CHECK_FALSE(current_within(74.999 * pA, 100 * pA));
    CHECK_THAT(current_bound(100 * pA), WithinRel(25 * pA, 1e-12));

    // 1 pA over 25% of 2 pA
    CHECK(current_within(2.999 * pA, 2 * pA));
    CHECK_FALSE(current_within(3.001 * pA, 2 * pA));
    CHECK(current_within(1.001 * pA, 2 * pA));
    CHECK_FALSE(current_within(0.999 * pA, 2 * pA));
    CHECK_THAT(current_bound(2 * pA), WithinRel(1 * pA, 1e-12));

    // the floor holds for a current that ngspice gives as zero
    CHECK(current_within(0.999 * pA, 0));
    CHECK_FALSE(current_within(-1.001 * pA, 0));
}

TEST_CASE("an inner node misses just past 20 mV on either side", "[model][bound]")
{
    CHECK(node_within(0.5199, 0.5));
    CHECK_FALSE(node_within(0.5201, 0.5));
    CHECK(node_within(0.4801, 0.5));
    CHECK_FALSE(node_within(0.4799, 0.5));
}

namespace {

StateComparison compared(const std::string& when, double stack, double simulated_stack, double gate,
                         double simulated_gate)
{
    StatePrediction prediction;
    prediction.when = when;
    prediction.stack = stack;
    prediction.gate = gate;
    SimulatedState simulated;
    simulated.ok = true;
    simulated.stack = simulated_stack;
    simulated.gate = simulated_gate;
    return compare_state("sg13g2_nor2_1", "typ_1p20V_25C", prediction, simulated);
}

}

TEST_CASE("the worst stack and gate current errors are the largest over their bound in either order", "[model][worst]")
{
    const double pA = 1e-12;
    // 30% of 100 pA is 1.2 bounds, 3 pA off 2 pA is 3 bounds
    StateComparison small = compared("!A&!B", 5 * pA, 2 * pA, 100 * pA, 100 * pA);
    StateComparison large = compared("A&B", 130 * pA, 100 * pA, 120 * pA, 100 * pA);
    for (bool swapped : {false, true}) {
        CAPTURE(swapped);
        std::vector<StateComparison> states = swapped ? std::vector{large, small} : std::vector{small, large};
        WorstError stack = worst_stack_error(states);
        REQUIRE(stack.found);
        CHECK(states[stack.index].prediction.when == "!A&!B");
        WorstError gate = worst_gate_error(states);
        REQUIRE(gate.found);
        CHECK(states[gate.index].prediction.when == "A&B");
        CHECK(gate.predicted == 120 * pA);
    }

    // equal errors: the first
    StateComparison twin = compared("A&!B", 5 * pA, 2 * pA, 100 * pA, 100 * pA);
    CHECK(worst_stack_error({small, twin}).index == 0);
    CHECK(worst_stack_error({twin, small}).index == 0);

    StateComparison unsolved = compared("!A&B", 0, 0, 0, 0);
    unsolved.compared = false;
    CHECK_FALSE(worst_stack_error({unsolved}).found);
}

TEST_CASE("each miss names its quantity and error, and an unsolved state is a miss with its reason", "[model]")
{
    const double pA = 1e-12;
    StateComparison stack = compared("A&B", 15 * pA, 11 * pA, 50 * pA, 50 * pA);
    REQUIRE(stack.misses.size() == 1);
    CHECK(stack.misses[0] == "stack current 15.0000 pA against ngspice's 11.0000 pA, +4.0000 pA (+36.4%), bound "
                             "2.7500 pA");
    CHECK(compared("A&B", 13 * pA, 11 * pA, 62 * pA, 50 * pA).misses.empty());

    StatePrediction prediction;
    prediction.when = "A&B";
    prediction.nodes["net1"] = 1.13;
    SimulatedState simulated;
    simulated.ok = true;
    simulated.nodes["net1"] = 1.1568;
    StateComparison node = compare_state("sg13g2_nor2_1", "typ_1p20V_25C", prediction, simulated);
    REQUIRE(node.misses.size() == 1);
    CHECK(node.misses[0] == "net1 1.1300 V against ngspice's 1.1568 V, -26.8 mV, bound 20 mV");

    prediction.outcome = Outcome::not_converged;
    prediction.reason = "net1 not solved: the counts ran out";
    StateComparison unsolved = compare_state("sg13g2_nor2_1", "typ_1p20V_25C", prediction, simulated);
    CHECK_FALSE(unsolved.compared);
    REQUIRE(unsolved.misses.size() == 1);
    CHECK(unsolved.misses[0] == "not converged, net1 not solved: the counts ran out");
}

TEST_CASE("ngspice's stack current is the |ids| of the off devices the prediction names, and a missing device stops it",
          "[model]")
{
    const Subckt& cell = kit_cell("sg13g2_nor2_1");
    const CellResult result = saved_nor2();
    StatePrediction prediction = predict(cell, 3, 1.2, fits_for(cell, kit_like_fit));
    REQUIRE(prediction.outcome == Outcome::predicted);
    REQUIRE(prediction.stack_terms.size() == 1);
    CHECK(prediction.stack_terms[0].device == "XP0");

    StateResult state = result.state(3);
    state.devices = {{"XN0", 1e-13, 10e-12, 9e-12, 1e-12},
                     {"XN1", -1e-13, 10e-12, 9e-12, 1e-12},
                     {"XP0", 12.5e-12, 0, -0.1e-12, 0},
                     {"XP1", -12.4e-12, 0, -2e-12, 0}};
    SimulatedState simulated = simulated_state(cell, prediction, state);
    REQUIRE(simulated.ok);
    CHECK_THAT(simulated.stack, WithinRel(12.5e-12, 1e-12));
    CHECK_THAT(simulated.gate, WithinRel(42.1e-12, 1e-12));
    CHECK(simulated.nodes.at("net1") == state.nets.at("net1"));
    CHECK(simulated.power == state.power);
    REQUIRE(simulated.factored);
    CHECK_THAT(simulated.stack_factor, WithinRel(12.5e-12 / prediction.reference_ioff, 1e-12));

    state.devices.erase(state.devices.begin() + 2);
    SimulatedState missing = simulated_state(cell, prediction, state);
    CHECK_FALSE(missing.ok);
    CHECK(missing.error == "ngspice gives no operating point of XP0");

    state.devices.insert(state.devices.begin() + 2, {"XP0", 12.5e-12, 0, -0.1e-12, 0});
    REQUIRE(simulated_state(cell, prediction, state).ok);
    state.nets.erase("net1");
    SimulatedState netless = simulated_state(cell, prediction, state);
    CHECK_FALSE(netless.ok);
    CHECK(netless.error == "the leakage run gives no voltage of net1");
}

TEST_CASE("the corner report lists every miss and fails on none, but fails when a device fit failed", "[model]")
{
    const double pA = 1e-12;
    std::vector<StateComparison> states{compared("!A&!B", 10 * pA, 10.5 * pA, 30 * pA, 31 * pA),
                                        compared("A&B", 15 * pA, 11 * pA, 50 * pA, 50 * pA)};
    StatePrediction unsolved;
    unsolved.when = "A&!B";
    unsolved.outcome = Outcome::unpredicted;
    unsolved.reason = "XP0 (p w=1.12u l=0.13u ng=1) has no fit";
    states.push_back(compare_state("sg13g2_nor2_1", "typ_1p20V_25C", unsolved, SimulatedState{}));
    DeviceFit fit = kit_like_fit('n');
    fit.points = 480;

    Report report = model_corner_report(typical, {fit}, states, {});
    CHECK(report.failures().empty());
    CHECK(std::none_of(report.items.begin(), report.items.end(), [](const Item& item) { return item.failed(); }));
    REQUIRE(report.texts.size() == 1);
    CHECK(report.texts[0].first == "model_typ_1p20V_25C.txt");
    const std::string& text = report.texts[0].second;
    INFO(text);
    CHECK_THAT(text, ContainsSubstring("1 cells, 3 states, 2 predicted, 2 compared with ngspice, 2 missed"));
    CHECK_THAT(text, ContainsSubstring("misses at typ_1p20V_25C\n"
                                       "  sg13g2_nor2_1 typ_1p20V_25C A&B: stack current 15.0000 pA against "
                                       "ngspice's 11.0000 pA"));
    CHECK_THAT(text, ContainsSubstring("  sg13g2_nor2_1 typ_1p20V_25C A&!B: unpredicted, XP0 (p w=1.12u l=0.13u ng=1) "
                                       "has no fit\n"));
    CHECK_THAT(text, ContainsSubstring("worst stack current error: +4.0000 pA (+36.4%) of 11.0000 pA, sg13g2_nor2_1 "
                                       "A&B\n"));
    CHECK_THAT(text, ContainsSubstring("worst gate current error: -1.0000 pA (-3.2%) of 31.0000 pA, sg13g2_nor2_1 "
                                       "!A&!B\n"));
    CHECK(report.stack_factors.size() == 3);

    Report failed = model_corner_report(typical, {fit}, states, {"device_sweep typ_1p20V_25C: ngspice exited 1"});
    CHECK(failed.failures().size() == 1);
    CHECK_THAT(failed.texts[0].second, ContainsSubstring("failures\n  device_sweep typ_1p20V_25C: ngspice exited 1\n"));
}

TEST_CASE("the datasheet gives the stack factor from the model and from ngspice beside each state", "[model][datasheet]")
{
    const CellResult result = saved_nor2();
    std::vector<StackFactor> factors;
    for (const StateResult& state : result.states) {
        StackFactor& factor = factors.emplace_back();
        factor.cell = result.cell;
        factor.corner = result.corner;
        factor.state = state.when;
        factor.predicted = factor.simulated = true;
        factor.model = 0.1234 + state.index;
        factor.spice = 0.2345 + state.index;
    }
    factors[1].predicted = false;

    std::string page = datasheet_rst({result}, {}, factors);
    INFO(page);
    CHECK_THAT(page, ContainsSubstring("Stack factor, model  Stack factor, ngspice"));
    CHECK_THAT(page, ContainsSubstring("least  3.1234               3.2345\n"));
    CHECK_THAT(page, ContainsSubstring("worst  -                    1.2345\n"));
    CHECK_THAT(page, ContainsSubstring("A dash marks a state without a factor"));

    // another corner's factors leave the table as it was
    for (StackFactor& factor : factors)
        factor.corner = "slow_1p08V_125C";
    CHECK(datasheet_rst({result}, {}, factors) == datasheet_rst({result}));
}

TEST_CASE("a gate law is log-linear between its points and linear from 0 to the first", "[model][gate]")
{
    GateLaw law{{0, 0.5, 1.0}, {0, 1e-12, 100e-12}, {0, -2e-12, -4e-12}};
    CHECK(law.on_at(0) == 0);
    CHECK_THAT(law.on_at(0.25), WithinRel(0.5e-12, 1e-12));
    CHECK_THAT(law.on_at(0.75), WithinRel(10e-12, 1e-12));
    CHECK_THAT(law.on_at(-0.75), WithinRel(10e-12, 1e-12));
    CHECK_THAT(law.on_at(1.0), WithinRel(100e-12, 1e-12));
    CHECK_THAT(law.off_at(0.75), WithinRel(std::sqrt(8.0) * 1e-12, 1e-12));
    CHECK_THROWS_AS((GateLaw{{0}, {0}, {0}}.on_at(0.1)), Error);

    // half the on law per edge of an on device, the off law per edge of an off one, signed from the gate
    DeviceFit fit = kit_like_fit('n');
    NetworkDevice device;
    device.fit = &fit;
    device.law = &law;
    device.gate = 1.0;
    device.on = true;
    CHECK_THAT(edge_current(device, 0.25), WithinRel(5e-12, 1e-12));
    device.on = false;
    device.gate = 0;
    CHECK_THAT(edge_current(device, 0.75), WithinRel(-std::sqrt(8.0) * 1e-12, 1e-12));
    device.law = nullptr;
    CHECK_THROWS_AS(edge_current(device, 0.75), Error);
}

TEST_CASE("the gate sweep deck places every geometry once with a row per bias family", "[model][gate][decks]")
{
    const Netlist netlist = read_netlist(kit_netlist());
    std::vector<SweptDevice> devices = swept_devices(netlist, {"sg13g2_inv_1", "sg13g2_nor2_1"});
    REQUIRE(devices.size() == 2);
    Job job = gate_sweep_job(devices, typical, deck_settings());
    CHECK(job.kind == "gate_sweep");
    CHECK(job.corner == "typ_1p20V_25C");
    CHECK(job.deck.rfind("* udleaksheet gate_sweep typ_1p20V_25C\n", 0) == 0);
    CHECK(control_opening(job.deck) == "set num_threads=1");
    CHECK_THAT(job.deck, ContainsSubstring("dc vgate 0 1.2 0.1\n"));
    CHECK_THAT(job.deck, ContainsSubstring("dc vdrain 0 1.2 0.1\n"));
    CHECK_THAT(job.deck, ContainsSubstring("x1 d1 g1 0 0 sg13_lv_pmos w=1.12u"));
    REQUIRE(job.expected.size() == 4);
    CHECK(job.expected[3].tags == std::map<std::string, std::string>{{"corner", "typ_1p20V_25C"},
                                                                      {"point", "off"},
                                                                      {"device", device_tag(devices[1].key)}});
    CHECK(job.expected[3].values.size() == gate_steps + 1);
    CHECK_THROWS_AS(gate_sweep_job({}, typical, deck_settings()), Error);
}

namespace {

std::vector<Row> gate_rows(const std::vector<SweptDevice>& devices)
{
    std::vector<Row> rows;
    for (const SweptDevice& device : devices)
        for (const char* point : {"on", "off"}) {
            Row& row = rows.emplace_back();
            row.tags = {{"corner", "typ_1p20V_25C"}, {"point", point}, {"device", device_tag(device.key)}};
            row.line = static_cast<int>(rows.size());
            for (int step = 0; step <= gate_steps; ++step)
                row.values["ig_" + std::to_string(step)] = (point[1] == 'n' ? 1e-12 : -1e-13) * step;
        }
    return rows;
}

}

TEST_CASE("a missing, garbled or repeated gate sweep row fails naming the corner and device", "[model][gate]")
{
    const Netlist netlist = read_netlist(kit_netlist());
    std::vector<SweptDevice> devices = swept_devices(netlist, {"sg13g2_inv_1"});
    auto laws = read_gate_sweep(devices, typical, gate_rows(devices));
    REQUIRE(laws.size() == 2);
    const GateLaw& law = laws.at(devices[0].key);
    CHECK(law.volts.size() == gate_steps + 1);
    CHECK_THAT(law.volts.back(), WithinAbs(1.2, 1e-12));
    CHECK_THAT(law.off.back(), WithinRel(1.2e-12, 1e-12));

    std::vector<Row> rows = gate_rows(devices);
    rows.erase(rows.begin() + 3);
    CHECK_THROWS_WITH(read_gate_sweep(devices, typical, rows),
                      ContainsSubstring("gate_sweep typ_1p20V_25C device p w=1.12u l=0.13u ng=1 off: row is missing"));

    rows = gate_rows(devices);
    rows[0].values.erase("ig_7");
    CHECK_THROWS_WITH(read_gate_sweep(devices, typical, rows),
                      ContainsSubstring("n w=0.74u l=0.13u ng=1 on: ig_7 is missing or not finite"));

    rows = gate_rows(devices);
    rows[1].values["ig_2"] = std::numeric_limits<double>::infinity();
    CHECK_THROWS_WITH(read_gate_sweep(devices, typical, rows), ContainsSubstring("ig_2 is missing or not finite"));

    rows = gate_rows(devices);
    rows.push_back(rows[0]);
    CHECK_THROWS_WITH(read_gate_sweep(devices, typical, rows), ContainsSubstring("the row appears twice"));
}

TEST_CASE("the gate sweep at VDD gives the device sweep's gate currents", "[model][gate][ngspice]")
{
    const Netlist netlist = read_netlist(kit_netlist());
    std::vector<SweptDevice> devices = swept_devices(netlist, {"sg13g2_inv_1"});
    std::vector<JobResult> results = run_jobs_in(
        {device_sweep_job(devices, typical, deck_settings()), gate_sweep_job(devices, typical, deck_settings())},
        "test-model/gate", 2);
    for (const JobResult& result : results) {
        INFO(result.error);
        REQUIRE(result.ok);
    }
    std::vector<DeviceFit> fits = fit_devices(devices, typical, results[0].rows);
    auto laws = read_gate_sweep(devices, typical, results[1].rows);
    for (const DeviceFit& fit : fits) {
        CAPTURE(fit.key.name());
        const GateLaw& law = laws.at(fit.key);
        CHECK_THAT(law.on.back(), WithinRel(std::fabs(fit.gate_on), 1e-5));
        CHECK_THAT(law.off.back(), WithinRel(std::fabs(fit.gate_off), 1e-5));
        // tunnelling falls by more than a decade from VDD to half of it
        CHECK(law.on_at(0.6) < law.on.back() / 10);
        for (std::size_t step = 1; step < law.volts.size(); ++step)
            CHECK(law.on[step] > law.on[step - 1]);
    }
}

namespace {

struct FlowOutcome {
    int status = 0;
    std::string out, err;
};

FlowOutcome run_model_flow(const Stages& reports)
{
    Options options;
    options.config = "tests/cases/config/model_flow.toml";
    std::ostringstream out, err;
    FlowOutcome outcome;
    outcome.status = run_command(options, out, err, gate_stages(), reports);
    outcome.out = out.str();
    outcome.err = err.str();
    return outcome;
}

std::map<std::string, std::string> files_in(const std::filesystem::path& folder)
{
    std::map<std::string, std::string> files;
    for (const auto& entry : std::filesystem::recursive_directory_iterator(folder))
        if (entry.is_regular_file())
            files[entry.path().string()] = read_text(entry.path());
    return files;
}

}

TEST_CASE("run writes the model report and stack factors, a miss fails nothing, and model alone writes them again",
          "[model][flow]")
{
    const std::filesystem::path build = "build/test-model-flow";
    std::filesystem::remove_all(build);
    FlowOutcome run = run_model_flow(report_stages());
    INFO(run.out << run.err);
    REQUIRE(run.status == 0);

    const std::filesystem::path file = build / "reports/model_typ_1p20V_25C.txt";
    const std::string report = read_text(file);
    CHECK_THAT(report, ContainsSubstring("3 cells, 10 states, 10 predicted, 10 compared with ngspice"));
    CHECK_THAT(report, ContainsSubstring("\nsg13g2_nand2_1\n"));
    CHECK_THAT(report, ContainsSubstring("worst stack current error: "));
    CHECK_THAT(run.out, ContainsSubstring(report));
    const std::string page = read_text(build / "datasheet/sg13g2_nor2_1.rst");
    CHECK_THAT(page, ContainsSubstring("Stack factor, model"));
    CHECK_THAT(page, ContainsSubstring("Temperature sweep at typ_1p20V_25C"));
    const auto lib = files_in(build / "lib");
    REQUIRE(lib.size() == 3);

    // every solve cut short: the states with an inner node are listed misses, and the command passes
    SolverOptions tiny;
    tiny.limits.newton = 1;
    tiny.limits.bisection = 1;
    FlowOutcome cut = run_model_flow({sweep_stage(), model_stage(tiny)});
    INFO(cut.out << cut.err);
    CHECK(cut.status == 0);
    const std::string missed = read_text(file);
    CHECK_THAT(missed, ContainsSubstring("misses at typ_1p20V_25C\n  sg13g2_nor2_1 typ_1p20V_25C A&!B: not converged, "
                                         "net1 not solved: "));
    CHECK_THAT(missed, ContainsSubstring("sg13g2_nand2_1 typ_1p20V_25C !A&!B: not converged"));
    CHECK_THAT(cut.err, !ContainsSubstring("MISS model"));
    CHECK_THAT(read_text(build / "datasheet/sg13g2_nor2_1.rst"), ContainsSubstring("A dash marks a state without a "
                                                                                   "factor"));
    CHECK(files_in(build / "lib") == lib);

    // the model alone through the command line keeps the sweep in the datasheet
    std::filesystem::remove(file);
    std::filesystem::remove(build / "datasheet/sg13g2_nor2_1.rst");
    const char* tool = std::getenv("UDL_TOOL");
    REQUIRE(tool);
    std::string command = std::string(tool) + " --config tests/cases/config/model_flow.toml model > " +
                          (build / "model.out").string() + " 2> " + (build / "model.err").string();
    CHECK(std::system(command.c_str()) == 0);
    INFO(read_text(build / "model.out") << read_text(build / "model.err"));
    CHECK_THAT(read_text(build / "model.out"), ContainsSubstring("cache: 2 read, 0 run"));
    CHECK(read_text(file) == report);
    CHECK(read_text(build / "datasheet/sg13g2_nor2_1.rst") == page);
    CHECK(files_in(build / "lib") == lib);

    // the sweep alone keeps the stack factors, and a garbled kept file is a miss that names it
    Options options;
    options.config = "tests/cases/config/model_flow.toml";
    std::ostringstream out, err;
    CHECK(sweep_command(options, out, err) == 0);
    CHECK(read_text(build / "datasheet/sg13g2_nor2_1.rst") == page);
    const std::filesystem::path kept = build / "model/typ_1p20V_25C/datasheet.json";
    REQUIRE(std::filesystem::exists(kept));

    // a figure edited after writing is named, not printed
    std::string sealed_text = read_text(kept);
    const std::size_t figure = sealed_text.find("\"model\": ");
    REQUIRE(figure != std::string::npos);
    std::string edited = sealed_text;
    edited.insert(figure + 9, "7");
    std::ofstream(kept, std::ios::trunc) << edited;
    std::ostringstream edited_out, edited_err;
    CHECK(sweep_command(options, edited_out, edited_err) == 1);
    CHECK_THAT(edited_err.str(), ContainsSubstring("MISS model at typ_1p20V_25C: " + kept.string() +
                                                   ": its sha256 line is missing or does not match the text"));
    CHECK_THAT(read_text(build / "datasheet/sg13g2_nor2_1.rst"), !ContainsSubstring("Stack factor"));
    std::ofstream(kept) << "{\"sweeps\": [], \"stack_factors\": [{\"cell\": 1}]}\n";
    std::ostringstream garbled_out, garbled_err;
    CHECK(sweep_command(options, garbled_out, garbled_err) == 1);
    CHECK_THAT(garbled_err.str(), ContainsSubstring("MISS model at typ_1p20V_25C: " + kept.string()));
    CHECK_THAT(read_text(build / "datasheet/sg13g2_nor2_1.rst"), !ContainsSubstring("Stack factor"));
    CHECK(files_in(build / "lib") == lib);

    // sweeps that did not run fail the stage and name the sweep
    const std::vector<Corner> corners{typical};
    StagedCell nor2 = load_staged(build / "stage", typical.name, "sg13g2_nor2_1");
    StageContext context{corners[0], corners, {&nor2}, kit_netlist(), nullptr, deck_settings(), {},
                         build / "model/typ_1p20V_25C"};
    JobResult failed;
    failed.error = "device_sweep devices typ_1p20V_25C: ngspice exited with 1";
    Report broken = model_stage()->judge(context, {failed, failed});
    REQUIRE(broken.failures().size() == 2);
    CHECK(broken.failures()[0].message == "model typ_1p20V_25C: the device sweep did not run: device_sweep devices "
                                          "typ_1p20V_25C: ngspice exited with 1");
    CHECK_THAT(broken.texts.at(0).second, ContainsSubstring("4 states, 0 predicted"));
}

TEST_CASE("the stack current is taken at the off devices, and on devices across the rails leave it unpredicted",
          "[model]")
{
    // nor2_1 A&!B: P1 is on and passes the stack current and net1's junction current into Y, so P0 is the term
    const Subckt& nor2 = kit_cell("sg13g2_nor2_1");
    StatePrediction prediction = predict(nor2, state_of(nor2, "10"), 1.2, fits_for(nor2, kit_like_fit));
    REQUIRE(prediction.outcome == Outcome::predicted);
    REQUIRE(prediction.stack_terms.size() == 1);
    CHECK(prediction.stack_terms[0].device == "XP0");
    CHECK_FALSE(prediction.stack_terms[0].high_drain);
    CHECK(prediction.stack > 0);

    const Netlist netlist = read_netlist(case_file("model/solver_crossed.spice"));
    const Subckt& crossed = netlist.cell("solver_crossed");
    const auto fits = fits_for(crossed, kit_like_fit);
    StatePrediction both = predict(crossed, state_of(crossed, "10"), 1.2, fits);
    CHECK(both.outcome == Outcome::unpredicted);
    CHECK(both.reason == "on devices join VSS to both rails");
    CHECK(predict(crossed, state_of(crossed, "01"), 1.2, fits).outcome == Outcome::predicted);
}
