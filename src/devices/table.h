// Device tables
#pragma once

#include <array>
#include <string>
#include <vector>

#include "common/project.h"
#include "devices/interpolate.h"

namespace idle {

// Currents are kept as asinh(I / kCurrentScale), close to a logarithm for leakage and exact in sign.
constexpr double kCurrentScale = 1e-15;  // A

// A current that no device of the kit's cells reaches, since they pass milliamps at most.
constexpr double kCurrentBound = 1.0;  // A

// A capacitance that no device of the kit's cells reaches, since they hold a few fF between two terminals.
constexpr double kCapacitanceBound = 1e-12;  // F

// Terminals in table order; the body is the fourth, held at its rail.
enum Terminal { kGate = 0, kDrain = 1, kSource = 2, kBody = 3 };

// Levels of Vds from 0, fine near 0, where the linear region bends the capacitances most, and coarser
// towards the end of the span: level k lies at Vds = u + u^2 / (2 bend), with u = k step. The tables
// interpolate on u, so their axis is uniform.
struct DeltaGrid {
    double step = 0;   // V, the Vds step at 0
    size_t count = 0;
    double bend = 0;   // V

    double level(size_t k) const;
    double coordinate(double delta) const;  // u of a Vds
    double slope(double u) const;            // dVds / du
    UniformAxis axis() const { return {0.0, step, count}; }
};

// One device type at one condition, as idle-stress devices writes it to build/devices/CONDITION/TYPE.tbl.
//
// BSIM4 swaps drain and source where Vds changes sign, so its charges kink on the plane Vd = Vs (Cgd
// and Cgs trade places there) and its capacitances jump where a junction turns forward. The tables
// therefore hold the device as BSIM4 sees it in normal mode: the source is the lower terminal of an
// nfet and the upper terminal of a pfet, and the axes are Vg, Vds = abs(Vd - Vs) from 0 and the source
// level. A bias the other way round is mirrored, and a junction turns forward only on a grid plane at
// the body's rail. The Vds = 0 plane is simulated at kDeltaFloor, so that it lies on the normal side.
// Every block is stored Vg fastest, then Vds, then the source level.
struct DeviceTable {
    std::string device;      // type key, nfet_01v8_w0.65_l0.15
    std::string model;       // sky130_fd_pr__nfet_01v8
    std::string polarity;    // nfet or pfet
    std::string parameters;  // w=0.65 l=0.15
    std::string condition;   // stress_125C_1v80
    double temperature = 0;  // C
    double vdd = 0;          // V
    double body = 0;         // V, the body's rail
    std::string command;     // the command that made the table
    UniformAxis currentAxis{0, 0, 0};  // Vg and the source level of the currents
    UniformAxis chargeAxis{0, 0, 0};   // Vg and the source level of the charges
    DeltaGrid deltas;                  // Vds of both

    // On the current grid, as asinh(value / kCurrentScale): the channel part (Id - Is) / 2 divided by
    // tanh((Vd - Vs) / 2 U_T), the common part (Id + Is) / 2, and Ig. Currents flow into the terminal.
    std::vector<double> channel, common, gate;

    // On the charge grid: Qg, Qd, Qs (C), zero at the grid's first corner, and C(i, j) = dQi / dVj (F)
    // for i and j in g, d, s as ngspice's AC analysis gives them. The charges are the least-squares fit to
    // these capacitances (integrateCharges); the model takes its capacitances from the charges alone.
    std::array<std::vector<double>, 3> charge;
    std::array<std::array<std::vector<double>, 3>, 3> capacitance;
};

// Whether a given temperature or supply equals a table's, to 1e-9 relative.
bool sameNumber(double a, double b);

// The Vds at which the plane Vds = 0 of a table is simulated (V).
constexpr double kDeltaFloor = 1e-6;

// The sign of Vd - Vs in normal mode: +1 for an nfet, -1 for a pfet.
double drainSide(const std::string& polarity);

// The thermal voltage kT/q at a temperature in C.
double thermalVoltage(double temperature);

// The largest charge a table may hold (C). The charges are zero at the grid's first corner, and each is
// the integral of three capacitances, each at most kCapacitanceBound, over the swing of its terminal from
// there: the span of the charge grid for the gate and the source, and that span and the widest Vds for
// the drain.
double chargeBound(const DeviceTable& table);

// Writes a short text header (device, condition, grids, units, command) and the blocks as little-endian
// doubles. Writing and reading refuse a value that is not finite, a current beyond kCurrentBound (the
// stored asinh form of one that overflows a double too), a capacitance beyond kCapacitanceBound and a
// charge beyond chargeBound(), naming the block and the value's index. Reading also checks every header
// line and the block sizes, that the table is of the condition asked for, and that its Vg, source and Vds
// axes reach past both rails of that condition. Any other file throws FlowError naming its path.
void writeDeviceTable(const std::string& path, const DeviceTable& table);
DeviceTable readDeviceTable(const std::string& path, const StressCondition& condition);

// The charge-grid nodes whose source level lies on the reverse side of the body's rail, so that no
// junction is forward biased (storage order of the charge blocks). The charges kink on the border of
// this side, so no difference of the charges that the model takes crosses it.
std::vector<bool> reverseSide(const DeviceTable& table);

// The nodes of reverseSide() whose drain also lies on the grid's span, which the charge fit takes first.
std::vector<bool> chargeRegion(const DeviceTable& table);

// The folder that holds a folder of tables for each condition.
inline const std::string kDeviceFolder = "build/devices";

// build/devices/CONDITION/TYPE.tbl
std::string deviceTablePath(const std::string& folder, const std::string& condition, const std::string& device);

// Terminal currents and charges of one device at a bias, with their derivatives by Vg, Vd and Vs.
struct DeviceSample {
    std::array<double, 4> current{};                       // A into g, d, s, b; the body's by balance
    std::array<std::array<double, 3>, 4> conductance{};    // dI(terminal) / dV(g, d, s)
    std::array<double, 3> charge{};                        // C on g, d, s
    std::array<std::array<double, 3>, 3> capacitance{};    // dQ(terminal) / dV(g, d, s), F
};

// Interpolates one table: tricubic B-splines for the currents and tricubic Hermite for the charges, its
// slopes from the charges themselves on each side of the reverseSide() border, each on the normal-mode
// axes; a bias the other way round is mirrored. The capacitances are the gradient of the interpolated
// charges, so they are what a solver that integrates the charges acts on. A bias outside a grid throws
// FlowError naming the device.
class DeviceModel {
public:
    explicit DeviceModel(const DeviceTable& table);

    DeviceSample evaluate(double vg, double vd, double vs) const;

    const std::string& device() const { return device_; }

private:
    std::string device_;
    double thermal_;
    double side_;  // drainSide() of the polarity
    DeltaGrid deltas_;
    SplineTable3 channel_, common_, gate_;
    std::array<HermiteTable3, 3> charges_;
};

}  // namespace idle
