// Fresh against aged Liberty
#include "liberty/compare.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>

#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

const std::vector<std::string> tableTypes = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

struct LibraryUnits {
    double timePs = 0;
    double loadPf = 0;
};

LibraryUnits readUnits(const LibertyGroup& library)
{
    const LibertySimpleAttribute* time = library.simple("time_unit");
    if (!time)
        throw FlowError(library.where() + ": library has no time_unit");
    const LibertyComplexAttribute* load = library.complex("capacitive_load_unit");
    if (!load)
        throw FlowError(library.where() + ": library has no capacitive_load_unit");

    std::string loadWhere = library.source + ":" + std::to_string(load->line) + ": capacitive_load_unit";
    if (load->values.size() != 2)
        throw FlowError(loadWhere + " needs a number and a unit");

    LibraryUnits units;
    units.timePs = timeUnitPs(time->value, library.source + ":" + std::to_string(time->line) + ": time_unit");
    units.loadPf = loadUnitPf(parseNumber(load->values[0], loadWhere), load->values[1], loadWhere);
    return units;
}

std::vector<double> readIndex(const LibertyGroup& table, const LibertyGroup& pattern, const std::string& name,
                              const std::string& what)
{
    const LibertyComplexAttribute* index = table.complex(name);
    if (!index)
        index = pattern.complex(name);
    if (!index)
        throw FlowError(table.where() + ": " + what + " has no " + name + ", nor has its template " + pattern.name());

    std::string joined;
    for (const std::string& part : index->values)
        joined += (joined.empty() ? "" : ",") + part;
    return parseNumberList(joined, table.source + ":" + std::to_string(index->line) + ": " + what + " " + name);
}

// Return a duplicate-free index of groups by their key
template <typename Key>
std::map<std::string, const LibertyGroup*> indexGroups(const std::vector<const LibertyGroup*>& groups, Key key,
                                                       const std::string& kind, const std::string& owner)
{
    std::map<std::string, const LibertyGroup*> index;
    for (const LibertyGroup* group : groups) {
        std::string name = key(*group);
        if (!index.emplace(name, group).second)
            throw FlowError(group->where() + ": " + owner + kind + " " + name + " is given twice");
    }
    return index;
}

// Fail when a group of one file is missing from the other, in either direction
void requireSameKeys(const std::map<std::string, const LibertyGroup*>& fresh,
                     const std::map<std::string, const LibertyGroup*>& aged, const std::string& freshPath,
                     const std::string& agedPath, const std::string& kind, const std::string& owner)
{
    for (const auto& [name, group] : fresh)
        if (!aged.count(name))
            throw FlowError(agedPath + ": " + owner + kind + " " + name + " is missing, but " + group->where() +
                            " has it");
    for (const auto& [name, group] : aged)
        if (!fresh.count(name))
            throw FlowError(freshPath + ": " + owner + kind + " " + name + " is missing, but " + group->where() +
                            " has it");
}

std::string arcLabel(const LibertyGroup& timing, const LibertyGroup& pin)
{
    const LibertySimpleAttribute* related = timing.simple("related_pin");
    if (!related)
        throw FlowError(timing.where() + ": timing group of pin " + pin.name() + " has no related_pin");

    // Name the sense where the related pin drives the output both ways, with a timing group of each
    std::string label = related->value + " to " + pin.name();
    size_t groups = 0;
    for (const LibertyGroup* other : pin.groups("timing")) {
        const LibertySimpleAttribute* otherRelated = other->simple("related_pin");
        groups += otherRelated && otherRelated->value == related->value;
    }
    const LibertySimpleAttribute* sense = timing.simple("timing_sense");
    if (groups > 1 && sense)
        label += " (" + sense->value + ")";
    if (const LibertySimpleAttribute* when = timing.simple("when"))
        label += " when " + when->value;
    const LibertySimpleAttribute* type = timing.simple("timing_type");
    if (type && type->value != "combinational")
        label += " (" + type->value + ")";
    return label;
}

std::vector<const LibertyGroup*> delayTables(const LibertyGroup& timing)
{
    std::vector<const LibertyGroup*> tables;
    for (const LibertyGroup& child : timing.children)
        if (std::find(tableTypes.begin(), tableTypes.end(), child.type) != tableTypes.end())
            tables.push_back(&child);
    return tables;
}

// Return the index of the value of greatest size; the first one wins a tie
size_t largestIndex(const std::vector<double>& values)
{
    size_t largest = 0;
    for (size_t i = 1; i < values.size(); ++i)
        if (std::fabs(values[i]) > std::fabs(values[largest]))
            largest = i;
    return largest;
}

void requireSameAxis(const std::vector<double>& fresh, const std::vector<double>& aged, const std::string& axis,
                     const TimingTable& freshTable, const TimingTable& agedTable, const std::string& what)
{
    std::string message = agedTable.where + ": " + what + " " + axis + " axis differs from " + freshTable.where;
    if (fresh.size() != aged.size())
        throw FlowError(message + " (" + std::to_string(aged.size()) + " points against " +
                        std::to_string(fresh.size()) + ")");
    for (size_t i = 0; i < fresh.size(); ++i)
        if (fresh[i] != aged[i])
            throw FlowError(message + " (point " + std::to_string(i + 1) + ": " + formatNumber(aged[i]) +
                            " against " + formatNumber(fresh[i]) + ")");
}

std::string escapeXml(const std::string& text)
{
    std::string escaped;
    for (char c : text) {
        if (c == '&')
            escaped += "&amp;";
        else if (c == '<')
            escaped += "&lt;";
        else if (c == '>')
            escaped += "&gt;";
        else if (c == '"')
            escaped += "&quot;";
        else
            escaped += c;
    }
    return escaped;
}

// Return a tick step of 1, 2 or 5 times a power of ten that cuts the span into about six parts
double tickStep(double span)
{
    double rough = span / 6;
    double power = std::pow(10.0, std::floor(std::log10(rough)));
    for (double factor : {1.0, 2.0, 5.0})
        if (factor * power >= rough)
            return factor * power;
    return 10 * power;
}

std::string shortCell(const std::string& cell)
{
    size_t separator = cell.find("__");
    return separator == std::string::npos ? cell : cell.substr(separator + 2);
}

}  // namespace

double median(std::vector<double> values, const std::string& what)
{
    if (values.empty())
        throw FlowError(what + ": median of no values");
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    if (values.size() % 2)
        return values[middle];
    return (values[middle - 1] + values[middle]) / 2;
}

double timeUnitPs(const std::string& unit, const std::string& what)
{
    std::string text = lower(trim(unit));
    size_t letters = 0;
    while (letters < text.size() && !std::isalpha(static_cast<unsigned char>(text[letters])))
        ++letters;
    std::string suffix = text.substr(letters);

    double scale = 0;
    if (suffix == "ps")
        scale = 1;
    else if (suffix == "ns")
        scale = 1e3;
    else if (suffix == "us")
        scale = 1e6;
    else
        throw FlowError(what + ": '" + unit + "' is not a time unit in ps, ns or us");
    return parseNumber(text.substr(0, letters), what) * scale;
}

double loadUnitPf(double scale, const std::string& unit, const std::string& what)
{
    std::string text = lower(trim(unit));
    if (text == "ff")
        return scale * 1e-3;
    if (text == "pf")
        return scale;
    if (text == "nf")
        return scale * 1e3;
    throw FlowError(what + ": '" + unit + "' is not a capacitance unit in ff, pf or nf");
}

TimingTable readTimingTable(const LibertyGroup& library, const LibertyGroup& table, const std::string& what)
{
    LibraryUnits units = readUnits(library);

    // Find the template and its variable order
    const LibertyGroup* pattern = library.group("lu_table_template", table.name());
    if (!pattern)
        throw FlowError(table.where() + ": " + what + " uses template '" + table.name() +
                        "', which the library does not define");
    const LibertySimpleAttribute* first = pattern->simple("variable_1");
    const LibertySimpleAttribute* second = pattern->simple("variable_2");
    if (!first || !second)
        throw FlowError(pattern->where() + ": template " + pattern->name() + " of " + what +
                        " needs variable_1 and variable_2");

    bool slewFirst = first->value == "input_net_transition" && second->value == "total_output_net_capacitance";
    bool loadFirst = first->value == "total_output_net_capacitance" && second->value == "input_net_transition";
    if (!slewFirst && !loadFirst)
        throw FlowError(pattern->where() + ": template " + pattern->name() + " of " + what + " has axes " +
                        first->value + " and " + second->value + ", not input_net_transition and " +
                        "total_output_net_capacitance");

    // Read the axes and every row
    std::vector<double> rowAxis = readIndex(table, *pattern, "index_1", what);
    std::vector<double> columnAxis = readIndex(table, *pattern, "index_2", what);
    const LibertyComplexAttribute* values = table.complex("values");
    if (!values)
        throw FlowError(table.where() + ": " + what + " has no values");
    std::string valuesWhere = table.source + ":" + std::to_string(values->line) + ": " + what;
    if (values->values.size() != rowAxis.size())
        throw FlowError(valuesWhere + " has " + std::to_string(values->values.size()) + " values rows, index_1 has " +
                        std::to_string(rowAxis.size()) + " points");

    std::vector<std::vector<double>> rows;
    for (size_t i = 0; i < values->values.size(); ++i) {
        std::string rowWhat = valuesWhere + " values row " + std::to_string(i + 1);
        rows.push_back(parseNumberList(values->values[i], rowWhat));
        if (rows.back().size() != columnAxis.size())
            throw FlowError(rowWhat + " has " + std::to_string(rows.back().size()) + " entries, index_2 has " +
                            std::to_string(columnAxis.size()) + " points");
    }

    // Place slew first and scale to ns, pF and ps
    TimingTable result;
    result.where = table.where();
    result.slews = slewFirst ? rowAxis : columnAxis;
    result.loads = slewFirst ? columnAxis : rowAxis;
    for (double& slew : result.slews)
        slew *= units.timePs / 1e3;
    for (double& load : result.loads)
        load *= units.loadPf;
    result.values.assign(result.slews.size(), std::vector<double>(result.loads.size()));
    for (size_t i = 0; i < rows.size(); ++i)
        for (size_t j = 0; j < rows[i].size(); ++j)
            (slewFirst ? result.values[i][j] : result.values[j][i]) = rows[i][j] * units.timePs;
    return result;
}

TableChange compareTables(const TimingTable& fresh, const TimingTable& aged, const std::string& what)
{
    requireSameAxis(fresh.slews, aged.slews, "slew", fresh, aged, what);
    requireSameAxis(fresh.loads, aged.loads, "load", fresh, aged, what);

    // Collect the change at every point
    std::vector<double> changes, percents, percentSlews, percentLoads;
    for (size_t i = 0; i < fresh.slews.size(); ++i) {
        for (size_t j = 0; j < fresh.loads.size(); ++j) {
            double base = fresh.values[i][j];
            double change = aged.values[i][j] - base;
            changes.push_back(change);
            if (std::fabs(base) <= nearZeroPs)
                continue;
            percents.push_back(100 * change / std::fabs(base));
            percentSlews.push_back(fresh.slews[i]);
            percentLoads.push_back(fresh.loads[j]);
        }
    }

    TableChange result;
    result.points = changes.size();
    result.nearZero = changes.size() - percents.size();
    result.medianPs = median(changes, what);
    result.largestPs = changes[largestIndex(changes)];
    if (percents.empty())
        return result;

    size_t largest = largestIndex(percents);
    result.hasPercent = true;
    result.medianPercent = median(percents, what);
    result.largestPercent = percents[largest];
    result.largestSlew = percentSlews[largest];
    result.largestLoad = percentLoads[largest];
    return result;
}

LibraryComparison compareLibraries(const std::string& freshPath, const std::vector<std::string>& agedPaths,
                                   const std::vector<std::string>& names)
{
    if (agedPaths.empty())
        throw FlowError("compare " + freshPath + ": no aged library given");
    if (names.size() != agedPaths.size())
        throw FlowError("compare " + freshPath + ": " + std::to_string(agedPaths.size()) + " aged libraries but " +
                        std::to_string(names.size()) + " names");
    std::set<std::string> seen;
    for (const std::string& name : names)
        if (name.empty() || !seen.insert(name).second)
            throw FlowError("compare " + freshPath + ": aged name '" + name + "' is empty or given twice");

    LibertyGroup fresh = readLiberty(freshPath);
    std::vector<LibertyGroup> aged;
    for (const std::string& path : agedPaths)
        aged.push_back(readLiberty(path));

    // Require the same units throughout
    LibraryUnits freshUnits = readUnits(fresh);
    for (size_t k = 0; k < aged.size(); ++k) {
        LibraryUnits agedUnits = readUnits(aged[k]);
        if (agedUnits.timePs != freshUnits.timePs || agedUnits.loadPf != freshUnits.loadPf)
            throw FlowError(agedPaths[k] + ": time_unit or capacitive_load_unit differs from " + freshPath);
    }

    LibraryComparison comparison;
    comparison.freshPath = freshPath;
    comparison.agedPaths = agedPaths;
    comparison.names = names;

    auto byName = [](const LibertyGroup& group) { return group.name(); };
    auto byType = [](const LibertyGroup& group) { return group.type; };
    auto freshCells = indexGroups(fresh.groups("cell"), byName, "cell", "");
    for (size_t k = 0; k < aged.size(); ++k)
        requireSameKeys(freshCells, indexGroups(aged[k].groups("cell"), byName, "cell", ""), freshPath, agedPaths[k],
                        "cell", "");

    // Walk the fresh file in its own order
    for (const LibertyGroup* cell : fresh.groups("cell")) {
        std::string cellItem = "cell " + cell->name() + " ";
        auto freshPins = indexGroups(cell->groups("pin"), byName, "pin", cellItem);
        std::vector<std::map<std::string, const LibertyGroup*>> agedPins;
        for (size_t k = 0; k < aged.size(); ++k) {
            agedPins.push_back(indexGroups(aged[k].group("cell", cell->name())->groups("pin"), byName, "pin", cellItem));
            requireSameKeys(freshPins, agedPins[k], freshPath, agedPaths[k], "pin", cellItem);
        }

        for (const LibertyGroup* pin : cell->groups("pin")) {
            std::string pinItem = cellItem + "pin " + pin->name() + " ";
            auto byArc = [&pin](const LibertyGroup& group) { return arcLabel(group, *pin); };
            auto freshArcs = indexGroups(pin->groups("timing"), byArc, "arc", pinItem);
            std::vector<std::map<std::string, const LibertyGroup*>> agedArcs;
            std::set<std::string> leftOut;
            for (size_t k = 0; k < aged.size(); ++k) {
                const LibertyGroup* agedPin = agedPins[k].at(pin->name());
                auto byAgedArc = [agedPin](const LibertyGroup& group) { return arcLabel(group, *agedPin); };
                agedArcs.push_back(indexGroups(agedPin->groups("timing"), byAgedArc, "arc", pinItem));

                // List an arc that either library left out, and compare it nowhere
                for (const auto& [arc, group] : freshArcs)
                    if (!agedArcs[k].count(arc)) {
                        comparison.leftOut.push_back({cell->name(), arc, agedPaths[k]});
                        leftOut.insert(arc);
                    }
                for (const auto& [arc, group] : agedArcs[k])
                    if (!freshArcs.count(arc))
                        comparison.leftOut.push_back({cell->name(), arc, freshPath});
            }

            for (const LibertyGroup* timing : pin->groups("timing")) {
                std::string arc = arcLabel(*timing, *pin);
                if (leftOut.count(arc))
                    continue;
                std::string arcItem = pinItem + "arc " + arc + " ";
                auto freshTables = indexGroups(delayTables(*timing), byType, "table", arcItem);
                std::vector<std::map<std::string, const LibertyGroup*>> agedTables;
                for (size_t k = 0; k < aged.size(); ++k) {
                    agedTables.push_back(indexGroups(delayTables(*agedArcs[k].at(arc)), byType, "table", arcItem));
                    requireSameKeys(freshTables, agedTables[k], freshPath, agedPaths[k], "table", arcItem);
                }

                for (const LibertyGroup* table : delayTables(*timing)) {
                    std::string what = arcItem + table->type;
                    TimingTable freshTable = readTimingTable(fresh, *table, what);

                    TableComparison row;
                    row.cell = cell->name();
                    row.pin = pin->name();
                    row.relatedPin = timing->simple("related_pin")->value;
                    row.arc = arc;
                    row.table = table->type;
                    for (size_t k = 0; k < aged.size(); ++k) {
                        TimingTable agedTable = readTimingTable(aged[k], *agedTables[k].at(table->type), what);
                        row.corners.push_back(compareTables(freshTable, agedTable, what));
                    }
                    comparison.tables.push_back(row);
                }
            }
        }
    }

    if (comparison.tables.empty())
        throw FlowError(freshPath + ": no cell_rise, cell_fall, rise_transition or fall_transition table to compare");
    return comparison;
}

std::string comparisonMarkdown(const LibraryComparison& comparison, const std::string& library,
                               const std::string& command, const std::string& chart)
{
    size_t nearZero = 0, points = 0;
    for (const TableComparison& row : comparison.tables) {
        nearZero += row.corners.front().nearZero;
        points += row.corners.front().points;
    }

    std::ostringstream text;
    text << "# Ageing delay change of " << library << "\n\n"
         << "This report shows, for every delay and transition table of " << library
         << ", how far each aged library moves from the fresh one at every slew and load point of the table.\n"
         << "It was written by `" << command << "` from the fresh library `" << comparison.freshPath << "`";
    for (size_t k = 0; k < comparison.agedPaths.size(); ++k)
        text << (k + 1 == comparison.agedPaths.size() && k > 0 ? " and " : ", ") << "the " << comparison.names[k]
             << " library `" << comparison.agedPaths[k] << "`";
    text << ". The chart `" << chart << "` beside it plots the median percent change of every table.\n\n";

    text << "## Figures\n\n"
         << "A change is the aged value minus the fresh value at the same index point, so a positive change means "
         << "a slower cell or a slower edge. A percent change divides the change by the size of the fresh value. "
         << "Largest is the change of greatest size, with its sign, and the point column gives the slew (ns) and "
         << "load (pF) of the largest percent change.\n\n"
         << "Points whose fresh value lies within " << formatFixed(nearZeroPs, 0)
         << " ps of zero are left out of the percent figures, because the percent of a near-zero delay means "
         << "nothing. They still count in the ps figures. The near-zero column counts them, " << nearZero << " of "
         << points << " points in this library. A largest percent far above the median usually sits where the "
         << "fresh value is only a little more than 1 ps from zero, as where a strong cell's fall delay crosses zero "
         << "at slow input slews, and the ps columns then give the size of the change.";
    if (!comparison.leftOut.empty()) {
        text << "\n\nThese arcs are left out of one library, so their tables are compared in none:\n";
        for (const ArcLeftOut& arc : comparison.leftOut)
            text << "\n- " << arc.cell << " " << arc.arc << ", not in `" << arc.missingFrom << "`";
    }
    text << "\n\n| Cell | Arc | Table | Points | Near zero |";
    for (const std::string& name : comparison.names)
        text << " " << name << " median (%) | " << name << " largest (%) | " << name << " point (ns, pF) | " << name
             << " median (ps) | " << name << " largest (ps) |";
    text << "\n|---|---|---|---:|---:|";
    for (size_t k = 0; k < comparison.names.size(); ++k)
        text << "---:|---:|---|---:|---:|";
    text << "\n";

    for (const TableComparison& row : comparison.tables) {
        text << "| " << row.cell << " | " << row.arc << " | " << row.table << " | " << row.corners.front().points
             << " | " << row.corners.front().nearZero << " |";
        for (const TableChange& change : row.corners) {
            if (change.hasPercent)
                text << " " << formatFixed(change.medianPercent, 2) << " | " << formatFixed(change.largestPercent, 2) << " | "
                     << formatNumber(change.largestSlew, 4) << ", " << formatNumber(change.largestLoad, 4) << " |";
            else
                text << " none | none | none |";
            text << " " << formatFixed(change.medianPs, 2) << " | " << formatFixed(change.largestPs, 2) << " |";
        }
        text << "\n";
    }
    return text.str();
}

std::string comparisonSvg(const LibraryComparison& comparison, const std::string& library)
{
    const std::vector<std::string> colours = {"#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b"};
    const double width = 980, labelWidth = 300, right = 40, top = 84, bottom = 64;
    const double barHeight = 11, barGap = 2, groupGap = 12;
    const double plotLeft = labelWidth + 40, plotRight = width - right;
    size_t corners = comparison.names.size();
    double groupHeight = corners * (barHeight + barGap) - barGap;
    double plotHeight = comparison.tables.size() * (groupHeight + groupGap) + groupGap;
    double height = top + plotHeight + bottom;

    // Span the axis over every median and zero
    double least = 0, greatest = 0;
    for (const TableComparison& row : comparison.tables)
        for (const TableChange& change : row.corners)
            if (change.hasPercent) {
                least = std::min(least, change.medianPercent);
                greatest = std::max(greatest, change.medianPercent);
            }
    if (greatest - least <= 0)
        greatest = 1;
    double step = tickStep(greatest - least);
    double axisLow = std::floor(least / step) * step;
    double axisHigh = std::ceil(greatest / step) * step;
    auto xOf = [&](double value) { return plotLeft + (value - axisLow) / (axisHigh - axisLow) * (plotRight - plotLeft); };

    // Widen the axis until every bar label fits inside the frame
    const double labelRoom = 36;
    while (xOf(greatest) + labelRoom > plotRight)
        axisHigh += step;
    while (least < 0 && xOf(least) - labelRoom < plotLeft)
        axisLow -= step;

    std::ostringstream svg;
    svg << "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"" << width << "\" height=\"" << formatFixed(height, 0)
        << "\" viewBox=\"0 0 " << width << " " << formatFixed(height, 0) << "\" font-family=\"sans-serif\" font-size=\"12\">\n"
        << "<rect width=\"100%\" height=\"100%\" fill=\"white\"/>\n"
        << "<text x=\"" << width / 2 << "\" y=\"24\" text-anchor=\"middle\" font-size=\"16\">"
        << escapeXml("Median delay change from fresh, " + library) << "</text>\n";

    // Draw the legend
    double legendX = plotLeft;
    for (size_t k = 0; k < corners; ++k) {
        svg << "<rect x=\"" << formatFixed(legendX, 1) << "\" y=\"44\" width=\"14\" height=\"14\" fill=\""
            << colours[k % colours.size()] << "\"/>\n"
            << "<text x=\"" << formatFixed(legendX + 20, 1) << "\" y=\"56\">" << escapeXml(comparison.names[k]) << "</text>\n";
        legendX += 40 + 8 * comparison.names[k].size();
    }

    // Draw the grid and tick labels
    for (double tick = axisLow; tick <= axisHigh + step / 2; tick += step) {
        double x = xOf(tick);
        bool zero = std::fabs(tick) < step / 2;
        svg << "<line x1=\"" << formatFixed(x, 1) << "\" y1=\"" << top << "\" x2=\"" << formatFixed(x, 1) << "\" y2=\""
            << formatFixed(top + plotHeight, 1) << "\" stroke=\"" << (zero ? "#000000" : "#dddddd") << "\"/>\n"
            << "<text x=\"" << formatFixed(x, 1) << "\" y=\"" << formatFixed(top + plotHeight + 18, 1)
            << "\" text-anchor=\"middle\">" << formatNumber(zero ? 0.0 : tick, 4) << "</text>\n";
    }
    svg << "<rect x=\"" << plotLeft << "\" y=\"" << top << "\" width=\"" << plotRight - plotLeft << "\" height=\""
        << formatFixed(plotHeight, 1) << "\" fill=\"none\" stroke=\"#000000\"/>\n"
        << "<text x=\"" << formatFixed((plotLeft + plotRight) / 2, 1) << "\" y=\"" << formatFixed(height - 16, 1)
        << "\" text-anchor=\"middle\">Median change of the aged table from the fresh one (%)</text>\n"
        << "<text transform=\"translate(16 " << formatFixed(top + plotHeight / 2, 1)
        << ") rotate(-90)\" text-anchor=\"middle\">Cell, arc and table</text>\n";

    // Draw one group of bars a table
    double y = top + groupGap;
    std::string previousCell;
    for (const TableComparison& row : comparison.tables) {
        if (!previousCell.empty() && row.cell != previousCell)
            svg << "<line x1=\"24\" y1=\"" << formatFixed(y - groupGap / 2, 1) << "\" x2=\"" << plotRight << "\" y2=\""
                << formatFixed(y - groupGap / 2, 1) << "\" stroke=\"#888888\" stroke-dasharray=\"4 3\"/>\n";
        previousCell = row.cell;

        svg << "<text x=\"" << plotLeft - 8 << "\" y=\"" << formatFixed(y + groupHeight / 2 + 4, 1)
            << "\" text-anchor=\"end\">" << escapeXml(shortCell(row.cell) + " " + row.arc + " " + row.table)
            << "</text>\n";
        for (size_t k = 0; k < corners; ++k) {
            const TableChange& change = row.corners[k];
            double barTop = y + k * (barHeight + barGap);
            if (!change.hasPercent) {
                svg << "<text x=\"" << formatFixed(xOf(0) + 4, 1) << "\" y=\"" << formatFixed(barTop + barHeight - 2, 1)
                    << "\" font-size=\"10\">n/a</text>\n";
                continue;
            }
            double from = xOf(std::min(0.0, change.medianPercent));
            double to = xOf(std::max(0.0, change.medianPercent));
            bool positive = change.medianPercent >= 0;
            svg << "<rect x=\"" << formatFixed(from, 2) << "\" y=\"" << formatFixed(barTop, 1) << "\" width=\""
                << formatFixed(std::max(to - from, 0.5), 2) << "\" height=\"" << barHeight << "\" fill=\""
                << colours[k % colours.size()] << "\"/>\n"
                << "<text x=\"" << formatFixed(positive ? to + 4 : from - 4, 1) << "\" y=\""
                << formatFixed(barTop + barHeight - 2, 1) << "\" font-size=\"10\" text-anchor=\""
                << (positive ? "start" : "end") << "\">" << formatFixed(change.medianPercent, 2) << "</text>\n";
        }
        y += groupHeight + groupGap;
    }
    svg << "</svg>\n";
    return svg.str();
}

}  // namespace idle
