// Device sweeps in ngspice
#pragma once

#include <array>
#include <functional>
#include <string>
#include <vector>

#include "common/project.h"
#include "devices/table.h"
#include "netlist/netlist.h"
#include "spice/deck.h"

namespace idle {

// Vg and the source level run from -margin to VDD + margin, and Vds from 0 over the same span on the
// levels of a DeltaGrid: 12.5 mV apart at 0, where the capacitances bend most, and 58 mV at 2.6 V.
struct DeviceGrid {
    double margin = 0.4;        // V
    double currentStep = 0.025;  // V, Vg and the source level of the currents
    double chargeStep = 0.05;    // V, Vg and the source level of the charges
    double deltaStep = 0.0125;   // V, Vds at 0
    double deltaBend = 0.25;     // V
    double frequency = 1e6;      // Hz, of the AC point
};

struct DeviceSweepSetup {
    DeviceType type;
    StressCondition condition;
    SpiceModels models;  // its temperature is the condition's
    DeviceGrid grid;
    std::string folder;   // the run's own folder, which holds dc.raw and ac.raw after the run
    std::string command;  // written into the table's header
};

// The Vg and source axes of the two grids, and their Vds levels.
UniformAxis currentAxis(const DeviceSweepSetup& setup);
UniformAxis chargeAxis(const DeviceSweepSetup& setup);
DeltaGrid deltaGrid(const DeviceSweepSetup& setup);

// One deck loads the models once and runs every sweep: a nested DC sweep of Vg and Vs with copies for
// each Vds level, their drain held that far from the source on the normal-mode side, then an AC point
// for each gate and source level of the charge grid.
std::string sweepDeck(const DeviceSweepSetup& setup);

// Reads dc.raw and ac.raw of the run folder into a table. A missing, short or garbled file, or a
// sweep whose levels differ from the grid, throws FlowError naming the folder.
DeviceTable readSweeps(const DeviceSweepSetup& setup);

// The stored channel part, asinh(ratio / 1 fA), from Id and Is on the current grid (Vg fastest, then
// the Vds levels, then the source level): ratio = (Id - Is) / 2 / tanh(side Vds / 2 U_T), with
// Vds = kDeltaFloor on its first level and side the drainSide() of the polarity.
std::vector<double> channelPart(const std::vector<double>& drain, const std::vector<double>& source,
                                const UniformAxis& axis, const DeltaGrid& deltas, double thermal, double side);

// Charges from their slopes along the three axes of a grid (first axis fastest), slopes[i][axis]. The
// first and third axes are in volts; one unit of the second spans stretch(u) volts (DeltaGrid::slope).
// Every grid edge is integrated with the end-corrected trapezoid rule. The charges of the nodes `inside`
// are the least-squares fit to the edges between them, zero at the first corner, which must be inside:
// the fit minimises the slope error per volt over the grid's volume. The others are fitted the same way
// to their own edges, the inside held. The second and third charges are a symmetric device's drain and
// source, equal where the second axis (Vds) is 0: their sum is fitted so, and their difference with the
// first plane of the second axis held at 0, so a bias that crosses Vd = Vs moves no charge.
std::array<std::vector<double>, 3> integrateCharges(const std::array<std::array<std::vector<double>, 3>, 3>& slopes,
                                                    const std::array<UniformAxis, 3>& axes, const std::vector<bool>& inside,
                                                    const std::function<double(double)>& stretch = [](double) { return 1.0; });

}  // namespace idle
