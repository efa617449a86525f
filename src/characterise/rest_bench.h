// Written timing tables against cells whose related pin has rested
#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "characterise/characterise.h"
#include "liberty/compare.h"
#include "liberty/reader.h"
#include "netlist/netlist.h"
#include "spice/runs.h"

namespace idle {

// How long the related pin rests before its measured edge. The rest runs from the end of the opposite
// ramp to the start of the measured one; a rest from DC has no earlier edge at all.
struct Rest {
    std::string name;     // edge, dc or 1us
    bool fromDc = false;  // the pin holds its level from the operating point
    double seconds = 0;   // s, unused from DC
};

// The characterisation's own history: the opposite edge one workload period (setup.settle) earlier.
Rest edgeRest(const CharacteriseSetup& setup);
Rest dcRest();
Rest microsecondRest();

// One slew and load where an edge of a timing group is benched, and the rests it is benched after.
struct BenchPoint {
    std::string name;  // P1, P2 or the name of a --point
    GridPoint at;      // ns, pF in Liberty units
    std::vector<Rest> rests;
};

// P1 at the means of slews 1 and 2 and of loads 0 and 1, P2 at the means of the last two slews and loads.
// A table with fewer than 3 slews or 2 loads throws FlowError naming `what`.
std::vector<BenchPoint> offGridPoints(const TimingTable& table, const std::vector<Rest>& rests, const std::string& what);

// A --point NAME=CELL:PIN:OUTPUT:EDGE:SLEW:LOAD, EDGE the output's (rise or fall), SLEW in ns and LOAD in pF.
struct PointRequest {
    std::string name, cell, relatedPin, outputPin;
    bool outputRises = false;
    double slew = 0, load = 0;
};

// Garbled text, a name that is no plain word or that a figure of its own already takes, and a slew or load
// that is not a positive number throw FlowError quoting the text.
PointRequest parsePointRequest(const std::string& text);

// Throws FlowError naming the point and the table when the point lies outside the table's axes.
void checkInsideAxes(const TimingTable& table, const GridPoint& point, const std::string& what);

// Liberty's bilinear value of a table at a point, in ps.
double tableValue(const TimingTable& table, const GridPoint& point);

// The delay and slew tables of one output edge of a timing group in a written Liberty.
struct EdgeTables {
    TimingTable delay, transition;
    std::string delayName, transitionName;  // cell_rise and rise_transition, or cell_fall and fall_transition
};

// Finds the timing group of `group` (related pin, sense and when) on its output pin of the cell; a missing
// cell, pin, group or table, or a repeated one, throws FlowError naming `path`.
EdgeTables edgeTables(const LibertyGroup& library, const std::string& path, const std::string& cell, const ArcGroup& group,
                      bool outputRises);

// Start of the measured ramp (s) after a rest.
double measuredStart(const CharacteriseSetup& setup, const Rest& rest);

// PWL of the related pin: the opposite edge with the previous ramp, the rest, then the measured ramp.
std::string restPwl(const CharacteriseSetup& setup, const ArcCase& arcCase, const Rest& rest, double ramp);

// Two continuous transients a point, in turn, each from the operating point and without .ic: the first at
// steps of a fortieth of the measured ramp finds the output edge, and the measured one steps a fortieth of
// the faster of the two edges at most (never below 0.05 ps), as the characterisation's fine run does. With a
// header, the deck includes it in place of the setup's models and their .temp.
std::string restDeck(const CharacteriseSetup& setup, const ArcCase& arcCase, const std::vector<GridPoint>& points,
                     const Rest& rest, const std::string& header = "");

// Reads the "point K DELAY SLEW" lines of a bench run (s), into ns with the slew divided by the derate; a
// missing, repeated or garbled line throws FlowError naming the run folder.
std::vector<PointResult> readRestLog(const std::string& log, size_t count, double slewDerate, const std::string& folder);

// The case with the largest delay, the first of equals; an empty list throws FlowError.
size_t slowestCase(const std::vector<PointResult>& cases);

// |table - run| over the larger of arcBoundPercent of |run| and arcBoundFloor, both values in ps.
double boundShare(double table, double run);

// One table of one edge at one point after one rest.
struct RestComparison {
    std::string cell;     // full name
    bool stack = false;   // a stack cell
    std::string arc;      // C to Y negative_unate, with its when where the group states one
    std::string table;    // cell_fall, fall_transition
    std::string point;    // P1, P2 or a --point name
    GridPoint at;
    std::string rest;
    double tableValue = 0, runValue = 0;  // ps
    std::string folder;   // run folder of the slowest case

    double error() const { return tableValue - runValue; }
    double percent() const { return 100 * error() / runValue; }
    double share() const { return boundShare(tableValue, runValue); }
};

// The worst share of the comparisons that `keep` takes, or none when it takes none.
template <typename Keep>
std::optional<double> worstShare(const std::vector<RestComparison>& comparisons, Keep keep)
{
    std::optional<double> worst;
    for (const RestComparison& comparison : comparisons)
        if (keep(comparison) && (!worst || comparison.share() > *worst))
            worst = comparison.share();
    return worst;
}

// The sign-off figures: stack_share and plain_share where that class has a comparison, comparisons, and
// NAME_share for each requested point. A requested point without a comparison throws FlowError.
std::vector<std::pair<std::string, double>> restFigures(const std::vector<RestComparison>& comparisons,
                                                        const std::vector<std::string>& pointNames);

// One human line of a comparison.
std::string comparisonLine(const RestComparison& comparison);

// Markdown report of the bench, with the command line that ran it.
std::string restReport(const std::vector<RestComparison>& comparisons, const std::string& command,
                       const std::string& library, const std::string& corner);

// One timing group's edge with its cases, tables and points.
struct EdgePlan {
    ArcGroup group;
    bool outputRises = false;
    std::vector<ArcCase> cases;  // the cases of the group with this output edge
    EdgeTables tables;
    std::vector<BenchPoint> points;
};

// A cell's setup and every edge to bench.
struct CellPlan {
    CharacteriseSetup setup;
    std::vector<std::string> stackNodes;
    std::vector<EdgePlan> edges;
    std::vector<ArcGroup> leftOut;             // groups that the written Liberty lacks, as the liberty step leaves
    std::vector<std::string> leftOutRequests;  // out an arc that misses its bound; not benched, and no figure
};

// The edges of every timing group of a cell, their tables from the written Liberty, P1 and P2 after the
// edge and dc rests, and each request of this cell (by full name) on its edge after the edge, dc and 1us
// rests. A group that the Liberty lacks goes to leftOut, with the requests on it. A request for a pin,
// output or edge that no group has, or outside the axes, throws FlowError naming it.
CellPlan planCell(const CharacteriseSetup& setup, const CellNetlist& netlist, const LibertyGroup& library,
                  const std::string& libertyPath, const std::vector<PointRequest>& requests);

// The --point names that get a figure: all but those on an arc that the library left out, whose rows then fail
// for want of a figure while the others stand.
std::vector<std::string> judgedPoints(const std::vector<std::string>& names, const std::vector<CellPlan>& plans);

// A deck of one case after one rest, and which of the edge's points it holds.
struct RestJob {
    SpiceJob job;
    size_t edge = 0, caseIndex = 0;
    std::string rest;
    std::vector<size_t> points;  // indices into the edge's points, in deck order
};

// One deck for every case and rest of a plan, each in its own folder RUNFOLDER/CASE/REST.
std::vector<RestJob> restJobs(const CellPlan& plan, const std::string& header);

// Reads every log and compares the slowest case of each edge, point and rest with both tables. A missing or
// garbled measurement throws FlowError naming the run folder.
std::vector<RestComparison> compareRests(const CellPlan& plan, const std::vector<RestJob>& jobs,
                                         const std::vector<std::string>& logs);

}  // namespace idle
