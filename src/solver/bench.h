// Solver bench against ngspice
#pragma once

#include <map>
#include <string>
#include <vector>

#include "netlist/netlist.h"
#include "solver/solver.h"
#include "spice/raw.h"
#include "workload/vectors.h"

namespace idle {

// A window of a workload: vectors first to last, counted from 1
struct BenchWindow {
    std::string workload;  // random or sleep
    size_t first = 0, last = 0;
};

// The windows of the architecture: vectors 1 to 100 of random and 801 to 900 of sleep.
std::vector<BenchWindow> benchWindows();

// The inputs of a window: every pin at the first vector's level from time 0, and a ramp of the stream's
// ramp time at the start of every later vector that changes it, the k-th pin of the stream `stagger`
// times k later. `end` is the window's end, the last vector's period included. A window outside the
// stream, or a stagger that moves an edge past its period, throws FlowError.
std::map<std::string, Waveform> windowInputs(const VectorStream& stream, const BenchWindow& window, double vdd,
                                             double stagger, double& end);

// The stagger of the bench: ngspice 45 stops with "timestep too small" where one pin of hdll nand3_1 falls
// as another rises at the same instant (vector 37 of random, A and B), and runs through with the second
// edge 0.5 ps later. Solver and ngspice take the same staggered inputs.
constexpr double kBenchStagger = 0.5e-12;  // s

// Four times the largest input pin capacitance of a cell in a Liberty file (F). A missing cell, pin or
// capacitance throws FlowError naming the file.
double fanoutLoad(const std::string& liberty, const std::string& cell);

// The time average of a stress waveform clipped to 0 to vdd, divided by vdd: trapezoidal on the samples.
// Fewer than two samples, or times that do not rise, throw FlowError.
double stressFraction(const std::vector<double>& times, const std::vector<double>& stress, double vdd);

// The largest difference between two sets of node waveforms at the reference's times, and where
struct NodeDifference {
    double volts = 0;
    double time = 0;
    std::string node;
};

// reference[k] holds node k at times[p]; the solver's voltage comes from its points, linear between
// them. The first of equal differences wins; a NaN counts as the largest.
NodeDifference worstNodeDifference(const std::vector<SolverPoint>& points, const std::vector<int>& nodes,
                                   const std::vector<std::string>& names, const std::vector<double>& times,
                                   const std::vector<std::vector<double>>& reference);

// The transistor whose stress fractions differ most between the solver (ours) and the reference (theirs),
// and by how much. The first of equal differences wins; a NaN counts as the largest. Lists of unequal
// length, or none, throw FlowError.
struct StressDifference {
    double fraction = 0;
    std::string transistor;
};
StressDifference worstStressDifference(const std::vector<std::string>& transistors, const std::vector<double>& ours,
                                       const std::vector<double>& theirs);

// The voltage of one node of a solver run at a time, linear between accepted points.
double solverVoltage(const std::vector<SolverPoint>& points, int node, double time);

// The instance ports of a cell in an ngspice deck: VPWR and VPB on vdd, VGND and VNB on 0, the rest by name.
std::string cellPorts(const CellNetlist& cell);

// The ngspice deck that the bench compares with: the cell of `netlist` (its .subckt file) as Xdut, the
// same inputs as PWL sources and the load on every output, at a 0.5 ps maximum step, writing every free
// node of the circuit to benchReferenceFile in the run folder. `probes` gets each free node's vector name, in
// the circuit's order. A netlist path that deckPath() refuses throws FlowError.
std::string referenceDeck(const CellNetlist& cell, const Circuit& circuit, const std::map<std::string, Waveform>& inputs,
                          double load, const std::string& models, double vdd, const std::string& label, double end,
                          const std::string& netlist, std::vector<std::string>& probes);

// The raw file that a reference run writes in its own folder. It is a plain name, because ngspice's write
// keeps quotes as part of a file name and splits an unquoted one at a space.
inline const std::string benchReferenceFile = "bench.raw";

// How far a reference's first and last times may lie from the window's start and end. ngspice lands its
// last point on the stop time, so only the rounding of a double near 1 us (about 2e-22 s) parts them, and
// 1 fs, a five-hundredth of the bench's 0.5 ps step, holds that with room while no lost step fits in it.
constexpr double kReferenceSpanTolerance = 1e-15;  // s

// The transient of a reference run, the one plot of benchReferenceFile in FOLDER, for a window from 0 to `end`. A file
// that holds no transient of two or more points, or whose times start or end more than
// kReferenceSpanTolerance from the window's, throws FlowError naming the folder and the file.
RawPlot readBenchReference(const std::string& folder, double end);

}  // namespace idle
