#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"
#include "report/sweep.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Matchers::ContainsSubstring;

namespace fs = std::filesystem;

namespace {

using Pair = std::pair<std::size_t, std::size_t>;

// keyword lines, then a state line and its points
CellSweep read_sweep(const std::string& name)
{
    CellSweep sweep;
    std::istringstream lines(case_text("plot/" + name));
    for (std::string line; std::getline(lines, line);) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        std::string key;
        words >> key;
        if (key == "cell")
            words >> sweep.cell;
        else if (key == "corner")
            words >> sweep.corner;
        else if (key == "vdd")
            words >> sweep.vdd;
        else if (key == "temperature")
            words >> sweep.corner_temperature;
        else if (key == "state") {
            sweep.states.emplace_back();
            words >> sweep.states.back().when;
        } else {
            REQUIRE(!sweep.states.empty());
            SweepPoint point;
            point.temperature = std::stod(key);
            std::string value;
            words >> value;
            if (value == "missing")
                point.error = trim(line.substr(line.find("missing") + 7));
            else {
                point.ok = true;
                point.power = std::stod(value);
            }
            sweep.states.back().points.push_back(point);
        }
    }
    return sweep;
}

std::size_t count(const std::string& text, const std::string& part)
{
    std::size_t found = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + part.size()))
        ++found;
    return found;
}

// data block rows of one state
std::vector<std::string> block(const std::string& script, std::size_t index)
{
    std::string opening = "$state" + std::to_string(index) + " << EOD\n";
    auto start = script.find(opening);
    REQUIRE(start != std::string::npos);
    start += opening.size();
    auto end = script.find("EOD\n", start);
    REQUIRE(end != std::string::npos);
    return text_lines(script.substr(start, end - start));
}

// plot elements, one a line
std::vector<std::string> elements(const std::string& script)
{
    auto start = script.find("\nplot ");
    REQUIRE(start != std::string::npos);
    std::vector<std::string> found;
    for (const std::string& line : text_lines(script.substr(start + 6))) {
        std::string text = trim(line);
        if (text == "unset output")
            break;
        if (text.size() >= 3 && text.compare(text.size() - 3, 3, ", \\") == 0)
            text.resize(text.size() - 3);
        found.push_back(text);
    }
    return found;
}

// path data of the first path in plot element number (from 1)
std::string drawn_path(const std::string& svg, std::size_t number)
{
    auto group = svg.find("id=\"gnuplot_plot_" + std::to_string(number) + "\"");
    REQUIRE(group != std::string::npos);
    auto path = svg.find(" d='", group);
    REQUIRE(path != std::string::npos);
    path += 4;
    return svg.substr(path, svg.find('\'', path) - path);
}

std::size_t element_of(const std::string& script, const std::string& opening)
{
    auto found = elements(script);
    for (std::size_t i = 0; i < found.size(); ++i)
        if (found[i].rfind(opening, 0) == 0)
            return i + 1;
    FAIL("no plot element starts with " + opening);
    return 0;
}

CellSweep reversed(CellSweep sweep)
{
    std::reverse(sweep.states.begin(), sweep.states.end());
    return sweep;
}

std::string gnuplot_case(const std::string& name)
{
    return case_file("plot/" + name).string();
}

}

TEST_CASE("plot model range and sweep temperatures", "[plot]")
{
    CHECK(sweep_temperatures() == std::vector<double>{-55, -40, 0, 25, 55, 85, 105, 125, 150});
    CHECK(extrapolated(-55));
    CHECK(extrapolated(-40.001));
    CHECK_FALSE(extrapolated(-40));
    CHECK_FALSE(extrapolated(125));
    CHECK(extrapolated(125.001));
    CHECK(extrapolated(150));
}

TEST_CASE("sweep worst and least on unequal values in both orders", "[plot]")
{
    CellSweep sweep = read_sweep("three_states.sweep");
    CHECK(sweep_worst_least(sweep) == Pair{1, 2});
    CHECK(sweep_worst_least(reversed(sweep)) == Pair{1, 0});

    // A&B grows fastest, so it is worst only at 150 degC
    sweep.corner_temperature = 150;
    CHECK(sweep_worst_least(sweep) == Pair{2, 0});
    CHECK(sweep_worst_least(reversed(sweep)) == Pair{0, 2});
}

TEST_CASE("sweep worst and least tie goes to the first", "[plot]")
{
    CellSweep sweep = read_sweep("three_states.sweep");
    sweep.states[2].points[3].power = sweep.states[1].points[3].power;
    CHECK(sweep_worst_least(sweep).first == 1);
    sweep.states[2].points[3].power = sweep.states[0].points[3].power / 3;
    sweep.states[1].points[3].power = sweep.states[2].points[3].power;
    CHECK(sweep_worst_least(sweep) == Pair{0, 1});
}

TEST_CASE("sweep worst and least with the corner's point missing", "[plot]")
{
    // 25 degC fails in the first state and 150 degC in the last, so 125 degC ranks
    CellSweep sweep = read_sweep("corner_missing.sweep");
    CHECK(sweep_worst_least(sweep) == Pair{2, 1});
    CHECK(sweep_worst_least(reversed(sweep)) == Pair{0, 1});

    // a corner temperature outside the sweep falls back in the same way
    sweep.corner_temperature = 27;
    CHECK(sweep_worst_least(sweep) == Pair{2, 1});
}

TEST_CASE("sweep worst and least need a temperature every state has", "[plot]")
{
    CHECK_THAT(error_message([] { sweep_worst_least(read_sweep("no_common.sweep")); }),
               ContainsSubstring("made_up_2 at typ_1p20V_25C: no temperature of the sweep has a point in every state"));
    CHECK_THAT(error_message([] { plot_script(read_sweep("no_common.sweep"), "made_up_2.svg"); }),
               ContainsSubstring("no temperature of the sweep has a point in every state"));

    CellSweep garbled = read_sweep("three_states.sweep");
    garbled.states[1].points[3].power = std::nan("");
    CHECK_THAT(error_message([&] { sweep_worst_least(garbled); }),
               ContainsSubstring("made_up_3 at typ_1p20V_25C, state A&!B: power at 25 degC is not finite"));

    CellSweep empty = read_sweep("three_states.sweep");
    empty.states.clear();
    CHECK_THAT(error_message([&] { sweep_worst_least(empty); }), ContainsSubstring("the sweep has no states"));
    CHECK_THAT(error_message([&] { plot_script(empty, "made_up_3.svg"); }), ContainsSubstring("the sweep has no states"));
}

TEST_CASE("plot script of a three-state sweep", "[plot]")
{
    CellSweep sweep = read_sweep("three_states.sweep");
    std::string script = plot_script(sweep, "build/plots/made_up_3.svg");

    CHECK_THAT(script, ContainsSubstring("set terminal svg size 800,500 fixed font 'sans-serif,12' noenhanced"));
    CHECK_THAT(script, ContainsSubstring("set output 'build/plots/made_up_3.svg'"));
    CHECK_THAT(script, ContainsSubstring("set title 'made_up_3, typ_1p20V_25C, VDD 1.20 V'\n"));
    CHECK_THAT(script, ContainsSubstring("set xrange [-55:150]\n"));
    CHECK_THAT(script, ContainsSubstring("set logscale y\n"));
    CHECK_THAT(script, ContainsSubstring("set yrange [1e-1:1e4]\n"));

    // one curve per state, the key names worst and least only
    CHECK(count(script, " << EOD\n") == 3);
    CHECK(count(script, " with lines ") == 3);
    for (std::size_t index = 0; index < 3; ++index)
        CHECK(count(script, "$state" + std::to_string(index) + " using 1:2 with lines") == 1);
    std::vector<std::string> titled;
    for (const std::string& element : elements(script))
        if (element.find(" notitle") == std::string::npos)
            titled.push_back(element);
    CHECK(elements(script).size() == 3 * 3 + 2);
    REQUIRE(titled.size() == 2);
    CHECK_THAT(titled[0], ContainsSubstring("keyentry with linespoints lc rgb '#c0392b' lw 2 pt 7 title 'worst at 25 °C: A&!B'"));
    CHECK_THAT(titled[1], ContainsSubstring("keyentry with linespoints lc rgb '#1f5fa8' lw 2 pt 7 title 'least at 25 °C: A&B'"));
    CHECK(count(script, "!A&B'") == 0);

    // open markers only at -55 and 150 degC
    for (std::size_t index = 0; index < 3; ++index) {
        std::set<std::string> open, filled;
        for (const std::string& row : block(script, index)) {
            std::istringstream words(row);
            std::string temperature, power, flag;
            if (row.empty() || row[0] == '#')
                continue;
            REQUIRE(words >> temperature >> power >> flag);
            (flag == "1" ? open : filled).insert(temperature);
        }
        CHECK(open == std::set<std::string>{"-55", "150"});
        CHECK(filled.size() == (index == 1 ? 6u : 7u));
    }
    CHECK_THAT(script, ContainsSubstring("using 1:($3 == 1 ? $2 : NaN) with points lc rgb '#c0392b' pt 6 notitle"));
    CHECK_THAT(script, ContainsSubstring("using 1:($3 == 0 ? $2 : NaN) with points lc rgb '#c0392b' pt 7 notitle"));

    // shaded extrapolation
    CHECK_THAT(script, ContainsSubstring("rectangle from first -55, graph 0 to first -40, graph 1 behind"));
    CHECK_THAT(script, ContainsSubstring("rectangle from first 125, graph 0 to first 150, graph 1 behind"));
    CHECK(count(script, " rectangle ") == 2);

    // the failed point leaves a blank line and no row
    std::vector<std::string> rows = block(script, 1);
    auto failed = std::find(rows.begin(), rows.end(), "# 55 missing: op did not converge at 55 degC");
    REQUIRE(failed != rows.end());
    REQUIRE(failed + 1 != rows.end());
    CHECK(failed[1].empty());
    CHECK(failed[2].rfind("85 ", 0) == 0);
    CHECK(std::none_of(rows.begin(), rows.end(), [](const std::string& row) { return row.rfind("55 ", 0) == 0; }));
    CHECK(std::count(rows.begin(), rows.end(), std::string()) == 1);
    for (std::size_t index : {0u, 2u}) {
        auto complete = block(script, index);
        CHECK(std::count(complete.begin(), complete.end(), std::string()) == 0);
    }
}

TEST_CASE("plot script ranks where every state has a point", "[plot]")
{
    std::string script = plot_script(read_sweep("corner_missing.sweep"), "made_up_3.svg");
    CHECK_THAT(script, ContainsSubstring("set arrow from first 125, graph 0 to first 125, graph 1 nohead"));
    CHECK_THAT(script, ContainsSubstring("title 'worst at 125 °C: A&B'"));
    CHECK_THAT(script, ContainsSubstring("title 'least at 125 °C: A&!B'"));

    // a single state is worst and least at once
    CellSweep single = read_sweep("three_states.sweep");
    single.states.resize(1);
    script = plot_script(single, "made_up_1.svg");
    CHECK(count(script, "keyentry") == 1);
    CHECK_THAT(script, ContainsSubstring("title 'worst and least at 25 °C: !A&B'"));
    CHECK(count(script, " with lines ") == 1);
}

TEST_CASE("plot script of a sweep within the model range has no shading", "[plot]")
{
    CellSweep sweep = read_sweep("three_states.sweep");
    for (SweepState& state : sweep.states)
        state.points = std::vector<SweepPoint>(state.points.begin() + 1, state.points.end() - 1);
    std::string script = plot_script(sweep, "made_up_3.svg");
    CHECK(count(script, " rectangle ") == 0);
    for (std::size_t index = 0; index < 3; ++index)
        for (const std::string& row : block(script, index))
            CHECK((row.empty() || row[0] == '#' || row.substr(row.size() - 2) == " 0"));
    CHECK_THAT(script, ContainsSubstring("set xrange [-40:125]\n"));

    // one degree past each end is shaded again
    sweep.states[0].points.front().temperature = -41;
    sweep.states[0].points.back().temperature = 126;
    script = plot_script(sweep, "made_up_3.svg");
    CHECK_THAT(script, ContainsSubstring("rectangle from first -41, graph 0 to first -40, graph 1"));
    CHECK_THAT(script, ContainsSubstring("rectangle from first 125, graph 0 to first 126, graph 1"));
}

TEST_CASE("plot script refuses a state without points and powers a log axis cannot draw", "[plot]")
{
    CellSweep sweep = read_sweep("three_states.sweep");
    for (SweepPoint& point : sweep.states[2].points) {
        point.ok = false;
        point.error = "ngspice exited with status 1";
    }
    CHECK_THAT(error_message([&] { plot_script(sweep, "made_up_3.svg"); }),
               ContainsSubstring("made_up_3 at typ_1p20V_25C, state A&B: no point of the sweep ran"));

    sweep.states[2].points.clear();
    CHECK_THAT(error_message([&] { plot_script(sweep, "made_up_3.svg"); }),
               ContainsSubstring("state A&B: no point of the sweep ran"));

    sweep = read_sweep("three_states.sweep");
    sweep.states[0].points[4].power = 0;
    CHECK_THAT(error_message([&] { plot_script(sweep, "made_up_3.svg"); }),
               ContainsSubstring("state !A&B: power 0 W at 55 degC cannot be drawn on a log axis"));
    sweep.states[0].points[4].power = -1e-12;
    CHECK_THAT(error_message([&] { plot_script(sweep, "made_up_3.svg"); }), ContainsSubstring("log axis"));

    sweep = read_sweep("three_states.sweep");
    std::swap(sweep.states[0].points[2], sweep.states[0].points[3]);
    CHECK_THAT(error_message([&] { plot_script(sweep, "made_up_3.svg"); }),
               ContainsSubstring("not in rising order at 0 degC"));
}

TEST_CASE("plot script quotes names and refuses a line break", "[plot]")
{
    CellSweep sweep = read_sweep("three_states.sweep");
    sweep.cell = "made_up_'3'";
    sweep.states[1].when = "A&!B\\n";
    std::string script = plot_script(sweep, "it's.svg");
    CHECK_THAT(script, ContainsSubstring("set title 'made_up_''3'', typ_1p20V_25C, VDD 1.20 V'\n"));
    CHECK_THAT(script, ContainsSubstring("title 'worst at 25 °C: A&!B\\n'"));
    CHECK_THAT(script, ContainsSubstring("set output 'it''s.svg'"));

    sweep.states[1].when = "A&!B\n";
    CHECK_THAT(error_message([&] { plot_script(sweep, "made_up_3.svg"); }),
               ContainsSubstring("holds a control character"));
    sweep.states[1].when = "A&!B";
    sweep.corner = "typ\r";
    CHECK_THAT(error_message([&] { plot_script(sweep, "made_up_3.svg"); }),
               ContainsSubstring("holds a control character"));
}

TEST_CASE("draw plot runs gnuplot", "[plot]")
{
    auto folder = scratch_folder("plot-draw");
    CellSweep sweep = read_sweep("three_states.sweep");
    fs::path svg = folder / "made_up_3.svg";
    draw_plot(sweep, svg);

    std::string drawn = read_text(svg);
    std::string script = read_text(folder / "made_up_3.gp");
    CHECK(script == plot_script(sweep, svg));
    CHECK_FALSE(fs::exists(folder / "made_up_3.svg.partial"));
    CHECK_THAT(drawn, ContainsSubstring("<svg"));
    CHECK_THAT(drawn, ContainsSubstring("</svg>"));
    CHECK_THAT(drawn, ContainsSubstring("<text>made_up_3, typ_1p20V_25C, VDD 1.20 V</text>"));
    CHECK_THAT(drawn, ContainsSubstring("<text>worst at 25 °C: A&amp;!B</text>"));
    CHECK_THAT(drawn, ContainsSubstring("<text>least at 25 °C: A&amp;B</text>"));
    CHECK(count(drawn, "!A&amp;B</text>") == 0);

    // open circles (pt 6) at the six extrapolated points, filled ones (pt 7) elsewhere and in the two key samples
    CHECK(count(drawn, "xlink:href='#gpPt5' transform") == 6);
    CHECK(count(drawn, "xlink:href='#gpPt6' transform") == 3 * 7 - 1 + 2);

    // the curve with the failed point is drawn in two pieces, the others in one
    auto moves = [](const std::string& path) { return std::count(path.begin(), path.end(), 'M'); };
    CHECK(moves(drawn_path(drawn, element_of(script, "$state1 using 1:2 with lines"))) == 2);
    CHECK(moves(drawn_path(drawn, element_of(script, "$state0 using 1:2 with lines"))) == 1);
    CHECK(moves(drawn_path(drawn, element_of(script, "$state2 using 1:2 with lines"))) == 1);

    // the script alone draws the same plot
    fs::remove(svg);
    REQUIRE(std::system(("gnuplot '" + (folder / "made_up_3.gp").string() + "'").c_str()) == 0);
    CHECK(read_text(svg) == drawn);
}

TEST_CASE("draw plot of sparse sweeps", "[plot]")
{
    auto folder = scratch_folder("plot-sparse");

    // within the model range, so there is no open marker to draw
    CellSweep inside = read_sweep("three_states.sweep");
    for (SweepState& state : inside.states)
        state.points = std::vector<SweepPoint>(state.points.begin() + 1, state.points.end() - 1);
    draw_plot(inside, folder / "inside.svg");
    std::string drawn = read_text(folder / "inside.svg");
    CHECK(count(drawn, "xlink:href='#gpPt5' transform") == 0);
    CHECK(count(drawn, "xlink:href='#gpPt6' transform") == 3 * 7 - 1 + 2);

    // one point left in a state, and every extrapolated point failed in another
    CellSweep sparse = read_sweep("three_states.sweep");
    for (std::size_t i = 0; i < sparse.states[0].points.size(); ++i)
        if (sparse.states[0].points[i].temperature != 25)
            sparse.states[0].points[i].ok = false;
    for (SweepPoint& point : sparse.states[2].points)
        if (extrapolated(point.temperature))
            point.ok = false;
    draw_plot(sparse, folder / "sparse.svg");
    drawn = read_text(folder / "sparse.svg");
    CHECK(count(drawn, "xlink:href='#gpPt5' transform") == 2);
    CHECK(count(drawn, "xlink:href='#gpPt6' transform") == 1 + 6 + 7 + 2);
}

TEST_CASE("draw plot writes quoted names as they are", "[plot]")
{
    auto folder = scratch_folder("plot-names");
    CellSweep sweep = read_sweep("three_states.sweep");
    sweep.cell = "made_up_'3'";
    sweep.states[1].when = "A&!B\\n`x`@y";
    sweep.states[2].when = "A&B\"";
    fs::path svg = folder / "it's.svg";
    draw_plot(sweep, svg);

    std::string drawn = read_text(svg);
    CHECK_THAT(drawn, ContainsSubstring("<text>made_up_'3', typ_1p20V_25C, VDD 1.20 V</text>"));
    CHECK_THAT(drawn, ContainsSubstring("<text>worst at 25 °C: A&amp;!B\\n`x`@y</text>"));
    CHECK_THAT(drawn, ContainsSubstring("<text>least at 25 °C: A&amp;B\"</text>"));
}

TEST_CASE("draw plot fails without gnuplot and keeps the earlier plot", "[plot]")
{
    auto folder = scratch_folder("plot-missing");
    CellSweep sweep = read_sweep("three_states.sweep");
    fs::path svg = folder / "made_up_3.svg";
    std::ofstream(svg) << "earlier plot";

    std::string message = error_message([&] { draw_plot(sweep, svg, "nokit-gnuplot"); });
    CHECK_THAT(message, ContainsSubstring((folder / "made_up_3.gp").string()));
    CHECK_THAT(message, ContainsSubstring("cannot run 'nokit-gnuplot -c ") && ContainsSubstring("No such file or directory"));
    CHECK(read_text(svg) == "earlier plot");

    CHECK_THAT(error_message([&] { draw_plot(sweep, svg, ""); }), ContainsSubstring("no gnuplot program given"));
    CHECK_THAT(error_message([&] { draw_plot(sweep, folder / "made_up_3.gp"); }), ContainsSubstring("cannot end in .gp"));
}

TEST_CASE("draw plot fails on gnuplot's error, warning or missing output", "[plot]")
{
    auto folder = scratch_folder("plot-faults");
    CellSweep sweep = read_sweep("three_states.sweep");
    fs::path svg = folder / "made_up_3.svg";
    std::ofstream(svg) << "earlier plot";
    std::string script = (folder / "made_up_3.gp").string();

    std::string message = error_message([&] { draw_plot(sweep, svg, gnuplot_case("gnuplot_fails")); });
    CHECK_THAT(message, ContainsSubstring(script + ": gnuplot '" + gnuplot_case("gnuplot_fails") + "' exited with status 1"));
    CHECK_THAT(message, ContainsSubstring("line 12: undefined variable: made_up"));

    message = error_message([&] { draw_plot(sweep, svg, gnuplot_case("gnuplot_warns")); });
    CHECK_THAT(message, ContainsSubstring(script + ": gnuplot '" + gnuplot_case("gnuplot_warns") + "' printed a message"));
    CHECK_THAT(message, ContainsSubstring("warning: Skipping data file with no valid points"));

    message = error_message([&] { draw_plot(sweep, svg, gnuplot_case("gnuplot_writes_nothing")); });
    CHECK_THAT(message, ContainsSubstring(script));
    CHECK_THAT(message, ContainsSubstring("wrote no " + svg.string() + ".partial"));

    message = error_message([&] { draw_plot(sweep, svg, gnuplot_case("gnuplot_writes_empty")); });
    CHECK_THAT(message, ContainsSubstring("wrote an empty " + svg.string() + ".partial"));

    CHECK(read_text(svg) == "earlier plot");
    CHECK_FALSE(fs::exists(svg.string() + ".partial"));
}
