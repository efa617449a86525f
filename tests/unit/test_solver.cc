// Transient solver tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "common/error.h"
#include "solver/solver.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

namespace {

// A ramp from 0 to `swing` starting at t0 over `ramp` through R into C to ground, as a closed form
struct RampedRc {
    double t0 = 100e-12, ramp = 50e-12, swing = 1.0, ohms = 10e3, farads = 10e-15;

    double tau() const { return ohms * farads; }

    double exact(double time) const
    {
        double s = time - t0, slope = swing / ramp;
        if (s <= 0)
            return 0;
        if (s <= ramp)
            return slope * (s - tau() * (1 - std::exp(-s / tau())));
        return swing - slope * tau() * (std::exp(ramp / tau()) - 1) * std::exp(-s / tau());
    }

    Circuit circuit() const
    {
        Circuit circuit;
        int in = circuit.addFixedNode("in", {{{t0, 0.0}, {t0 + ramp, swing}}});
        int ground = circuit.addFixedNode("0", {{{0.0, 0.0}}});
        int out = circuit.addNode("out");
        circuit.addResistor("R1", in, out, ohms);
        circuit.addCapacitor("C1", out, ground, farads);
        return circuit;
    }
};

}  // namespace

TEST(Waveform, HoldsItsEndsAndFollowsItsCorners)
{
    Waveform wave{{{1e-9, 0.2}, {2e-9, 1.0}, {2e-9, 1.0}, {4e-9, 0.0}}};
    std::printf("Waveform: before, on, between and after the corners\n");
    EXPECT_DOUBLE_EQ(wave.at(0), 0.2);
    EXPECT_DOUBLE_EQ(wave.at(1e-9), 0.2);
    EXPECT_DOUBLE_EQ(wave.at(1.25e-9), 0.4);
    EXPECT_DOUBLE_EQ(wave.at(3e-9), 0.5);
    EXPECT_DOUBLE_EQ(wave.at(5e-9), 0.0);
    expectFailure([] { Waveform{}.at(0); }, {"at least one corner"});
}

// The solver on a ramp into an RC against its closed form, at every accepted point. The truncation
// tolerance is 0.1 mV a step, and the check allows 0.5 mV over the whole run.
TEST(Solver, RampedRcFollowsTheClosedForm)
{
    RampedRc rc;
    Circuit circuit = rc.circuit();
    std::vector<SolverPoint> points = simulate(circuit, 2e-9);
    int out = circuit.node("out");
    double worst = 0, at = 0;
    for (const SolverPoint& point : points) {
        double error = std::fabs(point.voltages[out] - rc.exact(point.time));
        if (error > worst) {
            worst = error;
            at = point.time;
        }
    }
    std::printf("Solver.RampedRcFollowsTheClosedForm: %zu points to 2 ns, worst %.3g mV at %.4g ps, final %.6f V\n",
                points.size(), worst * 1e3, at * 1e12, points.back().voltages[out]);
    EXPECT_LT(worst, 0.5e-3);
    EXPECT_NEAR(points.back().time, 2e-9, 1e-21);

    // Every ramp corner is a point of its own, and no step within a ps of a ramp start exceeds 1 ps
    bool start = false, corner = false;
    for (size_t k = 1; k < points.size(); ++k) {
        start = start || std::fabs(points[k].time - rc.t0) < 1e-21;
        corner = corner || std::fabs(points[k].time - rc.t0 - rc.ramp) < 1e-21;
        if (points[k - 1].time >= rc.t0 && points[k].time <= rc.t0 + rc.ramp) {
            EXPECT_LE(points[k].time - points[k - 1].time, 1e-12 * (1 + 1e-9)) << "at " << points[k].time;
        }
    }
    EXPECT_TRUE(start);
    EXPECT_TRUE(corner);
}

// With one Newton iteration allowed, the first step of the ramp at 0.1 ns never converges, and the run names
// the time and the node
TEST(Solver, FailedStepNamesTheTimeAndTheNode)
{
    RampedRc rc;
    SolverLimits limits;
    limits.newtonIterations = 1;
    std::string message = failureText([&] { simulate(rc.circuit(), 1e-9, limits); });
    std::printf("Solver.FailedStepNamesTheTimeAndTheNode: %s\n", message.c_str());
    expectFailure([&] { simulate(rc.circuit(), 1e-9, limits); }, {"solver:", "30 halvings", "t = 0.1 ns", "node out"});
}

TEST(Solver, BadCircuitsAreRefused)
{
    Circuit circuit;
    int a = circuit.addNode("a");
    int rail = circuit.addFixedNode("vdd", {{{0.0, 1.8}}});
    std::printf("Solver: a node twice, bad values and a time that goes back\n");
    expectFailure([&] { circuit.addNode("a"); }, {"node a is given twice"});
    expectFailure([&] { circuit.addResistor("R1", a, rail, 0); }, {"R1", "0 ohm"});
    expectFailure([&] { circuit.addResistor("R2", a, rail, -5); }, {"R2"});
    expectFailure([&] { circuit.addCapacitor("C1", a, 7, 1e-15); }, {"C1", "node 7"});
    expectFailure([&] { circuit.addCapacitor("C2", a, rail, std::nan("")); }, {"C2"});
    expectFailure([&] { circuit.addFixedNode("in", {{{1e-9, 0.0}, {0.5e-9, 1.0}}}); }, {"in", "back in time"});
    expectFailure([&] { circuit.addFixedNode("empty", Waveform{}); }, {"empty", "no waveform"});
    expectFailure([&] { circuit.node("b"); }, {"no node b"});
}
