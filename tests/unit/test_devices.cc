// Device tables
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>

#include "ageing/occupancy.h"
#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "devices/sweeps.h"
#include "devices/table.h"
#include "netlist/netlist.h"
#include "spice/deck.h"
#include "spice/echo.h"
#include "spice/raw.h"
#include "spice/runs.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

namespace {

const double kThermal = thermalVoltage(125);

// Made-up device on the normal-mode axes (Vg, Vds, Vsource): channel ratio, common part and gate current (A)
double ratioOf(double vg, double delta, double low)
{
    return 1e-9 * std::exp(3 * vg - 0.5 * delta - 0.7 * low) * (1 + 0.2 * delta * low);
}
double commonOf(double vg, double delta, double low)
{
    return -2e-12 * (1 + delta + 0.5 * low) + 1e-13 * vg;
}
double gateOf(double vg, double delta, double low)
{
    return 1e-14 * (vg - 0.3 * delta - 0.2 * low);
}

// Charges of the gate, the drain and the source in normal mode, and their slopes along Vg, Vds and
// Vsource. Drain and source hold the same charge at Vds = 0, as on a symmetric device.
double chargeOf(int i, double vg, double delta, double low)
{
    double scale = i == 0 ? 2e-15 : 1e-15, phase = i == 0 ? 0.4 : 0.2;
    return scale * (vg * vg + (0.5 + 0.2 * i) * vg * delta - (0.3 + 0.1 * i) * delta * low + std::sin(low + phase) +
                    0.1 * (1 + i) * vg * delta * low);
}
double slopeOf(int i, int axis, double vg, double delta, double low)
{
    double scale = i == 0 ? 2e-15 : 1e-15, phase = i == 0 ? 0.4 : 0.2;
    if (axis == 0)
        return scale * (2 * vg + (0.5 + 0.2 * i) * delta + 0.1 * (1 + i) * delta * low);
    if (axis == 1)
        return scale * ((0.5 + 0.2 * i) * vg - (0.3 + 0.1 * i) * low + 0.1 * (1 + i) * vg * low);
    return scale * (-(0.3 + 0.1 * i) * delta + std::cos(low + phase) + 0.1 * (1 + i) * vg * delta);
}

// What a bias in either orientation should give: currents into g, d, s and C(i, j). The made-up
// functions take (Vg, Vds, Vsource) in normal mode, where the drain lies on `side` of the source.
struct Expected {
    double current[3];
    double capacitance[3][3];
};

Expected expectedAt(double side, double vg, double vd, double vs)
{
    bool mirrored = side * (vd - vs) < 0;
    int drain = mirrored ? 2 : 1, source = mirrored ? 1 : 2;
    double delta = std::fabs(vd - vs), level = mirrored ? vd : vs;
    double channel = ratioOf(vg, delta, level) * std::tanh(side * delta / (2 * kThermal));
    Expected expected;
    expected.current[0] = gateOf(vg, delta, level);
    expected.current[drain] = commonOf(vg, delta, level) + channel;
    expected.current[source] = commonOf(vg, delta, level) - channel;
    const int terminal[3] = {0, drain, source};
    for (int i = 0; i < 3; ++i) {
        double* row = expected.capacitance[terminal[i]];
        row[0] = slopeOf(i, 0, vg, delta, level);
        row[drain] = side * slopeOf(i, 1, vg, delta, level);
        row[source] = slopeOf(i, 2, vg, delta, level) - side * slopeOf(i, 1, vg, delta, level);
    }
    return expected;
}

// A table of the made-up device, as the sweeps would store it
DeviceTable madeUpTable(const std::string& polarity, const UniformAxis& currents, const UniformAxis& charges,
                        const DeltaGrid& deltas)
{
    double side = drainSide(polarity);
    DeviceTable table;
    table.device = polarity + "_made_up";
    table.model = "nokit__" + polarity;
    table.polarity = polarity;
    table.parameters = "w=1 l=0.15";
    table.condition = "stress_125C_1v80";
    table.temperature = 125;
    table.vdd = 1.8;
    table.command = "test";
    table.currentAxis = currents;
    table.chargeAxis = charges;
    table.deltas = deltas;
    size_t n = currents.count;
    std::vector<double> drain, source;
    for (size_t l = 0; l < n; ++l)
        for (size_t level = 0; level < deltas.count; ++level)
            for (size_t g = 0; g < n; ++g) {
                double vg = currents.start + g * currents.step, low = currents.start + l * currents.step;
                double delta = level == 0 ? kDeltaFloor : deltas.level(level);
                double channel = ratioOf(vg, delta, low) * std::tanh(side * delta / (2 * kThermal));
                drain.push_back(commonOf(vg, delta, low) + channel);
                source.push_back(commonOf(vg, delta, low) - channel);
                table.common.push_back(std::asinh(commonOf(vg, delta, low) / kCurrentScale));
                table.gate.push_back(std::asinh(gateOf(vg, delta, low) / kCurrentScale));
            }
    table.channel = channelPart(drain, source, currents, deltas, kThermal, side);
    for (int i = 0; i < 3; ++i)
        for (size_t l = 0; l < charges.count; ++l)
            for (size_t level = 0; level < deltas.count; ++level)
                for (size_t g = 0; g < charges.count; ++g) {
                    double vg = charges.start + g * charges.step, delta = deltas.level(level),
                           low = charges.start + l * charges.step;
                    table.capacitance[i][0].push_back(slopeOf(i, 0, vg, delta, low));
                    table.capacitance[i][1].push_back(side * slopeOf(i, 1, vg, delta, low));
                    table.capacitance[i][2].push_back(slopeOf(i, 2, vg, delta, low) - side * slopeOf(i, 1, vg, delta, low));
                    table.charge[i].push_back(chargeOf(i, vg, delta, low) - chargeOf(i, charges.start, 0, charges.start));
                }
    return table;
}

DeviceTable madeUpTable(const std::string& polarity = "nfet")
{
    return madeUpTable(polarity, {-0.4, 0.025, 105}, {-0.4, 0.05, 53}, {0.025, 61, 1.0});
}

DeviceTable coarseMadeUpTable()
{
    return madeUpTable("nfet", {-0.4, 0.65, 5}, {-0.4, 0.65, 5}, {0.65, 5, 1.0});
}

const StressCondition kStress{"stress_125C_1v80", 125, 1.8};

}  // namespace

TEST(DeviceTable, ChannelPartDividesByTheTanhFactor)
{
    UniformAxis axis{-0.4, 0.325, 9};
    DeltaGrid deltas{0.325, 7, 1.0};
    size_t n = axis.count;
    std::printf("channel part of an nfet and a pfet; the Vds = 0 level lies at %g V\n", kDeltaFloor);
    for (double side : {1.0, -1.0}) {
        std::vector<double> drain, source;
        for (size_t l = 0; l < n; ++l)
            for (size_t level = 0; level < deltas.count; ++level)
                for (size_t g = 0; g < n; ++g) {
                    double vg = axis.start + g * axis.step, low = axis.start + l * axis.step;
                    double delta = level == 0 ? kDeltaFloor : deltas.level(level);
                    double channel = ratioOf(vg, delta, low) * std::tanh(side * delta / (2 * kThermal));
                    drain.push_back(1e-12 + channel);
                    source.push_back(1e-12 - channel);
                }
        std::vector<double> stored = channelPart(drain, source, axis, deltas, kThermal, side);
        for (size_t l : {size_t(0), n - 1})
            for (size_t level : {size_t(0), size_t(1), deltas.count - 1})
                for (size_t g : {size_t(2), n - 1}) {
                    double vg = axis.start + g * axis.step, low = axis.start + l * axis.step;
                    double delta = level == 0 ? kDeltaFloor : deltas.level(level);
                    double expected = std::asinh(ratioOf(vg, delta, low) / kCurrentScale);
                    EXPECT_NEAR(stored[(l * deltas.count + level) * n + g], expected, 1e-6 * std::fabs(expected))
                        << side << " " << l << level << g;
                }
    }
}

TEST(DeviceTable, VdsLevelsBendAndInvert)
{
    DeltaGrid deltas{0.025, 61, 1.0};
    std::printf("Vds levels: %.6f %.6f ... %.6f V\n", deltas.level(1), deltas.level(2), deltas.level(60));
    EXPECT_DOUBLE_EQ(deltas.level(0), 0.0);
    EXPECT_NEAR(deltas.level(1), 0.025 + 0.025 * 0.025 / 2, 1e-15);
    EXPECT_NEAR(deltas.level(60) - deltas.level(59), 0.025 * (1 + 1.4875), 1e-12);
    EXPECT_GE(deltas.level(60), 2.6);
    for (double delta : {0.0, 0.0013, 0.4, 2.6})
        EXPECT_NEAR(deltas.level(0) + deltas.coordinate(delta) + deltas.coordinate(delta) * deltas.coordinate(delta) / 2,
                    delta, 1e-12);
    EXPECT_NEAR(deltas.slope(deltas.coordinate(0.4)), 1 + deltas.coordinate(0.4), 1e-15);
}

TEST(DeviceTable, ChargesIntegrateTheirSlopes)
{
    size_t n = 53;
    double start = -0.4, h = 0.05;
    std::array<std::array<std::vector<double>, 3>, 3> slopes;
    for (int i = 0; i < 3; ++i)
        for (int axis = 0; axis < 3; ++axis)
            for (size_t z = 0; z < n; ++z)
                for (size_t y = 0; y < n; ++y)
                    for (size_t x = 0; x < n; ++x)
                        slopes[i][axis].push_back(slopeOf(i, axis, start + x * h, y * h, start + z * h));
    UniformAxis axis{start, h, n}, vds{0, h, n};
    auto charges = integrateCharges(slopes, {axis, vds, axis}, std::vector<bool>(n * n * n, true));
    double worst = 0;
    for (int i = 0; i < 3; ++i)
        for (size_t z : {size_t(0), size_t(17), n - 1})
            for (size_t y : {size_t(0), size_t(30), n - 1})
                for (size_t x : {size_t(0), size_t(9), n - 1}) {
                    double expected = chargeOf(i, start + x * h, y * h, start + z * h) - chargeOf(i, start, 0, start);
                    worst = std::max(worst, std::fabs(charges[i][(z * n + y) * n + x] - expected));
                }
    std::printf("worst charge error: %.2e C over swings of a few fC\n", worst);
    EXPECT_LT(worst, 1e-20);
    EXPECT_EQ(charges[1][0], 0.0);
}

// A capacitance that jumps at the border of `inside`, as where a junction turns forward, pulls on no
// charge inside, and the charge outside runs on from the border with the slope of its own side
TEST(DeviceTable, ChargesInsideIgnoreTheSlopesOutside)
{
    size_t n = 21;
    double start = -0.4, h = 0.1, jump = 5e-15;
    UniformAxis axis{start, h, n}, vds{0, h, n};
    std::array<std::array<std::vector<double>, 3>, 3> slopes;
    std::vector<bool> inside(n * n * n);
    for (size_t z = 0; z < n; ++z)
        for (size_t y = 0; y < n; ++y)
            for (size_t x = 0; x < n; ++x) {
                inside[(z * n + y) * n + x] = z <= 14;
                for (int i = 0; i < 3; ++i)
                    for (int j = 0; j < 3; ++j)
                        slopes[i][j].push_back(slopeOf(i, j, start + x * h, y * h, start + z * h) +
                                               (j == 2 && z > 14 ? jump : 0.0));
            }
    auto charges = integrateCharges(slopes, {axis, vds, axis}, inside);

    // Inside, the charges are those of the slopes inside
    double worst = 0;
    for (size_t k = 0; k < inside.size(); ++k) {
        if (!inside[k])
            continue;
        size_t x = k % n, y = (k / n) % n, z = k / (n * n);
        double expected = chargeOf(1, start + x * h, y * h, start + z * h) - chargeOf(1, start, 0, start);
        worst = std::max(worst, std::fabs(charges[1][k] - expected));
    }
    std::printf("worst charge error inside: %.2e C\n", worst);
    EXPECT_LT(worst, 1e-19);

    // Outside, each step takes the jump
    for (size_t z : {size_t(16), size_t(19)}) {
        size_t from = ((z - 1) * n + 3) * n + 4, to = (z * n + 3) * n + 4;
        double step = charges[1][to] - charges[1][from];
        double expected = chargeOf(1, start + 4 * h, 3 * h, start + z * h) -
                          chargeOf(1, start + 4 * h, 3 * h, start + (z - 1) * h) + jump * h;
        std::printf("step to z = %zu outside: %.5e C, expected %.5e C\n", z, step, expected);
        EXPECT_NEAR(step, expected, 0.01 * std::fabs(expected));
    }
    expectFailure([&] { integrateCharges(slopes, {axis, vds, axis}, std::vector<bool>(5, true)); }, {"do not fill"});
}

// Slopes whose loop integral is not zero leave the fit a misfit around the loop, which it shares out in
// inverse proportion to each edge's weight: along the stretched axis 1 / (h^2 stretch), along the others
// stretch / h^2. A hand calculation on one square with a stretch of 3 and unequal steps.
TEST(DeviceTable, ChargeFitSharesALoopMisfitByTheEdgeWeights)
{
    const UniformAxis x{0.0, 0.05, 2}, y{0.0, 0.0125, 2}, z{0.0, 0.04, 2};
    const double stretch = 3, b = 2e-16;
    std::array<std::array<std::vector<double>, 3>, 3> slopes;
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            slopes[i][j].assign(8, 0.0);

    // The gate's dQ/dy is b on the plane x = 0.05 and 0 on x = 0: the loop integral is b h_y on each z plane
    for (size_t node = 0; node < 8; ++node)
        if (node % 2 == 1)
            slopes[0][1][node] = b;
    auto charges = integrateCharges(slopes, {x, y, z}, std::vector<bool>(8, true), [&](double) { return stretch; });

    // Residuals around the loop go as 1 / weight; the edge along y at x = 0.05 takes its share
    double wx = stretch / (x.step * x.step), wy = 1 / (y.step * y.step * stretch);
    double loop = b * y.step, inverse = 2 / wx + 2 / wy;
    double expected = b * y.step - loop / (wy * inverse);
    double fitted = charges[0][3] - charges[0][1];
    std::printf("loop misfit %.4e C: the edge along y at x = 0.05 takes %.6e C, hand calculation %.6e C (unweighted %.6e C)\n",
                loop, fitted, expected, b * y.step - loop / 4);
    EXPECT_NEAR(fitted, expected, 1e-6 * std::fabs(expected));
    EXPECT_NEAR(charges[0][7] - charges[0][5], expected, 1e-6 * std::fabs(expected));
}

// The drain and source charges of a symmetric device agree where Vds = 0, even where their slopes carry a
// curl that no charge follows, so that a bias crossing Vd = Vs moves no charge. One level above that plane
// they may differ.
TEST(DeviceTable, DrainAndSourceChargesAgreeAtVdsZero)
{
    size_t n = 9;
    double start = -0.4, h = 0.1;
    UniformAxis axis{start, h, n}, vds{0, h, n};
    std::array<std::array<std::vector<double>, 3>, 3> slopes;
    for (size_t z = 0; z < n; ++z)
        for (size_t y = 0; y < n; ++y)
            for (size_t x = 0; x < n; ++x)
                for (int i = 0; i < 3; ++i)
                    for (int j = 0; j < 3; ++j) {
                        // The drain's slope along the source level grows with Vg: a curl of 2e-16 F/V
                        double curl = i == 1 && j == 2 ? 2e-16 * (start + x * h) : 0.0;
                        slopes[i][j].push_back(slopeOf(i, j, start + x * h, y * h, start + z * h) + curl);
                    }
    auto charges = integrateCharges(slopes, {axis, vds, axis}, std::vector<bool>(n * n * n, true));
    double onPlane = 0, above = 0;
    for (size_t z = 0; z < n; ++z)
        for (size_t x = 0; x < n; ++x) {
            onPlane = std::max(onPlane, std::fabs(charges[1][(z * n) * n + x] - charges[2][(z * n) * n + x]));
            above = std::max(above, std::fabs(charges[1][(z * n + 1) * n + x] - charges[2][(z * n + 1) * n + x]));
        }
    std::printf("largest Qd - Qs: %.3g C at Vds = 0, %.3g C one level above\n", onPlane, above);
    EXPECT_LT(onPlane, 1e-30);
    EXPECT_GT(above, 1e-19);
}

// The charge region ends where a junction turns forward and where the drain leaves the grid, the reverse
// side only where the junction turns forward: a pfet's
// source level on the body's rail is inside and one step above it outside; a drain on the grid's last
// level is inside and one level further outside
TEST(DeviceTable, ChargeRegionEndsAtTheRailAndTheGridEdge)
{
    DeviceTable table = madeUpTable("pfet", {-0.4, 0.65, 5}, {-0.4, 0.05, 53}, {0.05, 53, 1e12});
    table.body = 1.8;
    std::vector<bool> region = chargeRegion(table);
    size_t n = table.chargeAxis.count, levels = table.deltas.count;
    auto at = [&](double vg, size_t level, double source) {
        size_t g = size_t(std::lround((vg + 0.4) / 0.05)), s = size_t(std::lround((source + 0.4) / 0.05));
        return bool(region[(s * levels + level) * n + g]);
    };
    // Source on the rail and one step above it, drain 1.8 V below
    std::printf("pfet source 1.80 V: %d, 1.85 V: %d\n", int(at(0.3, 36, 1.8)), int(at(0.3, 36, 1.85)));
    EXPECT_TRUE(at(0.3, 36, 1.8));
    EXPECT_FALSE(at(0.3, 36, 1.85));
    // Drain at the grid's lower end, -0.4 V, and one level below it
    std::printf("pfet source 1.00 V, drain -0.40 V: %d, -0.45 V: %d\n", int(at(0.3, 28, 1.0)), int(at(0.3, 29, 1.0)));
    EXPECT_TRUE(at(0.3, 28, 1.0));
    EXPECT_FALSE(at(0.3, 29, 1.0));

    // The reverse side ends at the rail alone: a drain beyond the grid keeps it
    std::vector<bool> reverse = reverseSide(table);
    size_t beyond = (28 * levels + 29) * n + 14, forward = (45 * levels + 36) * n + 14;
    std::printf("pfet reverse side: drain -0.45 V %d, source 1.85 V %d\n", int(reverse[beyond]), int(reverse[forward]));
    EXPECT_TRUE(reverse[beyond]);
    EXPECT_FALSE(reverse[forward]);

    // An nfet's body lies on the lower rail: a source level on it is inside, one step below outside
    DeviceTable nfet = madeUpTable("nfet", {-0.4, 0.65, 5}, {-0.4, 0.05, 53}, {0.05, 53, 1e12});
    nfet.body = 0;
    std::vector<bool> lower = chargeRegion(nfet);
    size_t onRail = (8 * levels + 2) * n + 10, below = (7 * levels + 2) * n + 10;
    std::printf("nfet source 0.00 V: %d, -0.05 V: %d\n", int(lower[onRail]), int(lower[below]));
    EXPECT_TRUE(lower[onRail]);
    EXPECT_FALSE(lower[below]);
}

TEST(DeviceTable, ModelOffTheGridInEveryAxisAndTheLastInterval)
{
    for (std::string polarity : {"nfet", "pfet"}) {
    DeviceModel model(madeUpTable(polarity));
    std::printf("evaluate the made-up %s between grid points, in the last interval and mirrored\n", polarity.c_str());
    struct Point {
        double vg, vd, vs;
    };
    for (Point point : {Point{0.4123, 1.0371, 0.2219}, Point{0.4123, 0.2219, 1.0371}, Point{2.1913, 2.1888, -0.3977},
                        Point{-0.3911, -0.3777, 2.1942}, Point{1.3, 0.7017, 0.6991}, Point{1.3, 0.6991, 0.7017}}) {
        DeviceSample sample = model.evaluate(point.vg, point.vd, point.vs);
        Expected expected = expectedAt(drainSide(polarity), point.vg, point.vd, point.vs);
        std::printf("  at %.4f %.4f %.4f: Id %.6e (%.6e), Is %.6e (%.6e)\n", point.vg, point.vd, point.vs,
                    sample.current[kDrain], expected.current[1], sample.current[kSource], expected.current[2]);
        double total = 0;
        for (int t = 0; t < 3; ++t) {
            EXPECT_NEAR(sample.current[t], expected.current[t], 1e-4 * std::fabs(expected.current[t]) + 1e-18) << t;
            total += expected.current[t];
        }
        EXPECT_NEAR(sample.current[kBody], -total, 1e-4 * std::fabs(total) + 1e-17);
        for (int i = 0; i < 3; ++i)
            for (int j = 0; j < 3; ++j)
                EXPECT_NEAR(sample.capacitance[i][j], expected.capacitance[i][j],
                            1e-3 * std::fabs(expected.capacitance[i][j]) + 1e-19)
                    << polarity << " " << i << j;
    }
    }
}

TEST(DeviceTable, ContinuousThroughVdEqualsVs)
{
    DeviceModel model(madeUpTable());
    double vg = 1.2, level = 0.6012, step = 1e-12;
    DeviceSample above = model.evaluate(vg, level + step, level), below = model.evaluate(vg, level - step, level);
    std::printf("Id just above and below Vs: %.6e %.6e; Qd %.6e %.6e\n", above.current[kDrain], below.current[kDrain],
                above.charge[kDrain], below.charge[kDrain]);
    for (int t = 0; t < 4; ++t)
        EXPECT_NEAR(above.current[t], below.current[t], 1e-5 * std::fabs(above.current[t]) + 1e-18) << t;
    for (int i = 0; i < 3; ++i)
        EXPECT_NEAR(above.charge[i], below.charge[i], 1e-24) << i;
}

TEST(DeviceTable, ConductanceIsTheSlopeOfTheCurrent)
{
    DeviceModel model(madeUpTable());
    std::printf("conductances near Vd = Vs, on both sides, against central differences\n");
    for (double vd : {0.3333, 0.3101}) {
        double bias[3] = {0.9012, vd, 0.3217}, h = 1e-6;
        DeviceSample sample = model.evaluate(bias[0], bias[1], bias[2]);
        for (int j = 0; j < 3; ++j) {
            double up[3] = {bias[0], bias[1], bias[2]}, down[3] = {bias[0], bias[1], bias[2]};
            up[j] += h;
            down[j] -= h;
            DeviceSample above = model.evaluate(up[0], up[1], up[2]), below = model.evaluate(down[0], down[1], down[2]);
            for (int t = 0; t < 4; ++t) {
                double slope = (above.current[t] - below.current[t]) / (2 * h);
                EXPECT_NEAR(sample.conductance[t][j], slope, 1e-5 * std::fabs(slope) + 1e-15) << t << j;
            }
            for (int t = 0; t < 3; ++t) {
                double slope = (above.charge[t] - below.charge[t]) / (2 * h);
                EXPECT_NEAR(sample.capacitance[t][j], slope, 1e-5 * std::fabs(slope) + 1e-21) << t << j;
            }
        }
    }
}

TEST(DeviceTable, BiasOutsideTheGridFails)
{
    DeviceModel model(coarseMadeUpTable());
    std::printf("just inside and just outside each axis\n");
    EXPECT_NO_THROW(model.evaluate(2.2, -0.4, 0.5));
    EXPECT_NO_THROW(model.evaluate(0.5, -0.4, 2.2));
    expectFailure([&] { model.evaluate(2.2001, 0.5, 0.5); }, {"nfet_made_up", "2.2001"});
    expectFailure([&] { model.evaluate(0.5, -0.4001, 0.5); }, {"nfet_made_up"});
    expectFailure([&] { model.evaluate(0.5, 0.5, 2.25); }, {"nfet_made_up", "2.25"});
    expectFailure([&] { model.evaluate(0.5, 2.2001, 0.5); }, {"nfet_made_up", "2.2001"});
}

TEST(DeviceTable, FileReadsBackExactly)
{
    std::string folder = scratchFolder("idle-stress-devices");
    DeviceTable table = coarseMadeUpTable();
    std::string path = deviceTablePath(folder, table.condition, table.device);
    writeDeviceTable(path, table);
    DeviceTable back = readDeviceTable(path, kStress);
    std::printf("%s: %ju bytes\n", path.c_str(), std::uintmax_t(std::filesystem::file_size(path)));
    EXPECT_EQ(back.device, table.device);
    EXPECT_EQ(back.parameters, table.parameters);
    EXPECT_EQ(back.currentAxis.count, 5u);
    EXPECT_DOUBLE_EQ(back.chargeAxis.step, 0.65);
    EXPECT_EQ(back.channel, table.channel);
    EXPECT_EQ(back.charge[2], table.charge[2]);
    EXPECT_EQ(back.capacitance[2][1], table.capacitance[2][1]);
    EXPECT_NE(back.capacitance[1][2], table.capacitance[2][1]);
    std::filesystem::remove_all(folder);
}

TEST(DeviceTable, GarbledOrTruncatedFileFailsAndNamesItsPath)
{
    std::string folder = scratchFolder("idle-stress-devices");
    DeviceTable table = coarseMadeUpTable();
    std::string path = folder + "/good.tbl";
    writeDeviceTable(path, table);
    std::string good = readFile(path);
    auto broken = [&](const std::string& name, const std::string& text, const std::string& says) {
        std::printf("  %s\n", name.c_str());
        std::string bad = writeScratch(folder, name + ".tbl", text);
        expectFailure([&] { readDeviceTable(bad, kStress); }, {bad, says});
    };
    broken("truncated", good.substr(0, good.size() - 1), "truncated");
    broken("longer", good + "x", "truncated or garbled");
    broken("header_cut", good.substr(0, 120), "binary");
    broken("other_file", "* a SPICE deck\n", "not an idle-stress device table");
    broken("empty", "", "empty");
    std::string text = good;
    text.replace(text.find("current_grid -0.4 0.65 5"), 24, "current_grid -0.4 0.65 x");
    broken("bad_count", text, "current_grid count");
    text = good;
    text.replace(text.find("\nvdd 1.8\n"), 9, "\nvdd 1.8x\n");
    broken("garbled_vdd", text, "vdd: '1.8x' is not a number");
    text = good;
    text.replace(text.find("\ntemperature 125\n"), 17, "\ntemperature 1e999\n");
    broken("overflowing_temperature", text, "temperature: '1e999' is not a number");
    text = good;
    text.replace(text.find("\nvdd "), 5, "\nvcc ");
    broken("unknown_key", text, "unknown header line");
    text = good;
    text.replace(text.find("polarity nfet"), 13, "polarity nmos");
    broken("bad_polarity", text, "polarity");

    // A value that is not finite, in the last block
    text = good;
    double nan = std::nan("");
    text.replace(text.size() - 8, 8, std::string(reinterpret_cast<const char*>(&nan), 8));
    broken("nan", text, "css");
    expectFailure([&] { readDeviceTable(folder + "/missing.tbl", kStress); }, {"missing.tbl"});
    std::filesystem::remove_all(folder);
}

namespace {

// The bytes of a written table with one value replaced: entry `index` of the block at `position` in the
// file's block order (channel, common, gate, qg, qd, qs, then the nine capacitances)
std::string withValue(const std::string& good, const DeviceTable& table, size_t position, size_t index, double value)
{
    size_t currents = table.currentAxis.count * table.currentAxis.count * table.deltas.count;
    size_t charges = table.chargeAxis.count * table.chargeAxis.count * table.deltas.count;
    size_t entry = (position < 3 ? position * currents : 3 * currents + (position - 3) * charges) + index;
    std::string bytes = good;
    bytes.replace(bytes.find("\nbinary\n") + 8 + 8 * entry, 8, std::string(reinterpret_cast<const char*>(&value), 8));
    return bytes;
}

}  // namespace

// Values just within and just past the bound of every block kind, in both signs, and values no device can
// hold; each refusal names the file, the block and the entry
TEST(DeviceTable, ValueBeyondItsBlockBoundIsRefused)
{
    std::string folder = scratchFolder("idle-stress-devices");
    DeviceTable table = coarseMadeUpTable();
    std::string path = folder + "/good.tbl";
    writeDeviceTable(path, table);
    std::string good = readFile(path);
    const double ampere = std::asinh(kCurrentBound / kCurrentScale), coulombs = chargeBound(table);
    const double infinity = std::numeric_limits<double>::infinity();
    std::printf("  bounds: %.17g stored for 1 A, %.6g C of charge, %.6g F of capacitance\n", ampere, coulombs,
                kCapacitanceBound);

    struct Case {
        const char* name;
        size_t block;
        double value;
        std::vector<std::string> says;  // empty when the value is read
    };
    const std::vector<Case> cases = {
        {"current_at_bound", 0, ampere, {}},
        {"current_below_bound", 1, -std::asinh(0.9999 / kCurrentScale), {}},
        {"current_past_bound", 0, std::nextafter(ampere, infinity), {"block channel value 7", "beyond the 1 A"}},
        {"current_negative_past_bound", 2, -std::asinh(1.0001 / kCurrentScale), {"block gate value 7", "-1.0001 A"}},
        {"current_overflow", 1, 1e300, {"block common value 7", "overflows a double"}},
        {"current_nan", 2, std::nan(""), {"block gate value 7", "not finite"}},
        {"current_infinite", 0, -infinity, {"block channel value 7", "not finite"}},
        {"charge_at_bound", 4, -coulombs, {}},
        {"charge_past_bound", 3, std::nextafter(coulombs, infinity), {"block qg value 7", "beyond the"}},
        {"charge_huge", 5, 1e300, {"block qs value 7", "charge of 1e+300 C"}},
        {"capacitance_at_bound", 7, kCapacitanceBound, {}},
        {"capacitance_past_bound", 8, std::nextafter(kCapacitanceBound, infinity), {"block cgs value 7", "beyond the 1e-12 F"}},
        {"capacitance_negative_past_bound", 10, -1.0001e-12, {"block cdd value 7", "-1.0001e-12 F"}},
        {"capacitance_huge", 14, 1e300, {"block css value 7", "beyond the 1e-12 F"}},
        {"capacitance_infinite", 9, infinity, {"block cdg value 7", "not finite"}},
        {"capacitance_nan", 6, std::nan(""), {"block cgg value 7", "not finite"}},
    };
    for (const Case& item : cases) {
        std::string file = writeScratch(folder, std::string(item.name) + ".tbl", withValue(good, table, item.block, 7, item.value));
        std::string text = failureText([&] { readDeviceTable(file, kStress); });
        std::printf("  %s: %s\n", item.name, text.empty() ? "read" : text.c_str());
        if (item.says.empty()) {
            EXPECT_EQ(text, "");
            continue;
        }
        std::vector<std::string> parts = item.says;
        parts.push_back(file);
        expectFailure([&] { readDeviceTable(file, kStress); }, parts);
    }
    std::filesystem::remove_all(folder);
}

// The writer holds a table to the same bounds, and writes nothing past them
TEST(DeviceTable, ValueBeyondItsBlockBoundIsNotWritten)
{
    std::string folder = scratchFolder("idle-stress-devices");
    DeviceTable table = coarseMadeUpTable();
    table.common[7] = 1e300;
    std::string path = folder + "/huge.tbl";
    std::printf("  common current 1e300 in asinh form\n");
    expectFailure([&] { writeDeviceTable(path, table); }, {"block common value 7", "overflows", "nothing written", path});
    EXPECT_FALSE(std::filesystem::exists(path));
    table = coarseMadeUpTable();
    table.capacitance[1][2][7] = 1.0001e-12;
    std::printf("  C(d, s) of 1.0001 pF\n");
    expectFailure([&] { writeDeviceTable(path, table); }, {"block cds value 7", "beyond the 1e-12 F"});
    table.capacitance[1][2][7] = kCapacitanceBound;
    EXPECT_NO_THROW(writeDeviceTable(path, table));
    std::filesystem::remove_all(folder);
}

// A table of another condition, or one whose grid stops short of a rail, is refused as it is read
TEST(DeviceTable, OtherConditionOrShortGridIsRefused)
{
    std::string folder = scratchFolder("idle-stress-devices");
    auto refused = [&](const std::string& name, const DeviceTable& table, const std::vector<std::string>& says) {
        std::printf("  %s\n", name.c_str());
        std::string path = folder + "/" + name + ".tbl";
        writeDeviceTable(path, table);
        std::vector<std::string> parts = says;
        parts.push_back(path);
        expectFailure([&] { readDeviceTable(path, kStress); }, parts);
    };

    // Conditions: another temperature, another supply, and a name that its numbers contradict
    DeviceTable cool = coarseMadeUpTable();
    cool.condition = "stress_025C_1v80";
    cool.temperature = 25;
    refused("cool", cool, {"stress_025C_1v80", "not of stress_125C_1v80"});
    DeviceTable low = coarseMadeUpTable();
    low.condition = "stress_125C_1v60";
    low.vdd = 1.6;
    refused("low_supply", low, {"stress_125C_1v60", "not of stress_125C_1v80"});
    DeviceTable misnamed = coarseMadeUpTable();
    misnamed.temperature = 25;
    refused("misnamed", misnamed, {"(25 C", "not of stress_125C_1v80"});

    // Grids: five points 0.45 V apart from -0.4 V stop at 1.4 V; one from 0 V starts on the rail
    DeviceTable shortCurrent = madeUpTable("nfet", {-0.4, 0.45, 5}, {-0.4, 0.65, 5}, {0.65, 5, 1.0});
    refused("short_current", shortCurrent, {"current_grid", "-0.4 to 1.4 V"});
    DeviceTable shortCharge = madeUpTable("nfet", {-0.4, 0.65, 5}, {-0.4, 0.45, 5}, {0.65, 5, 1.0});
    refused("short_charge", shortCharge, {"charge_grid", "-0.4 to 1.4 V"});
    DeviceTable onRail = madeUpTable("nfet", {0, 0.65, 5}, {-0.4, 0.65, 5}, {0.65, 5, 1.0});
    refused("on_rail", onRail, {"current_grid", "0 to 2.6 V"});
    DeviceTable shortVds = madeUpTable("nfet", {-0.4, 0.65, 5}, {-0.4, 0.65, 5}, {0.4, 5, 1e12});
    refused("short_vds", shortVds, {"vds_grid ends at 1.6 V"});

    // A grid that ends exactly on the upper rail does not reach past it
    DeviceTable onUpperRail = madeUpTable("nfet", {-0.2, 0.5, 5}, {-0.4, 0.65, 5}, {0.65, 5, 1.0});
    std::printf("  on_upper_rail: current grid ends at %.17g V\n", onUpperRail.currentAxis.end());
    ASSERT_EQ(onUpperRail.currentAxis.end(), 1.8);
    refused("on_upper_rail", onUpperRail, {"current_grid", "-0.2 to 1.8 V"});

    // Just past each rail is enough
    DeviceTable tight = madeUpTable("nfet", {-0.01, 0.455, 5}, {-0.01, 0.455, 5}, {0.4525, 5, 1e12});
    std::string path = folder + "/tight.tbl";
    writeDeviceTable(path, tight);
    std::printf("  tight: axes from -0.01 to 1.81 V, Vds to 1.81 V\n");
    EXPECT_NO_THROW(readDeviceTable(path, kStress));
    std::filesystem::remove_all(folder);
}

// Review row 3: the hdll CDL adds sa, sb and sd, so its nfet is a type and a table of its own
TEST(DeviceTable, HdAndHdllNfetsMapToDifferentTables)
{
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    std::vector<CellNetlist> cells = {readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__nand3_1"),
                                      readKitCell(project.library("sky130_fd_sc_hdll"), "sky130_fd_sc_hdll__nand3_1")};
    std::map<std::string, std::string> tables;
    for (const DeviceType& type : collectDeviceTypes(cells))
        for (const auto& [cell, transistors] : type.users)
            if (!type.pfet)
                tables[cell] = deviceTablePath("build/devices", "stress_125C_1v80", type.key);
    std::printf("hd nfet: %s\nhdll nfet: %s\n", tables["sky130_fd_sc_hd__nand3_1"].c_str(),
                tables["sky130_fd_sc_hdll__nand3_1"].c_str());
    ASSERT_EQ(tables.size(), 2u);
    EXPECT_NE(tables["sky130_fd_sc_hd__nand3_1"], tables["sky130_fd_sc_hdll__nand3_1"]);
    EXPECT_NE(tables["sky130_fd_sc_hdll__nand3_1"].find("sa0.265"), std::string::npos);
}

TEST(StressCondition, NamedLikeACorner)
{
    std::printf("stress_125C_1v80, tt_025C_1v80 and ss_n40C_1v44 from their numbers\n");
    EXPECT_EQ(conditionName("stress", 125, 1.8), "stress_125C_1v80");
    EXPECT_EQ(conditionName("tt", 25, 1.8), "tt_025C_1v80");
    EXPECT_EQ(conditionName("ss", -40, 1.44), "ss_n40C_1v44");
    expectFailure([] { conditionName("stress", 125.5, 1.8); }, {"whole temperature"});
    expectFailure([] { conditionName("stress", 125, 1.805); }, {"10 mV"});
    StressCondition condition = loadStressCondition(std::string(PROJECT_ROOT) + "/config/pdo_assumed.toml");
    EXPECT_EQ(condition.name, "stress_125C_1v80");
    EXPECT_EQ(condition.temperature, 125);
    EXPECT_EQ(condition.vdd, 1.8);
}

// The devices step reads the parameter file whole, as summary and shifts do, so a key that the file
// does not use stops it before the first run
TEST(StressCondition, UnknownKeyStopsTheDeviceRuns)
{
    std::string folder = scratchFolder("idle-stress-stress-condition");
    std::string assumed = writeScratch(folder, "pdo_assumed.toml",
                                       readFile(std::string(PROJECT_ROOT) + "/config/pdo_assumed.toml") +
                                           "\nlifetime_years = 20\n");
    std::printf("StressCondition: %s with lifetime_years added\n", assumed.c_str());
    expectFailure([&] { loadStressCondition(assumed); }, {assumed, "lifetime_years"});
    expectFailure(
        [&] {
            runSubcommand(addDevicesCommand, {"devices", "--assumed", assumed, "--out", folder + "/tables", "--runs",
                                              folder + "/runs", "--jobs", "1"});
        },
        {assumed, "lifetime_years"});
    EXPECT_FALSE(std::filesystem::exists(folder + "/runs"));
    std::filesystem::remove_all(folder);
}

namespace {

// The hd nfet type on a coarse grid (9 current levels, 5 charge levels and 9 of Vds), so one run takes seconds
DeviceSweepSetup coarseSetup(const std::string& folder, bool pfet = false)
{
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    DeviceSweepSetup setup;
    setup.type.key = pfet ? "pfet_01v8_hvt_w1_l0.15" : "nfet_01v8_w0.65_l0.15";
    setup.type.model = pfet ? "sky130_fd_pr__pfet_01v8_hvt" : "sky130_fd_pr__nfet_01v8";
    setup.type.pfet = pfet;
    setup.type.parameters = {{"w", pfet ? "1" : "0.65"}, {"l", "0.15"}};
    setup.condition = {"stress_125C_1v80", 125, 1.8};
    setup.models = projectModels(project, 125);
    setup.grid.currentStep = 0.325;
    setup.grid.chargeStep = 0.65;
    setup.grid.deltaStep = 0.325;
    setup.grid.deltaBend = 1e12;  // evenly spaced, so that the test's Vds lies on a level
    setup.folder = folder + "/sweeps";
    setup.command = "unit test";
    return setup;
}

// Terminal currents and capacitances of one direct operating point and AC run
std::vector<double> directRun(const DeviceSweepSetup& setup, const std::string& folder, double vg, double vd, double vs)
{
    std::string deck = "* direct run of one bias\n" + setup.models.lines + "\n.include \"" + deckPath(setup.models.options) + "\"\n.temp 125\n"
                       "Vg g 0 " + deckNumber(vg) + "\nVd d 0 " + deckNumber(vd) + "\nVs s 0 " + deckNumber(vs) +
                       " ac 1\nVb b 0 " + (setup.type.pfet ? "1.8" : "0") + "\n"
                       "X1 d g s b " + setup.type.model + " w=" + setup.type.parameters[0].second + " l=0.15\n"
                       ".control\nset num_threads=1\nop\nlet id = -i(vd)\nlet is = -i(vs)\n"
                       "echo \"current 0 $&id $&is\"\n"
                       "ac lin 1 1e6 1e6\nlet cds = -imag(i(vd)) / (2 * pi * 1e6)\nlet css = -imag(i(vs)) / (2 * pi * 1e6)\n"
                       "echo \"capacitance 0 $&cds $&css\"\nquit\n.endc\n.end\n";
    std::string log = runSpiceJobs({{folder + "/direct", deck, "direct run"}}, 1)[0];
    auto currents = readEchoLines(log, "current", 2, 1, folder + "/direct");
    auto capacitances = readEchoLines(log, "capacitance", 2, 1, folder + "/direct");
    if (currents.size() != 1 || capacitances.size() != 1)
        throw FlowError("the direct run printed no result");
    return {currents[0].number(0, "id"), currents[0].number(1, "is"), capacitances[0].number(0, "cds"),
            capacitances[0].number(1, "css")};
}

}  // namespace

TEST(DeviceSweeps, NanCurrentStepIsRefused)
{
    DeviceSweepSetup setup = coarseSetup("runs");
    setup.grid.currentStep = std::nan("");
    expectFailure([&] { currentAxis(setup); }, {"nfet_01v8_w0.65_l0.15", "a step of nan V"});
}

// A second simulation at one grid point of each table: a direct operating point and AC run, with the
// bias in normal mode and mirrored, for an nfet and a pfet. The model's currents and the table's stored
// capacitances agree with it; the model's capacitances are the slopes of its charges, which the playback
// judges off the grid.
TEST(DeviceSweeps, CoarseRunAgreesWithADirectRunAtAGridPoint)
{
    for (bool pfet : {false, true}) {
        std::string folder = scratchFolder("idle-stress-sweeps");
        DeviceSweepSetup setup = coarseSetup(folder, pfet);
        std::printf("sweep the hd %s on a coarse grid in %s\n", pfet ? "pfet" : "nfet", setup.folder.c_str());
        runSpiceJobs({{setup.folder, sweepDeck(setup), "coarse sweeps"}}, 1);
        DeviceTable table = readSweeps(setup);
        ASSERT_EQ(table.currentAxis.count, 9u);
        ASSERT_EQ(table.chargeAxis.count, 5u);
        DeviceModel model(table);

        // Find the charge-grid node of a normal-mode bias
        auto nodeOf = [&](double vg, double delta, double low) {
            auto index = [&](double v) { return size_t(std::lround((v - table.chargeAxis.start) / table.chargeAxis.step)); };
            size_t level = 0;
            while (level < table.deltas.count && std::fabs(table.deltas.level(level) - delta) > 1e-9)
                ++level;
            EXPECT_LT(level, table.deltas.count) << "Vds " << delta << " is no level of the grid";
            return (index(low) * table.deltas.count + level) * table.chargeAxis.count + index(vg);
        };

        // These levels lie on both grids; the nfet's drain is the upper terminal, the pfet's the lower
        double vg = pfet ? -0.4 : 1.55, upper = 0.9, lower = 0.25;
        for (bool mirrored : {false, true}) {
            double vd = (pfet != mirrored) ? lower : upper, vs = (pfet != mirrored) ? upper : lower;
            std::vector<double> direct = directRun(setup, folder, vg, vd, vs);
            DeviceSample sample = model.evaluate(vg, vd, vs);

            // The table holds the device in normal mode: a mirrored bias swaps its drain and source
            size_t at = nodeOf(vg, upper - lower, mirrored ? vd : vs);
            int drain = mirrored ? kSource : kDrain, source = mirrored ? kDrain : kSource;
            double storedDs = table.capacitance[drain][source][at], storedSs = table.capacitance[source][source][at];
            std::printf("  Vd %.2f Vs %.2f: Id %.6e (direct %.6e), Is %.6e (%.6e), stored Cds %.6e (%.6e), Css %.6e (%.6e)\n",
                        vd, vs, sample.current[kDrain], direct[0], sample.current[kSource], direct[1], storedDs, direct[2],
                        storedSs, direct[3]);
            EXPECT_NEAR(sample.current[kDrain], direct[0], 1e-5 * std::fabs(direct[0]));
            EXPECT_NEAR(sample.current[kSource], direct[1], 1e-5 * std::fabs(direct[1]));
            EXPECT_NEAR(storedDs, direct[2], 1e-5 * std::fabs(direct[2]) + 1e-21);
            EXPECT_NEAR(storedSs, direct[3], 1e-5 * std::fabs(direct[3]));
            EXPECT_GT(std::fabs(direct[0]), 1e-6);
            EXPECT_GT(direct[3], 1e-17);
        }

        // An incomplete run names its folder
        std::string ac = readFile(setup.folder + "/ac.raw");
        writeFile(setup.folder + "/ac.raw", ac.substr(0, ac.size() / 2));
        expectFailure([&] { readSweeps(setup); }, {setup.folder});
        std::filesystem::remove(setup.folder + "/dc.raw");
        expectFailure([&] { readSweeps(setup); }, {setup.folder + "/dc.raw"});
        std::filesystem::remove_all(folder);
    }
}

TEST(DevicesCommand, FailedRunNamesItsFolderAndWritesNoTable)
{
    // A model library whose section includes files that do not exist, so that ngspice stops
    std::string folder = scratchFolder("idle-stress-devices");
    std::string config = readFile(std::string(PROJECT_ROOT) + "/config/cells.toml");
    size_t models = config.find("models = ");
    config.replace(models, config.find('\n', models) - models, "models = \"" + folder + "/nokit.lib.spice\"");
    writeScratch(folder, "cells.toml", config);
    writeScratch(folder, "nokit.lib.spice",
                 "* nokit\n.lib tt\n.param mc_switch=0\n.include continuous/parameters_fet_tt.spice\n"
                 ".include continuous/models_global.spice\n.include continuous/models_fet.spice\n.endl tt\n");

    // A device list of the hd nfet, and an old table that the run must remove
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    std::vector<DeviceType> types =
        collectDeviceTypes({readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__inv_8")});
    writeDeviceList(folder + "/devices.toml", types);
    std::string old = deviceTablePath(folder + "/tables", "stress_125C_1v80", "nfet_01v8_w0.65_l0.15");
    writeFile(old, "old table\n");

    auto runNfet = [&] {
        runSubcommand(addDevicesCommand, {"devices", "--config", folder + "/cells.toml", "--devices", folder + "/devices.toml",
                                          "--out", folder + "/tables", "--runs", folder + "/runs", "--types",
                                          "nfet_01v8_w0.65_l0.15", "--jobs", "1"});
    };
    std::printf("devices with a model library that names files that do not exist\n");
    expectFailure(runNfet, {folder + "/runs/devices/stress_125C_1v80/nfet_01v8_w0.65_l0.15"});
    EXPECT_FALSE(std::filesystem::exists(old));

    // A model library that does not exist stops the step before it removes a table or starts a run
    std::printf("devices with a model library that does not exist\n");
    writeFile(old, "old table\n");
    std::filesystem::remove(folder + "/nokit.lib.spice");
    std::filesystem::remove_all(folder + "/runs");
    expectFailure(runNfet, {folder + "/nokit.lib.spice"});
    EXPECT_TRUE(std::filesystem::exists(old));
    EXPECT_FALSE(std::filesystem::exists(folder + "/runs"));
    expectFailure(
        [&] {
            runSubcommand(addDevicesCommand, {"devices", "--devices", folder + "/devices.toml", "--types", "nokit_fet"});
        },
        {"nokit_fet", "devices.toml"});
    std::filesystem::remove_all(folder);
}

// The source level at the body's rail lies on the side where the junction is reversed: above 0 V for
// an nfet, below VDD for a pfet
TEST(DeviceSweeps, BodyLevelIsTakenOnTheReverseSide)
{
    for (bool pfet : {false, true}) {
        DeviceSweepSetup setup = coarseSetup("runs", pfet);
        std::string deck = sweepDeck(setup);
        std::string expected = pfet ? "let level = 1.8 + -1e-06" : "let level = 0 + 1e-06";
        std::printf("%s: %s\n", setup.type.key.c_str(), expected.c_str());
        EXPECT_NE(deck.find("if abs(level - " + std::string(pfet ? "1.8" : "0") + ") < 1e-9\n      " + expected), std::string::npos)
            << deck.substr(deck.find("let level"), 200);
    }
}
