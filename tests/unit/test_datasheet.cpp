#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "common/error.hpp"
#include "report/datasheet.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::EndsWith;

namespace {

std::filesystem::path written(const std::string& name, const std::string& text)
{
    auto file = output_file("datasheet/" + name);
    std::ofstream(file) << text;
    return file;
}

}

TEST_CASE("worst and least on unequal values in both orders", "[datasheet]")
{
    CHECK(worst_least({3.0, 1.0, 2.0}) == std::pair<std::size_t, std::size_t>{0, 1});
    CHECK(worst_least({2.0, 1.0, 3.0}) == std::pair<std::size_t, std::size_t>{2, 1});
    CHECK(worst_least({1.0, 3.0, 2.0}) == std::pair<std::size_t, std::size_t>{1, 0});
    CHECK(worst_least({2.0, 3.0, 1.0}) == std::pair<std::size_t, std::size_t>{1, 2});
}

TEST_CASE("worst and least tie goes to the first", "[datasheet]")
{
    CHECK(worst_least({1.0, 4.0, 4.0, 1.0}) == std::pair<std::size_t, std::size_t>{1, 0});
    CHECK(worst_least({5.0, 5.0}) == std::pair<std::size_t, std::size_t>{0, 0});
    CHECK(worst_least({7.0}) == std::pair<std::size_t, std::size_t>{0, 0});
    CHECK_THROWS_AS(worst_least({}), Error);
}

TEST_CASE("datasheet rows read back", "[datasheet]")
{
    CellResult result = saved_nor2();
    std::string rows = datasheet_csv_rows(result);
    CHECK(rows.find("sg13g2_nor2_1,typ_1p20V_25C,A&B,total,,,63.7613\n") != std::string::npos);
    CHECK(rows.find("sg13g2_nor2_1,typ_1p20V_25C,!A&B,A,0,-17.6529,0.0000\n") != std::string::npos);

    auto entries = read_datasheet_csv(written("nor2_1.csv", datasheet_csv_header() + rows));
    REQUIRE(entries.size() == 4 * 5);
    CHECK(entries[0].line == 2);
    CHECK(entries[0].source == "VDD");
    CHECK(entries[0].volts == 1.2);
    CHECK(entries[19].source == "total");
    CHECK(entries[19].state == "A&B");
    CHECK(entries[19].power == Approx(63.7613e-12));
}

TEST_CASE("a garbled or missing datasheet fails", "[datasheet]")
{
    std::string header = datasheet_csv_header();
    std::string good = "sg13g2_nor2_1,typ_1p20V_25C,A&B,VDD,1.2,11.6683,14.0020\n";

    CHECK_THROWS_WITH(read_datasheet_csv(written("short.csv", header + good + "sg13g2_nor2_1,typ_1p20V_25C,A&B\n")),
                      ContainsSubstring("short.csv:3"));
    CHECK_THROWS_WITH(read_datasheet_csv(written("text.csv", header + "sg13g2_nor2_1,typ_1p20V_25C,A&B,VDD,1.2,lots,1\n")),
                      ContainsSubstring("text.csv:2"));
    CHECK_THROWS_WITH(read_datasheet_csv(written("header.csv", good)), ContainsSubstring("header.csv:1"));
    CHECK_THROWS_WITH(read_datasheet_csv(output_file("datasheet/absent.csv")), ContainsSubstring("absent.csv"));
}

TEST_CASE("datasheet page marks the worst and least state", "[datasheet]")
{
    std::string page = datasheet_rst({saved_nor2()});
    CHECK(page.rfind("sg13g2_nor2_1\n=============\n", 0) == 0);
    CHECK_THAT(page, ContainsSubstring("7.2576 µm²"));
    CHECK_THAT(page, ContainsSubstring("typ_1p20V_25C\n-------------\n"));
    CHECK_THAT(page, ContainsSubstring("Power (pW)"));
    CHECK_THAT(page, ContainsSubstring("The worst state is ``!A&B`` at 100.7120 pW and the least is ``A&B`` at 63.7613 pW, a ratio of 1.58"));
    CHECK_THROWS_AS(datasheet_rst({}), Error);
}

TEST_CASE("datasheet page names one pin in the singular and several in the plural", "[datasheet]")
{
    CHECK_THAT(datasheet_rst({saved_nor2()}),
               ContainsSubstring("The cell has inputs A, B and output Y, and an area of 7.2576 µm².\n"));

    // pin lists cut and grown
    CellResult result = saved_nor2();
    result.inputs = {"A"};
    result.outputs = {"Y", "Z"};
    CHECK_THAT(datasheet_rst({result}),
               ContainsSubstring("The cell has input A and outputs Y, Z, and an area of 7.2576 µm².\n"));
}

TEST_CASE("datasheet table marks only the worst and the least row", "[datasheet]")
{
    std::string page = datasheet_rst({saved_nor2()});
    auto row = [&](const std::string& state) {
        std::size_t start = page.find("\n``" + state + "``  ");
        REQUIRE(start != std::string::npos);
        ++start;
        return page.substr(start, page.find('\n', start) - start);
    };
    CHECK_THAT(row("!A&!B"), EndsWith("81.3190"));
    CHECK_THAT(row("!A&B"), EndsWith("100.7120    worst"));
    CHECK_THAT(row("A&!B"), EndsWith("70.3316"));
    CHECK_THAT(row("A&B"), EndsWith("63.7613     least"));

    CellResult flat = saved_nor2();
    for (StateResult& state : flat.states)
        state.power = 50e-12;
    std::string even = datasheet_rst({flat});
    CHECK_THAT(even, ContainsSubstring("``!A&!B``  1  67.7658   -30.8518  -18.4564  -18.4564  50.0000     worst, least\n"
                                       "``!A&B``   0  62.7317   -66.2737  -17.6529  21.1950   50.0000\n"));
}

TEST_CASE("datasheet gives the voltage of every floating output", "[datasheet]")
{
    CellResult result = saved_nor2();
    result.states[1].outputs["Y"] = 'Z';
    result.states[1].nets["Y"] = 0.631345;
    result.states[3].outputs["Y"] = 'Z';
    result.states[3].nets["Y"] = 1.08157;
    result.three_state["Y"] = "B";

    std::string page = datasheet_rst({result});
    CHECK_THAT(page, ContainsSubstring("The function of Y is ``!A&!B``, and it floats when ``B``.\n\n"
                                       "A floating output carries no source and settles where the leakage currents "
                                       "balance."));
    CHECK_THAT(page, ContainsSubstring("from the op of the leakage run, is given below.\n\n"
                                       "========  ======  ===========\n"
                                       "State     Output  Voltage (V)\n"
                                       "========  ======  ===========\n"
                                       "``!A&B``  Y       0.6313\n"
                                       "``A&B``   Y       1.0816\n"
                                       "========  ======  ===========\n"));
    // after the state table, before the pin table
    CHECK(page.find("Voltage (V)") > page.find("Power (pW)"));
    CHECK(page.find("Voltage (V)") < page.find("Capacitance (fF)"));
}

TEST_CASE("datasheet of a cell that never floats has no voltage table", "[datasheet]")
{
    std::string page = datasheet_rst({saved_nor2()});
    CHECK_THAT(page, !ContainsSubstring("floating") && !ContainsSubstring("Voltage (V)"));
}

TEST_CASE("a floating output without a voltage fails the datasheet", "[datasheet]")
{
    CellResult result = saved_nor2();
    result.states[3].outputs["Y"] = 'Z';
    result.states[3].nets.erase("Y");
    CHECK_THROWS_WITH(datasheet_rst({result}), ContainsSubstring("sg13g2_nor2_1") && ContainsSubstring("typ_1p20V_25C")
                                                   && ContainsSubstring("state A&B") && ContainsSubstring("output Y"));
}

TEST_CASE("every datasheet table is as wide as its widest cell in characters, degree signs included",
          "[datasheet][sweep]")
{
    CellResult result = saved_nor2();
    SweepResult sweep;
    sweep.sweep.cell = result.cell;
    sweep.sweep.corner = result.corner;
    sweep.sweep.vdd = result.vdd;
    sweep.sweep.corner_temperature = result.temperature;
    for (const StateResult& state : result.states) {
        SweepState curve;
        curve.when = state.when;
        for (double temperature : sweep_temperatures())
            curve.points.push_back({temperature, true, state.power * (1 + (temperature + 60) / 100), ""});
        sweep.sweep.states.push_back(curve);
    }
    std::string page = datasheet_rst({result}, {sweep});
    REQUIRE(page.find("°") != std::string::npos);

    // code points, so a two-byte degree sign counts once
    auto characters = [](const std::string& text) {
        std::u32string points;
        for (char c : text)
            if ((static_cast<unsigned char>(c) & 0xC0) != 0x80)
                points.push_back(static_cast<unsigned char>(c));
        return points;
    };
    std::vector<std::string> lines;
    std::istringstream stream(page);
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);

    int tables = 0;
    for (std::size_t index = 0; index + 1 < lines.size(); ++index) {
        const std::string& rule = lines[index];
        if (rule.empty() || rule.find_first_not_of("= ") != std::string::npos || rule.front() != '=')
            continue;
        ++tables;
        // no row puts text in a gap between the rule's columns or past its end
        for (std::size_t row = index + 1; row < lines.size() && !lines[row].empty() && lines[row].front() != '='; ++row) {
            INFO(lines[row]);
            std::u32string text = characters(lines[row]);
            CHECK(text.size() <= rule.size());
            for (std::size_t column = 0; column < std::min(text.size(), rule.size()); ++column)
                if (rule[column] == ' ')
                    CHECK(text[column] == U' ');
        }
    }
    CHECK(tables >= 4);
}
