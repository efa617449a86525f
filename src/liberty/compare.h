// Fresh against aged Liberty
#pragma once

#include <string>
#include <vector>

#include "liberty/reader.h"

namespace idle {

// Fresh values within this distance of zero are left out of the percent figures.
constexpr double nearZeroPs = 1.0;

// One delay or transition table on its slew and load axes, whatever the template's variable order.
struct TimingTable {
    std::vector<double> slews;                // ns
    std::vector<double> loads;                // pF
    std::vector<std::vector<double>> values;  // ps, values[slew][load]
    std::string where;                        // path:line of the table group
};

// Figures of one aged table against its fresh table.
struct TableChange {
    size_t points = 0;
    size_t nearZero = 0;       // fresh value within nearZeroPs of zero
    bool hasPercent = false;   // false when every point is near zero
    double medianPercent = 0;  // change over the size of the fresh value
    double largestPercent = 0; // the percent change of greatest size, signed
    double largestSlew = 0;    // ns, at the largest percent change
    double largestLoad = 0;    // pF, at the largest percent change
    double medianPs = 0;
    double largestPs = 0;      // the change of greatest size, signed
};

struct TableComparison {
    std::string cell;
    std::string pin;
    std::string relatedPin;
    std::string arc;    // "A to Y", with the when condition or timing type where one is given
    std::string table;  // cell_rise, cell_fall, rise_transition or fall_transition
    std::vector<TableChange> corners;  // one an aged file, in the order given
};

// An arc that one library holds and another left out.
struct ArcLeftOut {
    std::string cell, arc;
    std::string missingFrom;  // the path of the library without it
};

struct LibraryComparison {
    std::string freshPath;
    std::vector<std::string> agedPaths;
    std::vector<std::string> names;  // one an aged file, such as random
    std::vector<TableComparison> tables;
    std::vector<ArcLeftOut> leftOut;
};

// Median of a list; an even count takes the mean of the two middle values. An empty list is an error.
double median(std::vector<double> values, const std::string& what);

// Scale of a time_unit such as "1ns" to ps, and of a capacitive_load_unit to pF; what names the item in errors.
double timeUnitPs(const std::string& unit, const std::string& what);
double loadUnitPf(double scale, const std::string& unit, const std::string& what);

// Reads one table of a library, resolving its axes through the library's lu_table_template.
TimingTable readTimingTable(const LibertyGroup& library, const LibertyGroup& table, const std::string& what);

// Pairs fresh and aged points by index; the axes must agree exactly.
TableChange compareTables(const TimingTable& fresh, const TimingTable& aged, const std::string& what);

// Compares every cell, pin, arc and table of the fresh library with each aged library. An arc that a library
// left out (the liberty step names it) is listed and compared in none; any other missing item is an error.
LibraryComparison compareLibraries(const std::string& freshPath, const std::vector<std::string>& agedPaths,
                                   const std::vector<std::string>& names);

// Markdown report and SVG bar chart of the median percent change; command names what wrote them.
std::string comparisonMarkdown(const LibraryComparison& comparison, const std::string& library,
                               const std::string& command, const std::string& chart);
std::string comparisonSvg(const LibraryComparison& comparison, const std::string& library);

}  // namespace idle
