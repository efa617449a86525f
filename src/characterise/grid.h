// Index grids of the characterised tables
#pragma once

#include <algorithm>
#include <cmath>
#include <map>
#include <string>
#include <vector>

namespace idle {

// Bound of the specification on delays and slews, 5% of the value or 2 ps, whichever is larger
constexpr double arcBoundPercent = 5.0;
constexpr double arcBoundFloor = 0.002;  // ns

// The bound of a delay or slew, in the value's own unit of ns
inline double arcBound(double value)
{
    return std::max(arcBoundPercent / 100 * std::fabs(value), arcBoundFloor);
}

// Wider bound of the arcs of a cell with a series stack, as a factor on the bound above. Such a table holds
// the cell after the related pin's recent edge and from the DC point at once, and the two differ by up to
// the figures in the README's Method.
constexpr double stackBoundFactor = 2.0;

struct IndexGrid {
    std::vector<double> slews;  // ns
    std::vector<double> loads;  // pF
};

// config/grids/LIB.toml: one [CELL] table a cell with slews and loads lists.
std::map<std::string, IndexGrid> readGrids(const std::string& path);
void writeGrids(const std::string& path, const std::map<std::string, IndexGrid>& grids, const std::string& generator);

// Bilinear error of a table at the midpoints of its intervals, and which intervals need a point.
struct Refinement {
    std::vector<bool> slewIntervals;  // true: add the geometric midpoint of this slew interval
    std::vector<bool> loadIntervals;
};

// Tables on the kit grid and probes at the arithmetic midpoint of each slew interval (at every load),
// of each load interval (at every slew) and of each cell; every value in ns. An interval gains a point
// when a probe on it misses bilinear interpolation by more than half the bound (the larger of
// `percent` of the probe and `floor` ns, halved).
Refinement refine(const std::vector<std::vector<double>>& grid,
                  const std::vector<std::vector<double>>& slewProbes,   // [interval][load]
                  const std::vector<std::vector<double>>& loadProbes,   // [slew][interval]
                  const std::vector<std::vector<double>>& cellProbes,   // [slew interval][load interval]
                  double percent, double floor);

// Adds geometric midpoints where the refinement asks for them.
IndexGrid refinedGrid(const IndexGrid& grid, const Refinement& refinement);

// Arithmetic midpoints of consecutive axis values.
std::vector<double> midpoints(const std::vector<double>& axis);

// One slew and load of a delay run, in ns and pF.
struct GridPoint {
    double slew = 0, load = 0;
};

// The points of one refinement round: the grid, then the slew, load and cell probes, each slew by slew.
std::vector<GridPoint> probePoints(const IndexGrid& grid);

// One measured quantity at the points of probePoints, split back into the table and its three kinds of probe.
struct ProbeTables {
    std::vector<std::vector<double>> table;
    std::vector<std::vector<double>> slewProbes;  // [interval][load]
    std::vector<std::vector<double>> loadProbes;  // [slew][interval]
    std::vector<std::vector<double>> cellProbes;  // [slew interval][load interval]
};
ProbeTables probeTables(const IndexGrid& grid, const std::vector<double>& values);

// Refines on every list (one a case and quantity, in the order of probePoints) and marks each interval
// that any of them needs.
Refinement refineAll(const IndexGrid& grid, const std::vector<std::vector<double>>& lists, double percent, double floor);

// Whether a round asks for no new point.
bool settled(const Refinement& refinement);

}  // namespace idle
