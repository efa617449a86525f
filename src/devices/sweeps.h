// Device sweeps in ngspice
#pragma once

#include <array>
#include <string>
#include <vector>

#include "common/project.h"
#include "devices/table.h"
#include "netlist/netlist.h"
#include "spice/deck.h"

namespace idle {

// Vg and Vlow run from -margin to VDD + margin, and Vds from 0 over the same span. The charge step
// must be a whole multiple of the current step, because every Vds level of the charge grid is also
// one of the current grid.
struct DeviceGrid {
    double margin = 0.4;        // V
    double currentStep = 0.025;  // V
    double chargeStep = 0.05;    // V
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

// The Vg and Vlow axes of the two grids; deltaAxis() gives their Vds axis.
UniformAxis currentAxis(const DeviceSweepSetup& setup);
UniformAxis chargeAxis(const DeviceSweepSetup& setup);

// One deck loads the models once and runs every sweep: a nested DC sweep of Vg and Vs with a copy
// for each Vds level, its drain held that far above the source, then an AC point for each gate and
// source level of the charge grid.
std::string sweepDeck(const DeviceSweepSetup& setup);

// Reads dc.raw and ac.raw of the run folder into a table. A missing, short or garbled file, or a
// sweep whose levels differ from the grid, throws FlowError naming the folder.
DeviceTable readSweeps(const DeviceSweepSetup& setup);

// The stored channel part, asinh(ratio / 1 fA), from Id and Is on the current grid (Vg fastest, then
// Vds, then Vlow): ratio = (Id - Is) / 2 / tanh(Vds / 2 U_T), with Vds = kDeltaFloor on its first level.
std::vector<double> channelPart(const std::vector<double>& drain, const std::vector<double>& source,
                                const UniformAxis& axis, double thermal);

// Charges from their slopes along the three axes of a cubic grid (first axis fastest), slopes[i][axis]:
// zero at the first corner, then integrated along each axis in turn with the end-corrected trapezoid rule.
std::array<std::vector<double>, 3> integrateCharges(const std::array<std::array<std::vector<double>, 3>, 3>& slopes,
                                                    size_t count, double step);

}  // namespace idle
