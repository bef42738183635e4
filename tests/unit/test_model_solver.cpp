#include <cmath>
#include <limits>
#include <map>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <fmt/format.h>

#include "kit/netlist.hpp"
#include "logic/logic.hpp"
#include "model/solver.hpp"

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
        fit.key = device_key_of(device);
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
    StatePrediction prediction = predict_state(cell, state_of(cell, "11"), 1.0, 25, fits_for(cell, lecture_fit),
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
    CHECK(prediction.stack_terms[0].device == "XPB");
    CHECK(prediction.stages[0].reference == "XPA");
}

TEST_CASE("the balanced 3-input NAND at 110 holds both inner nodes below VDD and one current through the stack",
          "[model][lecture]")
{
    // the lecture puts VDD - Vt on the drain of C; the solver balances the weakly-on A and B against C instead
    const Subckt& cell = lecture_cell("lecture_nand3");
    StatePrediction prediction = predict_state(cell, state_of(cell, "110"), 1.0, 25, fits_for(cell, lecture_fit),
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
    StatePrediction newton = predict_state(cell, 0, 1.2, 25, fits);
    REQUIRE(newton.outcome == Outcome::predicted);
    CHECK(newton.stages.at(0).solution.method == Method::newton);

    SolverOptions short_count;
    short_count.limits.newton = 1;
    StatePrediction fallback = predict_state(cell, 0, 1.2, 25, fits, short_count);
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
    StatePrediction prediction = predict_state(cell, 0, 1.2, 25, fits_for(cell, kit_like_fit), tiny);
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

TEST_CASE("a device without a fit leaves its cell's states unpredicted and names it", "[model]")
{
    const Subckt& cell = kit_cell("sg13g2_nor2_1");
    auto fits = fits_for(cell, kit_like_fit);
    DeviceKey pmos = device_key_of(cell.devices.at(2));
    REQUIRE(pmos.type == 'p');
    fits.erase(pmos);
    for (unsigned state = 0; state < 4; ++state) {
        StatePrediction prediction = predict_state(cell, state, 1.2, 25, fits);
        CHECK(prediction.outcome == Outcome::unpredicted);
        CHECK_THAT(prediction.reason, ContainsSubstring("XP0 (" + pmos.name() + ") has no fit"));
        CHECK(prediction.nodes.empty());
    }

    fits = fits_for(cell, kit_like_fit);
    fits[pmos].ok = false;
    fits[pmos].error = "fewer than four points";
    StatePrediction failed = predict_state(cell, 3, 1.2, 25, fits);
    CHECK(failed.outcome == Outcome::unpredicted);
    CHECK_THAT(failed.reason, ContainsSubstring("has no fit: fewer than four points"));
}

TEST_CASE("an inverter's state power is VDD times its off current and both gate currents", "[model]")
{
    const Subckt& cell = kit_cell("sg13g2_inv_1");
    const auto fits = fits_for(cell, kit_like_fit);
    const DeviceFit n = kit_like_fit('n'), p = kit_like_fit('p');
    const double vt = thermal_voltage(25);

    StatePrediction low = predict_state(cell, 0, 1.2, 25, fits);
    REQUIRE(low.outcome == Outcome::predicted);
    CHECK(low.levels.at("Y") == '1');
    const double off = n.ioff * (1 - std::exp(-1.2 / vt));
    CHECK_THAT(low.stack, WithinRel(off, 1e-12));
    CHECK_THAT(low.gate, WithinRel(p.gate_on + n.gate_off, 1e-12));
    CHECK_THAT(low.power, WithinRel(1.2 * (off + p.gate_on + n.gate_off), 1e-12));
    CHECK_THAT(low.stack_factor, WithinRel(off / n.ioff, 1e-12));
    CHECK(low.nodes.empty());

    StatePrediction high = predict_state(cell, 1, 1.2, 25, fits);
    REQUIRE(high.outcome == Outcome::predicted);
    CHECK(high.levels.at("Y") == '0');
    CHECK_THAT(high.stack, WithinRel(p.ioff * (1 - std::exp(-1.2 / vt)), 1e-12));
    CHECK_THAT(high.gate, WithinRel(n.gate_on + p.gate_off, 1e-12));
    REQUIRE(high.stack_terms.size() == 1);
    CHECK(high.stack_terms[0].device == "XP0");
    CHECK_FALSE(high.stack_terms[0].into_source);
}

TEST_CASE("stages are evaluated in the order their gates are driven", "[model]")
{
    const auto fits = [](const Subckt& cell) { return fits_for(cell, kit_like_fit); };

    // xnor2_1: the inner nand drives the output stage
    const Subckt& xnor = kit_cell("sg13g2_xnor2_1");
    CHECK(channel_stages(xnor).size() == 2);
    for (unsigned state = 0; state < 4; ++state) {
        StatePrediction prediction = predict_state(xnor, state, 1.2, 25, fits(xnor));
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
        StatePrediction prediction = predict_state(mux, state, 1.2, 25, fits(mux));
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
        StatePrediction prediction = predict_state(cell, state, 1.2, 25, fits);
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
    StatePrediction joined = predict_state(cell, state_of(cell, "010"), 1.2, 25, fits);
    REQUIRE(joined.outcome == Outcome::predicted);
    CHECK(joined.nodes.at("net2") == joined.nodes.at("net3"));
    CHECK(joined.stages.at(0).solution.from_closed_form);

    // A&B&!C: A and B pass a degraded high, so the nodes differ
    StatePrediction split = predict_state(cell, state_of(cell, "110"), 1.2, 25, fits);
    REQUIRE(split.outcome == Outcome::predicted);
    CHECK(split.nodes.at("net2") > split.nodes.at("net3") + 1e-3);
    CHECK(split.nodes.at("net3") > 0.6);
}
