#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "kit/netlist.hpp"
#include "liberty/expr.hpp"
#include "liberty/writer.hpp"
#include "logic/logic.hpp"
#include "report/datasheet.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

Subckt inverter()
{
    Subckt cell;
    cell.name = "sg13g2_inv_1";
    cell.ports = {"Y", "A", "VDD", "VSS"};
    cell.inputs = {"A"};
    cell.outputs = {"Y"};
    return cell;
}

Subckt nor2()
{
    Subckt cell;
    cell.name = "sg13g2_nor2_1";
    cell.ports = {"Y", "A", "B", "VDD", "VSS"};
    cell.inputs = {"A", "B"};
    cell.outputs = {"Y"};
    return cell;
}

Row row(std::map<std::string, std::string> tags, std::map<std::string, double> values)
{
    return Row{std::move(tags), std::move(values), 0};
}

// ngspice rows at typ_1p20V_25C
struct InverterRows {
    std::vector<Row> leakage{
        row({{"cell", "sg13g2_inv_1"}, {"corner", "typ_1p20V_25C"}, {"temp", "25"}, {"state", "0"}},
            {{"i_VDD", -3.38823e-11}, {"i_VSS", 1.542592e-11}, {"i_A", 1.845639e-11}, {"v_Y", 1.2}}),
        row({{"cell", "sg13g2_inv_1"}, {"corner", "typ_1p20V_25C"}, {"temp", "25"}, {"state", "1"}},
            {{"i_VDD", -4.50789e-11}, {"i_VSS", 6.627385e-11}, {"i_A", -2.11950e-11}, {"v_Y", 5.430444e-08}}),
    };
    std::vector<Row> logic{
        row({{"state", "0"}}, {{"v_Y", 1.2}, {"v_Y_up", 1.2}, {"v_Y_down", 1.197945}}),
        row({{"state", "1"}}, {{"v_Y", 5.430444e-08}, {"v_Y_up", 1.160371e-03}, {"v_Y_down", 5.425207e-08}}),
    };
    std::vector<Row> capacitance{
        row({{"pin", "A"}, {"side", "0"}}, {{"q_rise", -4.49821e-15}, {"q_fall", 4.49976e-15}}),
    };

    CellResult run() const { return characterise(inverter(), typical, 4.5360, leakage, logic, capacitance); }
};

std::vector<Row> read_rows(const std::filesystem::path& file)
{
    std::ifstream stream(file);
    REQUIRE(stream);
    std::vector<Row> rows;
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        std::istringstream words(line);
        std::string word;
        words >> word;
        REQUIRE(word == "@row");
        Row entry;
        entry.line = number;
        while (words >> word) {
            auto equals = word.find('=');
            REQUIRE(equals != std::string::npos);
            std::string key = word.substr(0, equals), text = word.substr(equals + 1);
            if (key == "cell" || key == "corner" || key == "temp" || key == "state" || key == "pin" || key == "side")
                entry.tags[key] = text;
            else
                entry.values[key] = std::stod(text);
        }
        rows.push_back(entry);
    }
    return rows;
}

Subckt ebufn2()
{
    Subckt cell;
    cell.name = "sg13g2_ebufn_2";
    cell.ports = {"Z", "A", "TE_B", "VDD", "VSS"};
    cell.inputs = {"A", "TE_B"};
    cell.outputs = {"Z"};
    return cell;
}

// rows printed by ngspice 45 from the three decks at typ_1p20V_25C
struct Ebufn2Rows {
    std::filesystem::path folder = case_file("characterise/sg13g2_ebufn_2_typ_1p20V_25C");
    std::vector<Row> leakage = read_rows(folder / "leakage.rows");
    std::vector<Row> logic = read_rows(folder / "logic.rows");
    std::vector<Row> capacitance = read_rows(folder / "capacitance.rows");

    CellResult run() const { return characterise(ebufn2(), typical, 18.144, leakage, logic, capacitance); }
};

CellResult nor2_result()
{
    auto folder = case_file("characterise/sg13g2_nor2_1_typ_1p20V_25C");
    return characterise(nor2(), typical, 7.2576, read_rows(folder / "leakage.rows"), read_rows(folder / "logic.rows"),
                        read_rows(folder / "capacitance.rows"));
}

}

TEST_CASE("logic level just inside and outside the rails' 10%", "[characterise]")
{
    CHECK(logic_level(0.1199, 1.2) == '0');
    CHECK(logic_level(0.1201, 1.2) == '?');
    CHECK(logic_level(1.0799, 1.2) == '?');
    CHECK(logic_level(1.0801, 1.2) == '1');
}

TEST_CASE("inverter states from hand-written rows", "[characterise]")
{
    CellResult result = InverterRows().run();

    REQUIRE(result.states.size() == 2);
    const StateResult& low = result.state(0);
    const StateResult& high = result.state(1);
    CHECK(low.when == "!A");
    CHECK(high.when == "A");

    // 1.2 V * 33.8823 pA
    CHECK(low.power == Approx(40.65876e-12).epsilon(1e-9));
    // 1.2 V * (45.0789 pA + 21.1950 pA)
    CHECK(high.power == Approx(79.52868e-12).epsilon(1e-9));

    REQUIRE(high.sources.size() == 3);
    CHECK(high.sources[0].name == "VDD");
    CHECK(high.sources[1].name == "VSS");
    CHECK(high.sources[2].name == "A");
    CHECK(high.source("A").volts == 1.2);
    CHECK(low.source("A").volts == 0.0);
    CHECK(high.supply() == Approx(45.0789e-12));
    CHECK(high.ground() == Approx(66.27385e-12));
    CHECK(high.source("A").delivered == Approx(21.1950e-12));

    CHECK(low.outputs.at("Y") == '1');
    CHECK(high.outputs.at("Y") == '0');
    CHECK(result.functions.at("Y") == "!A");
    CHECK(result.three_state.empty());
    CHECK(result.leakage_mean() == Approx((40.65876e-12 + 79.52868e-12) / 2));

    REQUIRE(result.pins.size() == 1);
    CHECK(result.pins[0].pin == "A");
    CHECK(result.pins[0].sides.at(0).when.empty());
    CHECK(result.pins[0].rise == Approx(4.49821e-15 / 1.2));
    CHECK(result.pins[0].fall == Approx(4.49976e-15 / 1.2));
    CHECK(result.pins[0].capacitance == Approx((4.49821e-15 + 4.49976e-15) / 2.4));
}

TEST_CASE("inverter state A recomputed from its printed datasheet currents", "[characterise][datasheet]")
{
    CellResult result = InverterRows().run();
    auto file = output_file("characterise/inv_1.csv");
    std::ofstream(file) << datasheet_csv_header() << datasheet_csv_rows(result);

    double total = 0;
    std::map<std::string, double> current;
    for (const DatasheetRow& entry : read_datasheet_csv(file)) {
        if (entry.state != "A")
            continue;
        if (entry.source == "total")
            total = entry.power;
        else
            current[entry.source] = entry.current;
    }

    CHECK(current.at("VDD") == Approx(45.0789e-12));
    CHECK(current.at("VSS") == Approx(-66.2739e-12));
    CHECK(current.at("A") == Approx(21.1950e-12));
    // printed as 79.5287 pW
    CHECK(total == Approx(1.2 * (45.0789e-12 + 21.1950e-12)).margin(1e-16));
    CHECK(total == Approx(79.5287e-12).margin(1e-18));
}

TEST_CASE("nor2 rows printed by ngspice", "[characterise]")
{
    CellResult result = nor2_result();

    CHECK(result.state(3).when == "A&B");
    CHECK(result.state(3).power == Approx(1.2 * (11.6683e-12 + 20.2509e-12 + 21.2152e-12)));
    CHECK(result.state(3).power * 1e12 == Approx(63.76).margin(0.01));
    CHECK(result.state(1).when == "!A&B");
    CHECK(result.state(1).power * 1e12 == Approx(100.71).margin(0.01));
    CHECK(result.state(3).nets.at("net1") == Approx(1.15676));
    CHECK(result.functions.at("Y") == "!A&!B");

    REQUIRE(result.pins.size() == 2);
    CHECK(result.pins[1].pin == "B");
    CHECK(result.pins[1].sides.at(0).when == "!A");
    CHECK(result.pins[1].sides.at(1).side == 2);
    CHECK(result.pins[1].sides.at(1).when == "A");

    // the writer's case
    CellResult saved = saved_nor2();
    REQUIRE(saved.states.size() == result.states.size());
    for (std::size_t i = 0; i < result.states.size(); ++i)
        CHECK(saved.states[i].power == result.states[i].power);
    CHECK(saved.functions == result.functions);
}

TEST_CASE("a floating output gives the three-state condition", "[characterise]")
{
    InverterRows rows;
    rows.logic[1] = row({{"state", "1"}}, {{"v_Y", 0.61}, {"v_Y_up", 1.19}, {"v_Y_down", 0.004}});
    CHECK_THROWS_WITH(rows.run(), ContainsSubstring("pin Y floats when A but has no driver-off capacitance rows"));

    rows.capacitance.push_back(row({{"pin", "Y"}, {"side", "1"}}, {{"q_rise", -5e-15}, {"q_fall", 5e-15}}));
    CellResult result = rows.run();
    CHECK(result.state(0).outputs.at("Y") == '1');
    CHECK(result.state(1).outputs.at("Y") == 'Z');
    // the one driven state is high and the Z state is a don't-care
    CHECK(result.functions.at("Y") == "1");
    CHECK(result.three_state.at("Y") == "A");
}

TEST_CASE("ebufn_2 rows printed by ngspice float while TE_B is high", "[characterise]")
{
    CellResult result = Ebufn2Rows().run();
    std::string outputs;
    for (const StateResult& state : result.states)
        outputs += state.outputs.at("Z");
    CHECK(outputs == "0Z1Z");
    CHECK(result.functions.at("Z") == "A");
    CHECK(result.three_state.at("Z") == "TE_B");
    CHECK(result.state(1).nets.at("Z") == Approx(0.631345));
    CHECK(result.state(3).nets.at("Z") == Approx(1.08157));

    // without the Z states as don't-cares the function keeps !TE_B
    std::vector<bool> high;
    for (const StateResult& state : result.states)
        high.push_back(state.outputs.at("Z") == '1');
    CHECK(sum_of_products(high, result.inputs) == "A&!TE_B");
    for (const StateResult& state : result.states)
        if (state.outputs.at("Z") != 'Z')
            CHECK(BoolExpr::parse("A", "test").eval(levels(state.index, result.inputs)) ==
                  BoolExpr::parse("A&!TE_B", "test").eval(levels(state.index, result.inputs)));
}

TEST_CASE("ebufn_2 datasheet gives Z's voltage in the TE_B states", "[characterise][datasheet]")
{
    std::string page = datasheet_rst({Ebufn2Rows().run()});
    CHECK_THAT(page, ContainsSubstring("The function of Z is ``A``, and it floats when ``TE_B``."));
    CHECK_THAT(page, ContainsSubstring("\n``!A&TE_B``  Z       0.6313\n``A&TE_B``   Z       1.0816\n"));
}

TEST_CASE("Z takes both pulls just inside the rails' 10%", "[characterise]")
{
    InverterRows rows;
    rows.capacitance.push_back(row({{"pin", "Y"}, {"side", "1"}}, {{"q_rise", -5e-15}, {"q_fall", 5e-15}}));
    rows.logic[1] = row({{"state", "1"}}, {{"v_Y", 0.61}, {"v_Y_up", 1.0801}, {"v_Y_down", 0.1199}});
    CHECK(rows.run().state(1).outputs.at("Y") == 'Z');

    rows.logic[1].values["v_Y_up"] = 1.0799;
    CHECK_THROWS_WITH(rows.run(), ContainsSubstring("state 1 (A)") && ContainsSubstring("undecided"));

    rows.logic[1].values["v_Y_up"] = 1.0801;
    rows.logic[1].values["v_Y_down"] = 0.1201;
    CHECK_THROWS_WITH(rows.run(), ContainsSubstring("state 1 (A)") && ContainsSubstring("undecided"));
}

TEST_CASE("an undecided output fails", "[characterise]")
{
    InverterRows rows;
    rows.logic[1].values["v_Y_up"] = 0.6;
    CHECK_THROWS_WITH(rows.run(), ContainsSubstring("sg13g2_inv_1") && ContainsSubstring("typ_1p20V_25C")
                                      && ContainsSubstring("state 1") && ContainsSubstring("0.6 V"));
}

TEST_CASE("an output that neither follows both pulls nor holds fails and names the state", "[characterise]")
{
    // unloaded, pulled up, pulled down
    const double cases[][3] = {
        {0.61, 1.19, 0.6},     // follows the pull up only
        {0.61, 0.6, 0.004},    // follows the pull down only
        {0.61, 0.6, 0.6},      // follows neither
        {0.61, 0.05, 0.004},   // held low under the pull up, but mid-rail unloaded
        {1.19, 1.19, 0.6},     // high, but gives way to the pull down
        {0.004, 0.6, 0.004},   // low, but gives way to the pull up
    };
    for (const auto& volts : cases) {
        Ebufn2Rows rows;
        rows.logic[2].values = {{"v_Z", volts[0]}, {"v_Z_up", volts[1]}, {"v_Z_down", volts[2]}};
        rows.leakage[2].values["v_Z"] = volts[0];
        CAPTURE(volts[0], volts[1], volts[2]);
        CHECK_THROWS_WITH(rows.run(), ContainsSubstring("sg13g2_ebufn_2") && ContainsSubstring("typ_1p20V_25C")
                                          && ContainsSubstring("state 2 (A&!TE_B)")
                                          && ContainsSubstring("output Z is undecided"));
    }
}

TEST_CASE("an output that is Z in every state fails", "[characterise]")
{
    Ebufn2Rows rows;
    for (unsigned state : {0u, 2u})
        rows.logic[state].values = {{"v_Z", 0.6}, {"v_Z_up", 1.19}, {"v_Z_down", 0.004}};
    CHECK_THROWS_WITH(rows.run(), ContainsSubstring("sg13g2_ebufn_2") && ContainsSubstring("Z in every state"));
}

TEST_CASE("ebufn_2 logic deck in ngspice gives Z while TE_B is high", "[characterise][ngspice]")
{
    Netlist netlist = read_netlist(kit_netlist());
    const Subckt& cell = netlist.cell("sg13g2_ebufn_2");
    std::vector<Job> jobs{leakage_job(cell, typical, deck_settings()), logic_job(cell, typical, deck_settings())};
    auto results = run_jobs_in(jobs, "test-characterise/ebufn2", 2);
    REQUIRE(results.size() == 2);

    // logic first, as the run does, so the output's driver-off job is built
    std::vector<Job> pins = capacitance_jobs(cell, typical, floating_states(cell, typical, results[1].rows),
                                             deck_settings());
    auto charges = run_jobs_in(pins, "test-characterise/ebufn2", 2);
    std::vector<Row> capacitance;
    for (const JobResult& result : charges)
        results.push_back(result);
    for (const JobResult& result : results) {
        INFO(result.error);
        REQUIRE(result.ok);
    }
    for (const JobResult& result : charges)
        capacitance.insert(capacitance.end(), result.rows.begin(), result.rows.end());

    CellResult result = characterise(cell, typical, 18.144, results[0].rows, results[1].rows, capacitance);
    REQUIRE(result.pins.size() == 3);
    CHECK(result.pins.back().pin == "Z");
    for (const StateResult& state : result.states) {
        CAPTURE(state.when);
        bool enabled = !level(state.index, 1, 2);
        if (enabled)
            CHECK(state.outputs.at("Z") == (level(state.index, 0, 2) ? '1' : '0'));
        else
            CHECK(state.outputs.at("Z") == 'Z');
    }
    CHECK(result.functions.at("Z") == "A");
    CHECK(result.three_state.at("Z") == "TE_B");

    // the floating output settles between the rails
    for (unsigned index : {1u, 3u}) {
        double volts = result.state(index).nets.at("Z");
        CHECK(volts > 0.05);
        CHECK(volts < 1.15);
    }
}

TEST_CASE("leakage and logic runs that disagree fail", "[characterise]")
{
    InverterRows rows;
    rows.leakage[1].values["v_Y"] = 1.2;
    CHECK_THROWS_WITH(rows.run(), ContainsSubstring("state 1") && ContainsSubstring("leakage run"));
}

TEST_CASE("a missing row or value fails", "[characterise]")
{
    SECTION("leakage row")
    {
        InverterRows rows;
        rows.leakage.pop_back();
        CHECK_THROWS_WITH(rows.run(), ContainsSubstring("sg13g2_inv_1") && ContainsSubstring("typ_1p20V_25C")
                                          && ContainsSubstring("state 1") && ContainsSubstring("missing"));
    }
    SECTION("logic row")
    {
        InverterRows rows;
        rows.logic.erase(rows.logic.begin());
        CHECK_THROWS_WITH(rows.run(), ContainsSubstring("state 0") && ContainsSubstring("logic row"));
    }
    SECTION("leakage row of another temperature")
    {
        InverterRows rows;
        rows.leakage[0].tags["temp"] = "125";
        CHECK_THROWS_WITH(rows.run(), ContainsSubstring("state 0") && ContainsSubstring("missing"));
    }
    SECTION("input current")
    {
        InverterRows rows;
        rows.leakage[1].values.erase("i_A");
        CHECK_THROWS_WITH(rows.run(), ContainsSubstring("state 1") && ContainsSubstring("i_A"));
    }
    SECTION("capacitance row")
    {
        InverterRows rows;
        rows.capacitance.clear();
        CHECK_THROWS_WITH(rows.run(), ContainsSubstring("pin A side 0") && ContainsSubstring("missing"));
    }
    SECTION("garbled state index")
    {
        InverterRows rows;
        rows.leakage[1].tags["state"] = "1x";
        CHECK_THROWS_AS(rows.run(), Error);
    }
}

TEST_CASE("pin capacitance just above zero passes and zero or below fails", "[characterise]")
{
    InverterRows rows;
    rows.capacitance[0].values["q_rise"] = -1e-21;
    CHECK(rows.run().pins[0].rise == Approx(1e-21 / 1.2));

    rows.capacitance[0].values["q_rise"] = 0;
    CHECK_THROWS_WITH(rows.run(), ContainsSubstring("sg13g2_inv_1") && ContainsSubstring("typ_1p20V_25C")
                                      && ContainsSubstring("pin A side 0") && ContainsSubstring("not positive"));

    rows.capacitance[0].values["q_rise"] = -4.49821e-15;
    rows.capacitance[0].values["q_fall"] = -1e-21;
    CHECK_THROWS_WITH(rows.run(), ContainsSubstring("pin A side 0"));
}

TEST_CASE("result survives a JSON round trip", "[characterise]")
{
    CellResult result = nor2_result();
    auto file = output_file("characterise/nor2_1.json");
    save_result(result, file);
    CellResult back = load_result(file);

    CHECK(back.cell == result.cell);
    CHECK(back.corner == result.corner);
    CHECK(back.section == "mos_tt");
    CHECK(back.vdd == result.vdd);
    CHECK(back.area == result.area);
    CHECK(back.inputs == result.inputs);
    REQUIRE(back.states.size() == 4);
    for (unsigned i = 0; i < 4; ++i) {
        CHECK(back.state(i).power == result.state(i).power);
        CHECK(back.state(i).supply() == result.state(i).supply());
        CHECK(back.state(i).when == result.state(i).when);
        CHECK(back.state(i).nets == result.state(i).nets);
        CHECK(back.state(i).outputs == result.state(i).outputs);
    }
    CHECK(back.functions == result.functions);
    REQUIRE(back.pins.size() == 2);
    CHECK(back.pins[0].sides[1].rise == result.pins[0].sides[1].rise);
}

TEST_CASE("a garbled or missing result file fails", "[characterise]")
{
    auto file = output_file("characterise/garbled.json");
    std::ofstream(file) << "{\"cell\": \"sg13g2_inv_1\", \"corner\": ";
    CHECK_THROWS_WITH(load_result(file), ContainsSubstring("garbled.json"));

    std::ofstream(file) << "{\"cell\": \"sg13g2_inv_1\"}";
    CHECK_THROWS_WITH(load_result(file), ContainsSubstring("garbled.json"));

    CHECK_THROWS_WITH(load_result(output_file("characterise/absent.json")), ContainsSubstring("absent.json"));
}

namespace {

// ngspice rows at typ_1p20V_25C, Z stepped with its driver off in states 1 and 3
struct EbufnRows {
    std::filesystem::path folder = case_file("characterise/sg13g2_ebufn_2_typ_1p20V_25C");
    std::vector<Row> leakage = read_rows(folder / "leakage.rows");
    std::vector<Row> logic = read_rows(folder / "logic.rows");
    std::vector<Row> capacitance = read_rows(folder / "capacitance.rows");

    CellResult run() const { return characterise(ebufn2(), typical, 18.144, leakage, logic, capacitance); }

    Row& charge(const std::string& pin, const std::string& side)
    {
        for (Row& entry : capacitance)
            if (entry.tags.at("pin") == pin && entry.tags.at("side") == side)
                return entry;
        FAIL("no capacitance row for pin " + pin + " side " + side);
        return capacitance.front();
    }
};

}

TEST_CASE("floating states follow the logic run's decision", "[characterise]")
{
    EbufnRows rows;
    auto floating = floating_states(ebufn2(), typical, rows.logic);
    CHECK(floating == std::map<std::string, std::vector<unsigned>>{{"Z", {1, 3}}});
    CellResult result = rows.run();
    for (const StateResult& state : result.states) {
        CAPTURE(state.when);
        bool listed = std::find(floating["Z"].begin(), floating["Z"].end(), state.index) != floating["Z"].end();
        CHECK((state.outputs.at("Z") == 'Z') == listed);
    }
    CHECK(floating_states(inverter(), typical, InverterRows().logic).empty());

    SECTION("a pull just inside and just outside the rail's 10%")
    {
        InverterRows inverter_rows;
        inverter_rows.logic[1] = row({{"state", "1"}}, {{"v_Y", 0.61}, {"v_Y_up", 1.0801}, {"v_Y_down", 0.004}});
        CHECK(floating_states(inverter(), typical, inverter_rows.logic) ==
              std::map<std::string, std::vector<unsigned>>{{"Y", {1}}});
        inverter_rows.logic[1].values["v_Y_up"] = 1.0799;
        CHECK_THROWS_WITH(floating_states(inverter(), typical, inverter_rows.logic),
                          ContainsSubstring("sg13g2_inv_1") && ContainsSubstring("state 1") &&
                              ContainsSubstring("undecided"));
    }
    SECTION("a missing, doubled or garbled logic row")
    {
        rows.logic.pop_back();
        CHECK_THROWS_WITH(floating_states(ebufn2(), typical, rows.logic),
                          ContainsSubstring("sg13g2_ebufn_2") && ContainsSubstring("state 3") &&
                              ContainsSubstring("logic row is missing"));
        rows.logic.push_back(rows.logic.front());
        CHECK_THROWS_WITH(floating_states(ebufn2(), typical, rows.logic), ContainsSubstring("twice"));
        rows.logic.back().tags["state"] = "3x";
        CHECK_THROWS_AS(floating_states(ebufn2(), typical, rows.logic), Error);
        rows.logic.back().tags["state"] = "3";
        rows.logic.back().values.erase("v_Z_down");
        CHECK_THROWS_WITH(floating_states(ebufn2(), typical, rows.logic), ContainsSubstring("v_Z_down"));
    }
}

TEST_CASE("a three-state output's rows give its driver-off capacitance", "[characterise]")
{
    CellResult result = EbufnRows().run();
    CHECK(result.three_state.at("Z") == "TE_B");
    REQUIRE(result.pins.size() == 3);
    const PinCapacitance& output = result.pins[2];
    CHECK(output.pin == "Z");
    REQUIRE(output.sides.size() == 2);
    CHECK(output.sides[0].side == 1);
    CHECK(output.sides[0].when == "!A&TE_B");
    CHECK(output.sides[1].when == "A&TE_B");
    CHECK(output.rise == Approx((5.38345e-15 + 6.86604e-15) / 2.4));
    CHECK(output.fall == Approx((5.38697e-15 + 6.30895e-15) / 2.4));
    CHECK(output.capacitance == Approx((output.rise + output.fall) / 2));
}

TEST_CASE("a driven state never takes an output capacitance row", "[characterise]")
{
    SECTION("a row in a driven state")
    {
        EbufnRows rows;
        rows.capacitance.push_back(rows.charge("Z", "1"));
        rows.capacitance.back().tags["side"] = "2";
        CHECK_THROWS_WITH(rows.run(), ContainsSubstring("sg13g2_ebufn_2") && ContainsSubstring("pin Z side 2") &&
                                          ContainsSubstring("driven"));
    }
    SECTION("a row for an output that never floats")
    {
        InverterRows rows;
        rows.capacitance.push_back(row({{"pin", "Y"}, {"side", "1"}}, {{"q_rise", -5e-15}, {"q_fall", 5e-15}}));
        CHECK_THROWS_WITH(rows.run(), ContainsSubstring("pin Y") && ContainsSubstring("never Z"));
    }
    SECTION("a missing Z state")
    {
        EbufnRows rows;
        rows.capacitance.pop_back();
        CHECK_THROWS_WITH(rows.run(), ContainsSubstring("pin Z side 3") && ContainsSubstring("missing"));
    }
    SECTION("a charge of the wrong sign")
    {
        EbufnRows rows;
        rows.charge("Z", "3").values["q_fall"] = -1e-21;
        CHECK_THROWS_WITH(rows.run(), ContainsSubstring("pin Z side 3") && ContainsSubstring("not positive"));
    }
}

TEST_CASE("the driver-off capacitance is written on the three-state pin", "[characterise][writer]")
{
    CellResult result = EbufnRows().run();
    LibertyHeader header = kit_header(read_liberty(kit_liberty()));
    Group library = parse_liberty(write_liberty(result, header, "udleaksheet run"), "sg13g2_ebufn_2.lib");
    const Group* cell = library.child("cell", "sg13g2_ebufn_2");
    REQUIRE(cell);
    const Group* output = cell->child("pin", "Z");
    REQUIRE(output);
    CHECK(output->value("three_state") == "TE_B");
    // pF, seven decimals
    CHECK(output->number("rise_capacitance") == Approx(result.pins[2].rise * 1e12).margin(0.6e-7));
    CHECK(output->number("fall_capacitance") == Approx(result.pins[2].fall * 1e12).margin(0.6e-7));
    CHECK(output->number("capacitance") == Approx(result.pins[2].capacitance * 1e12).margin(0.6e-7));
    CHECK(output->number("rise_capacitance") != output->number("fall_capacitance"));

    // a driven output carries none
    Group inverter_library = parse_liberty(write_liberty(InverterRows().run(), header, "udleaksheet run"), "inv.lib");
    const Group* driven = inverter_library.child("cell", "sg13g2_inv_1")->child("pin", "Y");
    REQUIRE(driven);
    CHECK_FALSE(driven->attribute("capacitance"));
    CHECK_FALSE(driven->attribute("three_state"));
}
