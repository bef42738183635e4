#include "report/sweep.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "common/command.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "report/datasheet.hpp"


namespace udl {

namespace fs = std::filesystem;

namespace {

constexpr double pico = 1e-12;

const char* const worst_colour = "#c0392b";
const char* const least_colour = "#1f5fa8";
const char* const other_colour = "#a8a8a8";
const char* const shade_colour = "#e8e8e8";

std::string label(const CellSweep& sweep)
{
    return sweep.cell + " at " + sweep.corner;
}

struct Ranking {
    double temperature = 0;
    std::size_t worst = 0, least = 0;
};

bool powers_at(const CellSweep& sweep, double temperature, std::vector<double>& powers)
{
    powers.clear();
    for (const SweepState& state : sweep.states) {
        auto point = std::find_if(state.points.begin(), state.points.end(),
                                  [&](const SweepPoint& candidate) { return candidate.temperature == temperature; });
        if (point == state.points.end() || !point->ok)
            return false;
        if (!std::isfinite(point->power))
            throw Error(label(sweep) + ", state " + state.when + ": power at " + fmt::format("{:g}", temperature) +
                        " degC is not finite");
        powers.push_back(point->power);
    }
    return true;
}

Ranking ranking(const CellSweep& sweep)
{
    if (sweep.states.empty())
        throw Error(label(sweep) + ": the sweep has no states");

    std::vector<double> powers;
    std::vector<double> temperatures{sweep.corner_temperature};
    for (const SweepPoint& point : sweep.states.front().points)
        temperatures.push_back(point.temperature);
    std::sort(temperatures.begin() + 1, temperatures.end(), std::greater<double>());

    for (double temperature : temperatures) {
        if (!powers_at(sweep, temperature, powers))
            continue;
        Ranking result;
        result.temperature = temperature;
        std::tie(result.worst, result.least) = worst_least(powers);
        return result;
    }
    throw Error(label(sweep) + ": no temperature of the sweep has a point in every state");
}

// gnuplot takes a single-quoted string literally except for a doubled quote
std::string quoted(const std::string& text, const std::string& what)
{
    for (char c : text)
        if (static_cast<unsigned char>(c) < 0x20 || c == 0x7f)
            throw Error(what + " '" + text + "' holds a control character and cannot be written into a gnuplot script");
    std::string result = "'";
    for (char c : text)
        result += c == '\'' ? std::string("''") : std::string(1, c);
    return result + "'";
}

std::string number(double value)
{
    return fmt::format("{:.9g}", value);
}

// error text on one comment line
std::string flattened(const std::string& text)
{
    std::string result;
    for (char c : text)
        result += static_cast<unsigned char>(c) < 0x20 || c == 0x7f ? ' ' : c;
    return trim(result);
}

void check(const CellSweep& sweep)
{
    if (sweep.states.empty())
        throw Error(label(sweep) + ": the sweep has no states");
    for (const SweepState& state : sweep.states) {
        std::string name = label(sweep) + ", state " + state.when;
        bool any = false;
        for (std::size_t i = 0; i < state.points.size(); ++i) {
            const SweepPoint& point = state.points[i];
            if (!std::isfinite(point.temperature))
                throw Error(name + ": a sweep temperature is not finite");
            if (i > 0 && !(point.temperature > state.points[i - 1].temperature))
                throw Error(name + ": sweep temperatures are not in rising order at " + number(point.temperature) +
                            " degC");
            if (!point.ok)
                continue;
            // gnuplot drops zero or less on a log axis without a word, which would pass for a failed point
            if (!std::isfinite(point.power) || point.power <= 0)
                throw Error(name + ": power " + number(point.power) + " W at " + number(point.temperature) +
                            " degC cannot be drawn on a log axis");
            any = true;
        }
        if (!any)
            throw Error(name + ": no point of the sweep ran");
    }
}

std::string plot_element(std::size_t index, const std::string& colour, double width)
{
    std::string data = fmt::format("$state{}", index);
    std::string style = fmt::format("lc rgb '{}'", colour);
    return fmt::format("{} using 1:2 with lines {} lw {} notitle, \\\n", data, style, width) +
           fmt::format("     {} using 1:($3 == 0 ? $2 : NaN) with points {} pt 7 notitle, \\\n", data, style) +
           fmt::format("     {} using 1:($3 == 1 ? $2 : NaN) with points {} pt 6 notitle", data, style);
}

}

std::pair<std::size_t, std::size_t> sweep_worst_least(const CellSweep& sweep)
{
    Ranking result = ranking(sweep);
    return {result.worst, result.least};
}

std::string plot_script(const CellSweep& sweep, const fs::path& svg)
{
    check(sweep);
    Ranking ranked = ranking(sweep);

    std::set<double> temperatures;
    double lowest = HUGE_VAL, highest = 0;
    for (const SweepState& state : sweep.states)
        for (const SweepPoint& point : state.points) {
            temperatures.insert(point.temperature);
            if (point.ok) {
                lowest = std::min(lowest, point.power / pico);
                highest = std::max(highest, point.power / pico);
            }
        }
    double coldest = *temperatures.begin(), hottest = *temperatures.rbegin();
    if (coldest == hottest)
        throw Error(label(sweep) + ": the sweep has a single temperature");

    // whole decades around the data
    double bottom = std::floor(std::log10(lowest)), top = std::ceil(std::log10(highest));
    if (top <= bottom)
        top = bottom + 1;

    std::string tics;
    for (double temperature : temperatures)
        tics += (tics.empty() ? "" : ", ") + number(temperature);

    std::string text;
    text += "# gnuplot script written by udleaksheet, state power of " + sweep.cell + " at " + sweep.corner +
            " against temperature\n";
    text += "set encoding utf8\n";
    text += "set terminal svg size 800,500 fixed font 'sans-serif,12' noenhanced background rgb 'white'\n";
    text += "if (ARGC > 0) { set output ARG1 } else { set output " + quoted(svg.string(), "plot file") + " }\n";
    text += "\n";

    text += "set title " + quoted(fmt::format("{}, {}, VDD {:.2f} V", sweep.cell, sweep.corner, sweep.vdd), "cell and corner") +
            "\n";
    text += "set xlabel " +
            quoted(fmt::format("Temperature (°C), model extrapolation outside {} to {} °C", number(model_coldest),
                               number(model_hottest)),
                   "axis label") +
            "\n";
    text += "set ylabel 'State power (pW)'\n";
    text += "set xrange [" + number(coldest) + ":" + number(hottest) + "]\n";
    text += "set xtics (" + tics + ")\n";
    text += "set logscale y\n";
    text += "set yrange [1e" + number(bottom) + ":1e" + number(top) + "]\n";
    text += "set mytics 10\n";
    text += "set grid xtics ytics lc rgb '#d8d8d8'\n";
    text += "set key top left box opaque\n";
    text += "set pointsize 1\n";
    text += "unset clip points\n";
    text += "\n";

    text += "# model extrapolation\n";
    int object = 0;
    auto shade = [&](double from, double to) {
        text += fmt::format("set object {} rectangle from first {}, graph 0 to first {}, graph 1 behind "
                            "fillcolor rgb '{}' fillstyle solid 1.0 noborder\n",
                            ++object, number(from), number(to), shade_colour);
    };
    if (coldest < model_coldest)
        shade(coldest, std::min(hottest, model_coldest));
    if (hottest > model_hottest)
        shade(std::max(coldest, model_hottest), hottest);
    text += "\n";

    text += "# worst and least ranked here\n";
    text += fmt::format("set arrow from first {0}, graph 0 to first {0}, graph 1 nohead dt 2 lc rgb '#707070'\n",
                        number(ranked.temperature));
    text += "\n";

    // one blank line where a point failed, so the curve breaks there
    for (std::size_t index = 0; index < sweep.states.size(); ++index) {
        const SweepState& state = sweep.states[index];
        text += "# " + flattened(state.when) + ", temperature (degC), power (pW), extrapolated\n";
        text += fmt::format("$state{} << EOD\n", index);
        bool broken = false;
        for (const SweepPoint& point : state.points) {
            if (!point.ok) {
                text += "# " + number(point.temperature) + " missing: " + flattened(point.error) + "\n";
                if (!broken)
                    text += "\n";
                broken = true;
                continue;
            }
            text += number(point.temperature) + " " + number(point.power / pico) + " " +
                    (extrapolated(point.temperature) ? "1" : "0") + "\n";
            broken = false;
        }
        text += "EOD\n\n";
    }

    // the other states first, so worst and least are drawn on top
    std::vector<std::string> elements;
    for (std::size_t index = 0; index < sweep.states.size(); ++index)
        if (index != ranked.worst && index != ranked.least)
            elements.push_back(plot_element(index, other_colour, 1));
    if (ranked.least != ranked.worst)
        elements.push_back(plot_element(ranked.least, least_colour, 2));
    elements.push_back(plot_element(ranked.worst, worst_colour, 2));

    // the key holds only these entries
    auto key = [&](const std::string& colour, const std::string& what, std::size_t index) {
        std::string title = what + " at " + number(ranked.temperature) + " °C: " + sweep.states[index].when;
        elements.push_back(fmt::format("keyentry with linespoints lc rgb '{}' lw 2 pt 7 title {}", colour,
                                       quoted(title, "state")));
    };
    if (ranked.least == ranked.worst) {
        key(worst_colour, "worst and least", ranked.worst);
    } else {
        key(worst_colour, "worst", ranked.worst);
        key(least_colour, "least", ranked.least);
    }

    text += "plot ";
    for (std::size_t i = 0; i < elements.size(); ++i)
        text += (i == 0 ? "" : ", \\\n     ") + elements[i];
    text += "\n";
    text += "unset output\n";
    return text;
}

void draw_plot(const CellSweep& sweep, const fs::path& svg, const std::string& gnuplot)
{
    fs::path script = svg;
    script.replace_extension(".gp");
    if (script == svg)
        throw Error(svg.string() + ": a plot file cannot end in .gp, which is the name of its script");
    fs::path partial = svg;
    partial += ".partial";

    write_text(script, plot_script(sweep, svg));
    std::error_code ignored;
    fs::remove(partial, ignored);

    // a leading dash would pass for an option
    std::string script_name = script.string();
    if (!script_name.empty() && script_name.front() == '-')
        script_name = "./" + script_name;
    std::vector<std::string> words{gnuplot, "-c", script_name, partial.string()};
    if (gnuplot.empty())
        throw Error(script.string() + ": no gnuplot program given");
    std::string place = script.string() + ": gnuplot '" + gnuplot + "'";

    Captured run;
    try {
        run = run_captured(words);
    } catch (const Error& fault) {
        throw Error(script.string() + ": " + fault.what());
    }

    // a warning means something was left out of the plot, so it fails as an error does
    std::string output = trim(run.output);
    auto fail = [&](const std::string& message) {
        fs::remove(partial, ignored);
        throw Error(place + " " + message + (output.empty() ? "" : ":\n" + output));
    };
    if (run.signalled)
        fail("was killed by signal " + std::to_string(run.status));
    if (run.status != 0)
        fail("exited with status " + std::to_string(run.status));
    if (!output.empty())
        fail("printed a message");

    std::error_code code;
    auto size = fs::file_size(partial, code);
    if (code)
        fail("wrote no " + partial.string());
    if (size == 0)
        fail("wrote an empty " + partial.string());
    std::string drawn = read_file(partial, "plot");
    if (drawn.find("<svg") == std::string::npos || drawn.find("</svg>") == std::string::npos)
        fail("wrote no complete SVG to " + partial.string());

    fs::rename(partial, svg);
}

}
