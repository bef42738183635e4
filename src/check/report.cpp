#include "check/report.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>

#include <fmt/format.h>

namespace udl {

std::string figure(double value, const std::string& unit)
{
    if (!std::isfinite(value))
        return "-";
    if (unit == "W")
        return fmt::format("{:.4f} pW", value * 1e12);
    if (unit == "A")
        return fmt::format("{:.4f} pA", value * 1e12);
    if (unit == "F")
        return fmt::format("{:.4f} fF", value * 1e15);
    return fmt::format("{:.1f}%", 100 * value);
}

std::string checks_table(const std::vector<Item>& items)
{
    std::vector<std::vector<std::string>> rows{
        {"check", "cell", "corner", "state", "figure", "written", "measured", "error", "bound", "verdict"}};
    for (const Item& item : items) {
        std::string error = "-";
        if (std::isfinite(item.measured) && item.measured != 0 && !item.unit.empty())
            error = fmt::format("{:+.3f}%", 100 * (item.written - item.measured) / std::fabs(item.measured));
        // a failed run leaves its figures at zero
        auto shown = [&](double value) { return item.failed() && value == 0 ? "-" : figure(value, item.unit); };
        rows.push_back({item.check, item.cell.empty() ? "*" : item.cell, item.corner,
                        item.state.empty() ? "-" : item.state, item.what.empty() ? "-" : item.what,
                        shown(item.written), shown(item.measured), error,
                        !item.judged ? "-" : item.bound == 0 ? "exact" : figure(item.bound, item.unit),
                        item.judged ? (item.pass ? "pass" : "FAIL") : "-"});
    }

    std::vector<std::size_t> widths(rows.front().size(), 0);
    for (const auto& row : rows)
        for (std::size_t column = 0; column < row.size(); ++column)
            widths[column] = std::max(widths[column], row[column].size());

    // text left, figures right
    std::string text;
    for (const auto& row : rows) {
        std::string line;
        for (std::size_t column = 0; column < row.size(); ++column) {
            bool number = column >= 5 && column <= 8;
            std::string padding(widths[column] - row[column].size(), ' ');
            line += (column ? "  " : "") + (number ? padding + row[column] : row[column] + padding);
        }
        line.erase(line.find_last_not_of(' ') + 1);
        text += line + "\n";
    }
    return text;
}

std::vector<std::string> worst_errors(const std::vector<Item>& items)
{
    struct Worst {
        double share = -1;
        const Item* item = nullptr;
    };
    std::map<std::string, Worst> worst;
    for (const Item& item : items) {
        if (item.check != "playback" && item.check != "capacitance" && item.check != "sta")
            continue;
        if (!item.judged || !std::isfinite(item.written) || !std::isfinite(item.measured) || !(item.bound > 0))
            continue;
        double share = std::fabs(item.written - item.measured) / item.bound;
        Worst& entry = worst[item.check];
        // a tie keeps the first item
        if (share > entry.share)
            entry = {share, &item};
    }

    std::vector<std::string> lines;
    for (const auto& [check, entry] : worst) {
        const Item& item = *entry.item;
        double error = std::fabs(item.written - item.measured);
        double relative = item.measured != 0 ? error / std::fabs(item.measured) : 0;
        std::string place;
        for (const std::string* part : {&item.cell, &item.corner, &item.state, &item.what})
            if (!part->empty())
                place += (place.empty() ? "" : " ") + *part;
        lines.push_back(fmt::format("{} worst error: {}, {:.3f}% ({:.2f} of its bound) at {}", check,
                                    figure(error, item.unit), 100 * relative, entry.share, place));
    }
    return lines;
}

std::vector<std::string> corner_failures(const std::vector<Item>& items)
{
    struct Tally {
        int rows = 0, failed = 0;
        double share = -1;
        const Item* worst = nullptr;
    };
    std::vector<std::pair<std::string, std::string>> order;
    std::map<std::pair<std::string, std::string>, Tally> tallies;
    for (const Item& item : items) {
        if (!item.cell.empty() || !item.judged)
            continue;
        auto key = std::make_pair(item.corner, item.check);
        if (!tallies.count(key))
            order.push_back(key);
        Tally& tally = tallies[key];
        ++tally.rows;
        if (item.pass)
            continue;
        ++tally.failed;

        // unmeasured rows rank by their written figure
        double error = std::isfinite(item.measured) ? std::fabs(item.written - item.measured) : std::fabs(item.written);
        double share = item.bound > 0 && std::isfinite(error) ? error / item.bound
                                                              : std::numeric_limits<double>::infinity();
        if (share > tally.share)
            tally = {tally.rows, tally.failed, share, &item};
    }

    std::vector<std::string> lines;
    for (const auto& key : order) {
        const Tally& tally = tallies[key];
        if (tally.failed < 2)
            continue;
        lines.push_back(fmt::format("{} withheld by {}: {} of {} rows fail, worst {}", key.first, key.second,
                                    tally.failed, tally.rows, tally.worst->message));
    }
    return lines;
}

std::string text_columns(const std::vector<std::vector<std::string>>& rows, const std::string& indent)
{
    std::vector<std::size_t> widths;
    for (const auto& row : rows)
        for (std::size_t column = 0; column < row.size(); ++column) {
            if (widths.size() <= column)
                widths.push_back(0);
            widths[column] = std::max(widths[column], row[column].size());
        }
    std::string text;
    for (const auto& row : rows) {
        std::string line = indent;
        for (std::size_t column = 0; column < row.size(); ++column) {
            std::string padding(widths[column] - row[column].size(), ' ');
            line += (column ? "  " : "") + (column ? padding + row[column] : row[column] + padding);
        }
        line.erase(line.find_last_not_of(' ') + 1);
        text += line + "\n";
    }
    return text;
}

}
