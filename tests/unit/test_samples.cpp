#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>

#include "check/check.hpp"
#include "config/config.hpp"
#include "liberty/expr.hpp"
#include "logic/logic.hpp"
#include "liberty/tree.hpp"

#include "support.hpp"

namespace fs = std::filesystem;
using namespace udl::test;

namespace {

// UDL_SAMPLES names another folder, e.g. a run's build/stage/typ_1p20V_25C
fs::path samples()
{
    const char* folder = std::getenv("UDL_SAMPLES");
    return folder && *folder ? fs::path(folder) : fs::path("lib/typ_1p20V_25C");
}

std::vector<std::string> sample_cells()
{
    std::vector<std::string> cells;
    REQUIRE(fs::is_directory(samples()));
    for (const auto& entry : fs::directory_iterator(samples()))
        if (entry.path().extension() == ".lib")
            cells.push_back(entry.path().stem().string());
    std::sort(cells.begin(), cells.end());
    INFO("no Liberty file in " << samples());
    REQUIRE_FALSE(cells.empty());
    return cells;
}

udl::Group sample(const std::string& cell)
{
    return udl::read_liberty(samples() / (cell + ".lib"));
}

double state_power(const udl::Group& cell, const std::string& when)
{
    for (const udl::Group* leakage : cell.children("leakage_power"))
        if (leakage->value("when") == when)
            return leakage->number("value");
    FAIL("no leakage_power with when " << when);
    return 0;
}

// truth table from Icarus
std::vector<char> verilog_table(const std::string& cell, const std::vector<std::string>& inputs,
                                const std::string& output)
{
    fs::path verilog = kit_root() / "libs.ref/sg13g2_stdcell/verilog";
    fs::path folder = fs::temp_directory_path() / ("udleaksheet-verilog-" + cell);
    fs::create_directories(folder);

    std::ostringstream bench;
    bench << "module bench;\n  reg";
    for (std::size_t index = 0; index < inputs.size(); ++index)
        bench << (index ? ", " : " ") << inputs[index];
    bench << ";\n  wire " << output << ";\n  integer state;\n  " << cell << " dut (." << output << "(" << output
          << ")";
    for (const std::string& input : inputs)
        bench << ", ." << input << "(" << input << ")";
    bench << ");\n  initial begin\n    for (state = 0; state < " << (1 << inputs.size())
          << "; state = state + 1) begin\n      {";
    for (std::size_t index = 0; index < inputs.size(); ++index)
        bench << (index ? ", " : "") << inputs[index];
    bench << "} = state;\n      #1 $display(\"@state %0d %b\", state, " << output << ");\n    end\n  end\nendmodule\n";
    std::ofstream(folder / "bench.v") << bench.str();

    std::string command = "cd " + folder.string() + " && iverilog -o bench.vvp " + (verilog / "sg13g2_udp.v").string() +
                          " " + (verilog / "sg13g2_stdcell.v").string() + " bench.v 2>iverilog.err && vvp -n bench.vvp";
    FILE* pipe = popen(command.c_str(), "r");
    REQUIRE(pipe);
    std::vector<char> table(1u << inputs.size(), '?');
    char line[256];
    int rows = 0;
    while (std::fgets(line, sizeof line, pipe)) {
        unsigned state = 0;
        char value = 0;
        if (std::sscanf(line, "@state %u %c", &state, &value) == 2 && state < table.size()) {
            table[state] = value;
            ++rows;
        }
    }
    REQUIRE(pclose(pipe) == 0);
    REQUIRE(rows == static_cast<int>(table.size()));
    fs::remove_all(folder);
    return table;
}

}

TEST_CASE("simulated functions agree with the kit's Verilog", "[samples][function]")
{
    for (const std::string& name : sample_cells()) {
        udl::Group library = sample(name);
        const udl::Group& cell = udl::only_cell(library);
        std::vector<std::string> inputs = udl::input_pins(cell);
        int outputs = 0;
        for (const udl::Group* pin : cell.children("pin")) {
            if (pin->value("direction") != "output")
                continue;
            ++outputs;
            udl::BoolExpr function = udl::BoolExpr::parse(pin->value("function"), name);

            // Z where three_state holds, the function elsewhere
            const udl::Attribute* condition = pin->attribute("three_state");
            std::optional<udl::BoolExpr> three_state;
            if (condition) {
                REQUIRE(condition->values.size() == 1);
                three_state = udl::BoolExpr::parse(condition->values[0], name);
            }

            std::vector<char> table = verilog_table(name, inputs, pin->name());
            int floating = 0;
            for (unsigned state = 0; state < table.size(); ++state) {
                INFO(name << " " << pin->name() << " state " << udl::when_string(state, inputs) << " Verilog "
                          << table[state]);
                auto values = udl::levels(state, inputs);
                if (three_state && three_state->eval(values)) {
                    CHECK(table[state] == 'z');
                    ++floating;
                    continue;
                }
                CHECK((function.eval(values) ? '1' : '0') == table[state]);
            }
            if (three_state)
                CHECK(floating > 0);
        }
        CHECK(outputs == 1);
    }
}

TEST_CASE("the planted when swap keeps twice the playback bound", "[samples][fault]")
{
    udl::Group library = sample("sg13g2_nor2_1");
    const udl::Group& cell = udl::only_cell(library);
    const udl::Group* conditions = library.children("operating_conditions").at(0);
    double vdd = conditions->number("voltage");

    // powers in pW
    REQUIRE(library.value("leakage_power_unit") == "1pW");
    double low = state_power(cell, "A&B");
    double high = state_power(cell, "!A&B");
    double bound = std::max({udl::playback_relative * low, udl::playback_relative * high,
                             udl::playback_floor_amps * vdd * 1e12});
    INFO("!A&B " << high << " pW, A&B " << low << " pW, bound " << bound << " pW");
    CHECK(std::fabs(bound - 12.0) < 1e-9);
    CHECK(std::fabs(high - low) >= 2 * bound);
}

TEST_CASE("every committed sample carries its own corner's section, supply and temperature", "[samples][corner]")
{
    udl::Config config = udl::load_config("udleaksheet.toml");
    REQUIRE(config.corners.size() == 7);
    for (const udl::Corner& corner : config.corners) {
        fs::path folder = fs::path("lib") / corner.name;
        int files = 0;
        for (const std::string& cell : config.cells) {
            INFO(corner.name << " " << cell);
            udl::Group library = udl::read_liberty(folder / (cell + ".lib"));
            ++files;

            // the checks take the model section from this name
            CHECK(&udl::corner_of(library, config.corners) == &corner);
            const udl::Group* conditions = library.child("operating_conditions", corner.name);
            REQUIRE(conditions);
            CHECK(conditions->number("temperature") == corner.temperature);
            CHECK(conditions->number("voltage") == corner.vdd);
            CHECK(library.number("nom_temperature") == corner.temperature);
            CHECK(library.number("nom_voltage") == corner.vdd);
            CHECK(library.value("default_operating_conditions") == corner.name);
        }
        CHECK(files == 7);
    }
}
