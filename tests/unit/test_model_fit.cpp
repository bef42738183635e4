#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <fstream>
#include <iostream>
#include <limits>
#include <random>
#include <tuple>

#include <fmt/format.h>

#include "characterise/characterise.hpp"
#include "characterise/result.hpp"
#include "config/config.hpp"
#include "kit/netlist.hpp"
#include "model/fit.hpp"
#include "model/model.hpp"
#include "spice/decks.hpp"
#include "spice/parser.hpp"
#include "spice/render.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const Netlist& kit_cells()
{
    static const Netlist netlist = read_netlist(kit_netlist());
    return netlist;
}

std::vector<std::string> configured_cells()
{
    return load_config(std::filesystem::path(UDL_SOURCE_DIR) / "udleaksheet.toml").cells;
}

DeviceKey nmos_key()
{
    DeviceKey key;
    key.type = 'n';
    key.w = 0.74e-6;
    key.l = 0.13e-6;
    return key;
}

DeviceFit known_device()
{
    DeviceFit fit;
    fit.key = nmos_key();
    fit.ok = true;
    fit.vdd = 1.2;
    fit.temperature = 25;
    fit.ioff = 1e-10;
    fit.swing = 0.09;
    fit.eta = 0.08;
    fit.k_gamma = 0.1;
    return fit;
}

// points of the law on the sweep's own grid, each scaled by its factor
DeviceSweep synthetic_sweep(const DeviceFit& law, const std::vector<double>& factors = {})
{
    DeviceSweep sweep;
    sweep.key = law.key;
    DeviceGrid grid = device_grid(law.vdd);
    for (double vds : grid.vds)
        for (double vsb : grid.vsb)
            for (double vgs : grid.vgs) {
                DevicePoint point{vgs, vds, vsb, 0, 0};
                point.ids = subthreshold_current(law, vgs, vds, vsb);
                if (!factors.empty())
                    point.ids *= factors.at(sweep.points.size());
                point.drain = point.ids;
                sweep.points.push_back(point);
            }
    return sweep;
}

// uniform in [-amplitude, amplitude] from the engine's own bits, so every library gives the same numbers
std::vector<double> noise_factors(std::size_t count, double amplitude, std::uint32_t seed)
{
    std::mt19937 engine(seed);
    std::vector<double> factors;
    for (std::size_t i = 0; i < count; ++i)
        factors.push_back(1 + amplitude * (2.0 * engine() / 4294967295.0 - 1));
    return factors;
}

std::vector<SweptDevice> inverter_devices()
{
    return swept_devices(kit_cells(), {"sg13g2_inv_1"});
}

const std::string captured_sweep = "model/inv_1_device_sweep.out";

// one op of a device through the kit's wrapper, biased as in a cell and not mirrored
Job single_bias_job(const SweptDevice& device, double vdd)
{
    const bool p = device.key.type == 'p';
    const std::string rail = spice_number(vdd);
    Job job;
    job.kind = "device_op";
    job.cell = device.origin;
    job.corner = typical.name;
    job.deck = "* udleaksheet device_op " + device.key.name() + "\n"
               ".option gmin=1e-15\n"
               ".lib cornerMOSlv.lib mos_tt\n"
               "vdrain d 0 dc " + (p ? "0" : rail) + "\n"
               "vgate g 0 dc " + (p ? rail : "0") + "\n"
               "vsource s 0 dc " + (p ? rail : "0") + "\n"
               "vbulk b 0 dc " + (p ? rail : "0") + "\n"
               "xm d g s b " + device.model + " " + device.parameters + "\n"
               ".control\n"
               "set num_threads=1\n"
               "option temp=25\n"
               "destroy all\n"
               "echo @begin state=0\n"
               "op\n"
               "let channel = @n.xm.n" + device.model + "[ids]\n"
               "echo @row state=0 ids=$&channel i_drain=$&vdrain#branch\n"
               ".endc\n"
               ".end\n";
    ExpectedRow row;
    row.tags = {{"state", "0"}};
    row.values = {"ids", "i_drain"};
    row.label = device.key.name() + " at the off bias";
    job.expected.push_back(row);
    return job;
}

double gate_current(const DeviceOperatingPoint& device)
{
    return device.igs + device.igd + device.igb;
}

}

TEST_CASE("thermal voltage and the law at Ioff's own bias", "[model]")
{
    CHECK(thermal_voltage(25) == Approx(0.0256926).epsilon(1e-5));
    CHECK(thermal_voltage(-40) == Approx(0.0200914).epsilon(1e-5));
    CHECK_THROWS_AS(thermal_voltage(-300), Error);

    DeviceFit law = known_device();
    CHECK(subthreshold_current(law, 0, 1.2, 0, false) == Approx(1e-10).epsilon(1e-12));
    CHECK(subthreshold_current(law, 0, 1.2, 0) == Approx(1e-10).epsilon(1e-12));

    // one swing of vgs is a decade, and at vds = vT the drain factor is 1 - 1/e
    CHECK(subthreshold_current(law, 0.09, 1.2, 0, false) == Approx(1e-9).epsilon(1e-12));
    double vt = thermal_voltage(25);
    double lecture = subthreshold_current(law, 0, vt, 0, false);
    CHECK(subthreshold_current(law, 0, vt, 0) == Approx(lecture * (1 - std::exp(-1.0))).epsilon(1e-12));
    CHECK(subthreshold_current(law, 0, 1.2, 0.09 / 0.1, false) == Approx(1e-11).epsilon(1e-12));

    law.ok = false;
    law.error = "singular";
    CHECK_THROWS_WITH(subthreshold_current(law, 0, 1.2, 0),
                      ContainsSubstring("n w=0.74u l=0.13u ng=1") && ContainsSubstring("singular"));
}

TEST_CASE("device keys order by type, width, length and fingers", "[model]")
{
    DeviceKey base = nmos_key();
    CHECK(base.name() == "n w=0.74u l=0.13u ng=1");
    DeviceKey same = base;
    same.w = 740.00e-9;
    CHECK(same == base);
    CHECK_FALSE(same < base);
    CHECK_FALSE(base < same);

    auto changed = [&](auto edit) {
        DeviceKey other = base;
        edit(other);
        return other;
    };
    for (const DeviceKey& larger : {changed([](DeviceKey& key) { key.type = 'p'; }),
                                    changed([](DeviceKey& key) { key.w = 0.75e-6; }),
                                    changed([](DeviceKey& key) { key.l = 0.14e-6; }),
                                    changed([](DeviceKey& key) { key.ng = 2; })}) {
        CAPTURE(larger.name());
        CHECK(base < larger);
        CHECK_FALSE(larger < base);
        CHECK_FALSE(larger == base);
    }
    CHECK(device_tag(changed([](DeviceKey& key) { key.ng = 2; })) == "n_w0.74u_l0.13u_ng2");
}

TEST_CASE("fit recovers a device made from known parameters", "[model]")
{
    DeviceFit law = known_device();
    DeviceFit fit = fit_device(synthetic_sweep(law), 1.2, 25);
    INFO(fit.error);
    REQUIRE(fit.ok);
    CHECK(fit.points == 6 * 8 * 5);
    CHECK(fit.ioff == Approx(1e-10).epsilon(1e-6));
    CHECK(fit.swing == Approx(0.09).epsilon(1e-6));
    CHECK(fit.eta == Approx(0.08).epsilon(1e-6));
    CHECK(fit.k_gamma == Approx(0.1).epsilon(1e-6));
    CHECK(fit.residual < 1e-9);
    CHECK(fit.vdd == 1.2);
    CHECK(fit.temperature == 25);
}

TEST_CASE("fit of a known device with 1% noise stays within its stated tolerance", "[model]")
{
    // Ioff takes the noise of its own point, 1% at most. Uniform noise of 1% is 0.0025 decades rms, and over the
    // 240 points the standard errors are about 0.02% of the swing, 0.04% of eta and 0.1% of k_gamma, so each limit
    // below is some ten of them.
    DeviceFit law = known_device();
    DeviceFit fit = fit_device(synthetic_sweep(law, noise_factors(240, 0.01, 20251219)), 1.2, 25);
    INFO(fit.error);
    REQUIRE(fit.ok);
    CHECK(fit.ioff == Approx(1e-10).epsilon(0.01));
    CHECK(fit.swing == Approx(0.09).epsilon(0.002));
    CHECK(fit.eta == Approx(0.08).epsilon(0.005));
    CHECK(fit.k_gamma == Approx(0.1).epsilon(0.01));
    CHECK(fit.residual > 0.002);
    CHECK(fit.residual < 0.003);
}

TEST_CASE("a fit without enough independent points has no parameters", "[model]")
{
    DeviceFit law = known_device();
    DeviceSweep sweep = synthetic_sweep(law);
    auto check_failed = [](const DeviceFit& fit, const std::string& reason) {
        CHECK_FALSE(fit.ok);
        CHECK_THAT(fit.error, ContainsSubstring(reason));
        CHECK(fit.ioff == 0);
        CHECK(fit.swing == 0);
        CHECK_THROWS_AS(subthreshold_current(fit, 0, 1.2, 0), Error);
    };

    SECTION("every point at vgs 0")
    {
        DeviceSweep flat = sweep;
        for (DevicePoint& point : flat.points)
            point.vgs = 0;
        check_failed(fit_device(flat, 1.2, 25), "rank 2 of 3");
    }
    SECTION("every point at one vgs above 0, so Ioff's point is missing")
    {
        DeviceSweep flat = sweep;
        for (DevicePoint& point : flat.points)
            point.vgs = 0.1;
        check_failed(fit_device(flat, 1.2, 25), "where Ioff is defined");
    }
    SECTION("three points besides Ioff's pass and two fail")
    {
        DeviceSweep few;
        few.key = sweep.key;
        for (DevicePoint point : {DevicePoint{0, 1.2, 0, 0, 0}, DevicePoint{0.1, 1.2, 0, 0, 0},
                                 DevicePoint{0, 0.1, 0, 0, 0}, DevicePoint{0, 1.2, 0.2, 0, 0}}) {
            point.ids = subthreshold_current(law, point.vgs, point.vds, point.vsb);
            few.points.push_back(point);
        }
        DeviceFit fit = fit_device(few, 1.2, 25);
        INFO(fit.error);
        CHECK(fit.ok);
        CHECK(fit.k_gamma == Approx(0.1).epsilon(1e-6));
        few.points.pop_back();
        check_failed(fit_device(few, 1.2, 25), "2 points besides Ioff's are fewer than the 3 unknowns");
    }
    SECTION("a current just above zero passes and zero or below fails")
    {
        DeviceSweep tiny = sweep;
        tiny.points[6].ids = std::numeric_limits<double>::denorm_min();
        DeviceFit fit = fit_device(tiny, 1.2, 25);
        INFO(fit.error);
        CHECK(fit.ok);
        tiny.points[6].ids = 0;
        check_failed(fit_device(tiny, 1.2, 25), "not a positive current");
        tiny.points[6].ids = -1e-15;
        check_failed(fit_device(tiny, 1.2, 25), "vgs 0 V vds 0.005 V vsb 0.1 V");
        tiny.points[6].ids = std::nan("");
        check_failed(fit_device(tiny, 1.2, 25), "not a positive current");
    }
    SECTION("a drain just above the source passes and one at the source fails")
    {
        DeviceSweep shorted = sweep;
        shorted.points[3].vds = 1e-6;
        shorted.points[3].ids = subthreshold_current(law, shorted.points[3].vgs, 1e-6, shorted.points[3].vsb);
        DeviceFit fit = fit_device(shorted, 1.2, 25);
        INFO(fit.error);
        CHECK(fit.ok);
        CHECK(fit.eta == Approx(0.08).epsilon(1e-6));
        shorted.points[3].vds = 0;
        check_failed(fit_device(shorted, 1.2, 25), "drain is not above the source");
    }
    SECTION("Ioff's point within 1 uV of VDD counts and one further off does not")
    {
        DeviceSweep shifted = sweep;
        DevicePoint& anchor = shifted.points[35 * 6];
        REQUIRE(anchor.vds == 1.2);
        anchor.vds = 1.2 + 0.9e-6;
        DeviceFit fit = fit_device(shifted, 1.2, 25);
        INFO(fit.error);
        CHECK(fit.ok);
        CHECK(fit.ioff == anchor.ids);
        anchor.vds = 1.2 + 1.1e-6;
        check_failed(fit_device(shifted, 1.2, 25), "where Ioff is defined");
    }
    SECTION("a swing that is not positive")
    {
        DeviceSweep falling = sweep;
        for (DevicePoint& point : falling.points)
            point.ids = subthreshold_current(law, -point.vgs, point.vds, point.vsb);
        check_failed(fit_device(falling, 1.2, 25), "swing");
    }
    SECTION("no VDD")
    {
        check_failed(fit_device(sweep, 0, 25), "VDD 0 V");
    }
}

TEST_CASE("device sweep deck places each geometry of the seven cells once", "[model][decks]")
{
    std::vector<SweptDevice> devices = swept_devices(kit_cells(), configured_cells());
    REQUIRE(devices.size() == 8);
    for (std::size_t i = 0; i < devices.size(); ++i)
        for (std::size_t k = i + 1; k < devices.size(); ++k)
            CHECK_FALSE(devices[i].key == devices[k].key);
    CHECK(devices[0].origin == "sg13g2_inv_1 XN0");
    CHECK(devices[0].parameters == "w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1");
    auto fingers = std::find_if(devices.begin(), devices.end(), [](const SweptDevice& device) {
        return device.key.type == 'n' && device.key.ng == 2;
    });
    REQUIRE(fingers != devices.end());
    CHECK_THAT(fingers->parameters, ContainsSubstring("ad=2.812e-13 as=5.032e-13"));

    Job job = device_sweep_job(devices, typical, deck_settings());
    CHECK(job.kind == "device_sweep");
    CHECK(job.corner == "typ_1p20V_25C");
    CHECK(job.deck.rfind("* udleaksheet device_sweep typ_1p20V_25C\n", 0) == 0);
    CHECK(control_opening(job.deck) == "set num_threads=1");
    CHECK_THAT(job.deck, ContainsSubstring(".lib cornerMOSlv.lib mos_tt\n"));
    CHECK_THAT(job.deck, ContainsSubstring("option temp=25\n"));
    CHECK_THAT(job.deck, ContainsSubstring("x0 d0 g0 0 bn sg13_lv_nmos " + devices[0].parameters + "\n"));

    DeviceGrid grid = device_grid(1.2);
    CHECK(grid.vgs == std::vector<double>{0, 0.05, 0.1, 0.15, 0.2, 0.25});
    CHECK(grid.vds.front() == 0.005);
    CHECK(grid.vds.back() == 1.2);
    CHECK(grid.vsb.back() == 0.4);
    CHECK(device_grid(0.1001).vds.back() == 0.1001);
    CHECK_THROWS_WITH(device_grid(0.1), ContainsSubstring("too low"));
    const std::size_t lines = grid.vds.size() * grid.vsb.size();
    std::size_t sweeps = 0;
    for (auto at = job.deck.find("\ndc vgate 0 0.25 0.05\n"); at != std::string::npos;
         at = job.deck.find("\ndc vgate 0 0.25 0.05\n", at + 1))
        ++sweeps;
    CHECK(sweeps == lines);
    REQUIRE(job.expected.size() == devices.size() * (lines + 2));
    CHECK(job.expected[1].tags.at("device") == device_tag(devices[1].key));
    CHECK(job.expected[1].label == "device " + devices[1].key.name() + " at vds 0.005 V vsb 0 V");
    CHECK(job.expected.back().label == "device " + devices.back().key.name() + " gate current off");

    CHECK_THROWS_AS(device_sweep_job({}, typical, deck_settings()), Error);
}

TEST_CASE("a device placed as parallel copies or a cell not in the netlist gets no sweep", "[model][decks]")
{
    Netlist netlist = parse_netlist(".subckt cell Y A VDD VSS\n"
                                    "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=2\n"
                                    "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n\n"
                                    ".ends\n",
                                    "nokit.spice");
    CHECK_THROWS_WITH(swept_devices(netlist, {"cell"}), ContainsSubstring("nokit.spice:2") &&
                                                            ContainsSubstring("XN0") && ContainsSubstring("m=2"));
    CHECK_THROWS_WITH(swept_devices(netlist, {"absent"}), ContainsSubstring("absent"));
}

TEST_CASE("captured device sweep of inv_1 reads and fits", "[model][parser]")
{
    CHECK(is_tag("device"));
    Job job = device_sweep_job(inverter_devices(), typical, deck_settings());
    JobResult result = parse_output(job, case_text(captured_sweep), "", 0);
    INFO(result.error);
    REQUIRE(result.ok);

    std::vector<DeviceSweep> sweeps = read_device_sweep(inverter_devices(), typical, result.rows);
    REQUIRE(sweeps.size() == 2);
    CHECK(sweeps[0].key.type == 'n');
    CHECK(sweeps[1].key.type == 'p');
    CHECK(sweeps[1].points.size() == 240);

    // the pMOS drain and gate currents come back mirrored, so both devices read positive at their own biases
    for (const DeviceSweep& sweep : sweeps) {
        CAPTURE(sweep.key.name());
        CHECK(sweep.gate_on > 0);
        CHECK(sweep.gate_off < 0);
        const DevicePoint& off = sweep.points[35 * 6];
        CHECK(off.vds == 1.2);
        CHECK(off.vsb == 0);
        CHECK(off.vgs == 0);
        CHECK(off.ids > 0);
        CHECK(off.drain > off.ids);
    }

    std::vector<DeviceFit> fits = fit_devices(inverter_devices(), typical, result.rows);
    REQUIRE(fits.size() == 2);
    for (const DeviceFit& fit : fits) {
        CAPTURE(fit.key.name(), fit.error);
        REQUIRE(fit.ok);
        CHECK(fit.swing > std::log(10.0) * thermal_voltage(25));
        CHECK(fit.swing < 0.12);
        CHECK(fit.residual < 0.1);
    }
}

TEST_CASE("a garbled or truncated device sweep fails naming the corner and device", "[model][parser]")
{
    Job job = device_sweep_job(inverter_devices(), typical, deck_settings());
    const std::string good = case_text(captured_sweep);
    const std::string pmos = "device p w=1.12u l=0.13u ng=1";

    SECTION("garbled value")
    {
        const std::string row = "@row corner=typ_1p20V_25C device=p_w1.12u_l0.13u_ng1 point=17 ids_0=";
        auto at = good.find(row);
        REQUIRE(at != std::string::npos);
        std::string garbled = good;
        garbled.insert(at + row.size(), "x");
        JobResult result = parse_output(job, garbled, "", 0);
        CHECK_FALSE(result.ok);
        CHECK_THAT(result.error, ContainsSubstring("device_sweep") && ContainsSubstring("typ_1p20V_25C") &&
                                     ContainsSubstring(pmos + " at vds 0.05 V vsb 0.2 V") &&
                                     ContainsSubstring("ids_0 is not a finite number"));
    }
    SECTION("truncated output")
    {
        const std::string row = "@row corner=typ_1p20V_25C device=n_w0.74u_l0.13u_ng1 point=30 ";
        auto at = good.find(row);
        REQUIRE(at != std::string::npos);
        JobResult result = parse_output(job, good.substr(0, at + row.size() + 20), "", 0);
        CHECK_FALSE(result.ok);
        CHECK_THAT(result.error, ContainsSubstring("typ_1p20V_25C") &&
                                     ContainsSubstring("device n w=0.74u l=0.13u ng=1 at vds 0.8 V vsb 0 V"));
    }
    SECTION("rows missing from the reader's input")
    {
        JobResult result = parse_output(job, good, "", 0);
        REQUIRE(result.ok);
        std::vector<Row> rows = result.rows;
        rows.erase(std::remove_if(rows.begin(), rows.end(),
                                  [](const Row& row) {
                                      return row.tags.at("device") == "p_w1.12u_l0.13u_ng1" &&
                                             row.tags.at("point") == "off";
                                  }),
                   rows.end());
        CHECK_THROWS_WITH(read_device_sweep(inverter_devices(), typical, rows),
                          ContainsSubstring("typ_1p20V_25C") && ContainsSubstring(pmos + " gate current off") &&
                              ContainsSubstring("row is missing"));
        rows = result.rows;
        rows.push_back(rows.front());
        CHECK_THROWS_WITH(read_device_sweep(inverter_devices(), typical, rows),
                          ContainsSubstring("typ_1p20V_25C") && ContainsSubstring("appears twice"));
        rows = result.rows;
        auto nmos_row = std::find_if(rows.begin(), rows.end(), [](const Row& row) {
            return row.tags.at("device") == "n_w0.74u_l0.13u_ng1" && row.tags.at("point") == "3";
        });
        REQUIRE(nmos_row != rows.end());
        nmos_row->values.erase("id_5");
        CHECK_THROWS_WITH(read_device_sweep(inverter_devices(), typical, rows),
                          ContainsSubstring("n w=0.74u l=0.13u ng=1 at vds 0.005 V vsb 0.3 V") &&
                              ContainsSubstring("id_5 is missing"));
    }
}

TEST_CASE("fitted Ioff of inv_1's devices matches a separate op at Vgs 0 and Vds VDD within 5%",
          "[model][ngspice]")
{
    std::vector<SweptDevice> devices = inverter_devices();
    std::vector<Job> jobs{device_sweep_job(devices, typical, deck_settings())};
    for (const SweptDevice& device : devices)
        jobs.push_back(single_bias_job(device, typical.vdd));
    std::vector<JobResult> results = run_jobs_in(jobs, "test-model/ioff", 2);
    for (const JobResult& result : results) {
        INFO(result.error);
        REQUIRE(result.ok);
    }

    std::vector<DeviceFit> fits = fit_devices(devices, typical, results[0].rows);
    REQUIRE(fits.size() == 2);
    for (std::size_t k = 0; k < devices.size(); ++k) {
        const DeviceFit& fit = fits[k];
        CAPTURE(fit.key.name(), fit.error);
        REQUIRE(fit.ok);
        // the pMOS op is biased at the rail, not mirrored, so a wrong sign in the sweep shows here
        double single = results[k + 1].rows.at(0).values.at("ids");
        double drain = results[k + 1].rows.at(0).values.at("i_drain");
        CAPTURE(single, drain);
        CHECK(std::fabs(fit.ioff / single - 1) < 0.05);
        CHECK(subthreshold_current(fit, 0, typical.vdd, 0) == Approx(single).epsilon(0.05));
        CHECK(std::fabs(drain) > single);
    }
}

TEST_CASE("nor2_1 A&B operating points split the supply into stack and gate current", "[model][ngspice]")
{
    DeckSettings settings = deck_settings();
    settings.states.push_back(3);
    const Subckt& cell = kit_cells().cell("sg13g2_nor2_1");
    std::vector<JobResult> results = run_jobs_in({leakage_job(cell, typical, settings)}, "test-model/nor2");
    INFO(results[0].error);
    REQUIRE(results[0].ok);
    const Row& row = results[0].rows.at(0);
    auto at = [&](const std::string& name) { return row.values.at(name); };

    // the pMOS stack carries one current through both devices, and VDD supplies it
    CHECK(at("ids_XP0") > 1e-12);
    CHECK(at("ids_XP1") == Approx(at("ids_XP0")).epsilon(0.03));
    CHECK(-at("i_VDD") == Approx(at("ids_XP0")).epsilon(0.03));

    // each input feeds the gates it drives, and the on nMOS gates take most of the power
    for (const auto& [input, nmos, pmos] : {std::tuple<const char*, const char*, const char*>{"A", "XN0", "XP0"},
                                            std::tuple<const char*, const char*, const char*>{"B", "XN1", "XP1"}}) {
        CAPTURE(input);
        double gates = 0;
        for (const char* quantity : {"igs_", "igd_", "igb_"})
            gates += at(quantity + std::string(nmos)) - at(quantity + std::string(pmos));
        CHECK(-at(std::string("i_") + input) == Approx(gates).epsilon(0.02));
    }
    double power = -typical.vdd * (at("i_VDD") + at("i_A") + at("i_B"));
    double stack = typical.vdd * at("ids_XP1");
    double nmos_gates = 0;
    for (const char* device : {"XN0", "XN1"})
        for (const char* quantity : {"igs_", "igd_", "igb_"})
            nmos_gates += typical.vdd * at(quantity + std::string(device));
    CAPTURE(power, stack, nmos_gates);
    CHECK(nmos_gates > power / 2);
    CHECK(stack < power / 3);
}

TEST_CASE("operating points of every device reach the state and its JSON", "[model][characterise]")
{
    const Subckt& cell = kit_cells().cell("sg13g2_inv_1");
    // ngspice 45 rows of inv_1 at typ_1p20V_25C
    std::vector<Row> leakage{
        Row{{{"cell", "sg13g2_inv_1"}, {"corner", "typ_1p20V_25C"}, {"temp", "25"}, {"state", "0"}},
            {{"i_VDD", -3.38823e-11}, {"i_VSS", 1.54259e-11}, {"i_A", 1.84564e-11}, {"v_Y", 1.2},
             {"ids_XN0", 1.54213e-11}, {"igs_XN0", -1.75863e-20}, {"igd_XN0", -8.03441e-13},
             {"igb_XN0", -1.78217e-29}, {"ids_XP0", 2.50294e-11}, {"igs_XP0", 8.82647e-12},
             {"igd_XP0", 8.82647e-12}, {"igb_XP0", 6.96028e-22}},
            0},
        Row{{{"cell", "sg13g2_inv_1"}, {"corner", "typ_1p20V_25C"}, {"temp", "25"}, {"state", "1"}},
            {{"i_VDD", -4.50789e-11}, {"i_VSS", 6.62738e-11}, {"i_A", -2.1195e-11}, {"v_Y", 5.43044e-08},
             {"ids_XN0", 5.61584e-11}, {"igs_XN0", 1.01153e-11}, {"igd_XN0", 1.01153e-11},
             {"igb_XN0", 1.30339e-21}, {"ids_XP0", 4.49088e-11}, {"igs_XP0", -7.5155e-19},
             {"igd_XP0", -9.64339e-13}, {"igb_XP0", -5.51835e-28}},
            0},
    };
    std::vector<Row> logic{
        Row{{{"state", "0"}}, {{"v_Y", 1.2}, {"v_Y_up", 1.2}, {"v_Y_down", 1.197945}}, 0},
        Row{{{"state", "1"}}, {{"v_Y", 5.430444e-08}, {"v_Y_up", 1.160371e-03}, {"v_Y_down", 5.425207e-08}}, 0},
    };
    std::vector<Row> capacitance{
        Row{{{"pin", "A"}, {"side", "0"}}, {{"q_rise", -4.49821e-15}, {"q_fall", 4.49976e-15}}, 0},
    };

    CellResult result = characterise(cell, typical, 4.536, leakage, logic, capacitance);
    const StateResult& high = result.state(1);
    REQUIRE(high.devices.size() == 2);
    CHECK(high.devices[0].name == "XN0");
    CHECK(high.devices[1].name == "XP0");
    CHECK(high.devices[0].igd == 1.01153e-11);
    CHECK(high.devices[1].ids == 4.49088e-11);
    CHECK(high.nets.count("Y") == 1);
    CHECK(high.nets.size() == 1);

    auto file = output_file("model/inv_1.json");
    save_result(result, file);
    CellResult back = load_result(file);
    for (unsigned index : {0u, 1u}) {
        REQUIRE(back.state(index).devices.size() == 2);
        for (std::size_t k = 0; k < 2; ++k) {
            const DeviceOperatingPoint& saved = result.state(index).devices[k];
            const DeviceOperatingPoint& read = back.state(index).devices[k];
            CHECK(read.name == saved.name);
            CHECK(read.ids == saved.ids);
            CHECK(gate_current(read) == gate_current(saved));
        }
    }

    SECTION("a missing device value")
    {
        leakage[1].values.erase("igb_XP0");
        CHECK_THROWS_WITH(characterise(cell, typical, 4.536, leakage, logic, capacitance),
                          ContainsSubstring("sg13g2_inv_1") && ContainsSubstring("state 1") &&
                              ContainsSubstring("igb_XP0 is missing"));
    }
    SECTION("a garbled or missing device field in the JSON")
    {
        std::string text = read_text(file);
        std::ofstream(file, std::ios::trunc) << replaced(text, "\"igd\":", "\"igd\": \"x\", \"old\":");
        CHECK_THROWS_WITH(load_result(file), ContainsSubstring("inv_1.json"));
        std::ofstream(file, std::ios::trunc) << replaced(text, "\"devices\":", "\"old_devices\":");
        CHECK_THROWS_WITH(load_result(file), ContainsSubstring("inv_1.json") && ContainsSubstring("devices"));
    }
}

TEST_CASE("device sweep capture", "[.capture]")
{
    // writes the captured output of the inv_1 device sweep at typ_1p20V_25C
    Job job = device_sweep_job(inverter_devices(), typical, deck_settings());
    auto folder = scratch_folder("test-model/capture");
    std::string out, err;
    REQUIRE(run_ngspice(folder / "run", job.deck, pool_settings(folder), out, err) == 0);
    REQUIRE(err.empty());
    REQUIRE(parse_output(job, out, err, 0).ok);
    std::filesystem::create_directories(case_file(captured_sweep).parent_path());
    std::ofstream file(case_file(captured_sweep), std::ios::binary);
    file << "captured from ngspice 45 by unit_tests \"device sweep capture\"\n" << out;
    REQUIRE(file.good());
}

TEST_CASE("device fits of every corner", "[.devices-table]")
{
    // prints the fitted parameters of each geometry of the configured cells at every configured corner
    Config config = load_config(std::filesystem::path(UDL_SOURCE_DIR) / "udleaksheet.toml");
    std::vector<SweptDevice> devices = swept_devices(kit_cells(), config.cells);
    std::vector<Job> jobs;
    for (const Corner& corner : config.corners)
        jobs.push_back(device_sweep_job(devices, corner, deck_settings()));
    std::vector<JobResult> results = run_jobs_in(jobs, "test-model/corners", 2);

    std::string table;
    for (std::size_t c = 0; c < config.corners.size(); ++c) {
        INFO(results[c].error);
        REQUIRE(results[c].ok);
        for (const DeviceFit& fit : fit_devices(devices, config.corners[c], results[c].rows)) {
            if (!fit.ok) {
                table += fmt::format("{} {}: {}\n", config.corners[c].name, fit.key.name(), fit.error);
                continue;
            }
            table += fmt::format("{} | {} | {:.4g} | {:.2f} | {:.4f} | {:.4f} | {:.4f} | {} | {:.4g} | {:.4g}\n",
                                 config.corners[c].name, fit.key.name(), fit.ioff, fit.swing * 1e3, fit.eta,
                                 fit.k_gamma, fit.residual, fit.points, fit.gate_on, fit.gate_off);
        }
    }
    std::ofstream(output_file("model/device_fits.txt")) << table;
    std::cout << table;
}
