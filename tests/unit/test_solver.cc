// Transient solver tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "common/error.h"
#include "netlist/netlist.h"
#include "solver/bench.h"
#include "solver/solver.h"
#include "spice/raw.h"
#include "spice/runs.h"
#include "workload/vectors.h"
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

// With a truncation tolerance that no step meets, steps shrink to the smallest step and are kept there,
// so the run ends instead of shrinking without end
TEST(Solver, StepsStopShrinkingAtTheSmallestStep)
{
    RampedRc rc;
    SolverLimits limits;
    limits.truncationTolerance = 1e-30;
    std::vector<SolverPoint> points = simulate(rc.circuit(), 0.11e-9, limits);
    double shortest = 1;
    for (size_t k = 1; k < points.size(); ++k)
        shortest = std::min(shortest, points[k].time - points[k - 1].time);
    std::printf("Solver.StepsStopShrinkingAtTheSmallestStep: %zu points to 0.11 ns, shortest step %.3g s\n", points.size(),
                shortest);
    EXPECT_NEAR(points.back().time, 0.11e-9, 1e-21);
    EXPECT_GE(shortest, 0.25 * limits.smallestStep);
    EXPECT_LT(points.size(), 100000u);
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

// Bench helpers: the window's inputs, the fanout load, the stress fraction and the worst node
TEST(SolverBench, WindowInputsRampAtEveryChangeAndStagger)
{
    VectorStream stream;
    stream.pins = {"A", "B"};
    stream.period = 10e-9;
    stream.ramp = 100e-12;
    stream.vectors = {{false, true}, {true, true}, {true, false}, {false, false}};
    double end = 0;
    auto inputs = windowInputs(stream, {"random", 2, 4}, 1.8, 0.5e-12, end);
    std::printf("SolverBench: A has %zu corners, B %zu, end %.3g ns\n", inputs["A"].corners.size(),
                inputs["B"].corners.size(), end * 1e9);
    EXPECT_DOUBLE_EQ(end, 30e-9);
    // A starts high at vector 2 and falls at vector 4, 20 ns in; B starts high and falls at vector 3, 0.5 ps late
    EXPECT_DOUBLE_EQ(inputs["A"].at(0), 1.8);
    EXPECT_DOUBLE_EQ(inputs["A"].at(20e-9), 1.8);
    EXPECT_DOUBLE_EQ(inputs["A"].at(20.05e-9), 0.9);
    EXPECT_DOUBLE_EQ(inputs["A"].at(20.1e-9), 0.0);
    EXPECT_DOUBLE_EQ(inputs["B"].at(10.0005e-9), 1.8);
    EXPECT_NEAR(inputs["B"].at(10.1005e-9), 0.0, 1e-12);
    EXPECT_EQ(inputs["A"].corners.size(), 3u);

    // Just past the stream's end, before its start, and a stagger that reaches the next period
    expectFailure([&] { windowInputs(stream, {"random", 2, 5}, 1.8, 0, end); }, {"outside", "4 vectors"});
    expectFailure([&] { windowInputs(stream, {"random", 0, 2}, 1.8, 0, end); }, {"outside"});
    expectFailure([&] { windowInputs(stream, {"random", 1, 2}, 1.8, 4.96e-9, end); }, {"stagger", "past its period"});
    EXPECT_NO_THROW(windowInputs(stream, {"random", 1, 2}, 1.8, 4.94e-9, end));
}

TEST(SolverBench, GarbledVectorFileFails)
{
    std::string folder = scratchFolder("idle-stress-bench");
    std::string path = writeScratch(folder, "cell.random.vec", "# pins A B period 10n ramp 100p\n01\n1x\n");
    std::printf("SolverBench: a vector line with an x\n");
    expectFailure([&] { readVectors(path); }, {path});
    std::filesystem::remove_all(folder);
}

// A hand calculation: 1.8 V for the first half of 2 ns, 0.9 V for the second, clipped above VDD and below 0
TEST(SolverBench, StressFractionIsTheClippedTimeAverage)
{
    std::vector<double> times = {0, 1e-9, 1e-9 + 1e-15, 2e-9};
    std::vector<double> stress = {2.5, 2.5, 0.9, 0.9};
    double fraction = stressFraction(times, stress, 1.8);
    double expected = (1e-9 * 1.8 + 1e-15 * (1.8 + 0.9) / 2 + (1e-9 - 1e-15) * 0.9) / 2e-9 / 1.8;
    std::printf("SolverBench: stress fraction %.9f, hand %.9f\n", fraction, expected);
    EXPECT_NEAR(fraction, expected, 1e-12);
    EXPECT_NEAR(stressFraction({0, 1e-9}, {-0.3, -0.3}, 1.8), 0.0, 1e-15);
    expectFailure([] { stressFraction({0}, {1.0}, 1.8); }, {"two or more"});
    expectFailure([] { stressFraction({0, 0}, {1.0, 1.0}, 1.8); }, {"do not rise"});
}

// Unequal differences in both orders, and a NaN
TEST(SolverBench, WorstNodeDifferencePicksTheLargestInBothOrders)
{
    std::vector<SolverPoint> points = {{0.0, {1.0, 0.0}}, {1e-9, {1.0, 0.0}}};
    std::vector<double> times = {0.0, 0.5e-9};
    for (bool swapped : {false, true}) {
        std::vector<std::vector<double>> reference = {{1.003, 1.0}, {0.0, -0.007}};
        std::vector<int> nodes = {0, 1};
        std::vector<std::string> names = {"n0", "n1"};
        if (swapped) {
            std::swap(reference[0], reference[1]);
            std::swap(nodes[0], nodes[1]);
            std::swap(names[0], names[1]);
        }
        NodeDifference worst = worstNodeDifference(points, nodes, names, times, reference);
        std::printf("SolverBench: %s order: worst %.4f V on %s at %.2g s\n", swapped ? "swapped" : "given", worst.volts,
                    worst.node.c_str(), worst.time);
        EXPECT_NEAR(worst.volts, 0.007, 1e-12);
        EXPECT_EQ(worst.node, "n1");
        EXPECT_DOUBLE_EQ(worst.time, 0.5e-9);
    }
    std::vector<std::vector<double>> broken = {{1.0, std::nan("")}, {0.5, 0.0}};
    NodeDifference nan = worstNodeDifference(points, {0, 1}, {"n0", "n1"}, times, broken);
    EXPECT_TRUE(std::isnan(nan.volts));
    EXPECT_EQ(nan.node, "n0");
    expectFailure([&] { worstNodeDifference(points, {0, 1}, {"n0", "n1"}, {0.0}, broken); }, {"reference samples"});
}

// Four times the largest input pin capacitance, in the library's capacitive unit
TEST(SolverBench, FanoutLoadIsFourTimesTheLargestInputPin)
{
    std::string folder = scratchFolder("idle-stress-bench");
    auto library = [](const std::string& unit, const std::string& pins) {
        return "library (test) {\n  capacitive_load_unit (" + unit + ");\n  cell (nokit__nand2_1) {\n" + pins + "  }\n}\n";
    };
    const std::string pins = "    pin (A) { direction : input; capacitance : 0.0017; }\n"
                             "    pin (B) { direction : input; capacitance : 0.0023; }\n"
                             "    pin (Y) { direction : output; capacitance : 0.5; }\n";
    std::string picofarads = writeScratch(folder, "pf.lib", library("1, pf", pins));
    std::string femtofarads = writeScratch(folder, "ff.lib", library("1, ff", pins));
    double load = fanoutLoad(picofarads, "nokit__nand2_1"), small = fanoutLoad(femtofarads, "nokit__nand2_1");
    std::printf("SolverBench: fanout load %.4g fF (pF library), %.4g fF (fF library)\n", load * 1e15, small * 1e15);
    EXPECT_NEAR(load, 9.2e-15, 1e-21);
    EXPECT_NEAR(small, 9.2e-18, 1e-24);

    std::string bare = writeScratch(folder, "bare.lib",
                                    library("1, pf", "    pin (A) { direction : input; }\n    pin (Y) { direction : output; }\n"));
    expectFailure([&] { fanoutLoad(picofarads, "nokit__inv_1"); }, {"no cell nokit__inv_1"});
    expectFailure([&] { fanoutLoad(bare, "nokit__nand2_1"); }, {"input pin A", "no capacitance"});
    std::filesystem::remove_all(folder);
}

// Unequal differences in both orders, a tie, a NaN and lists that do not match
TEST(SolverBench, WorstStressDifferencePicksTheLargestInBothOrders)
{
    for (bool swapped : {false, true}) {
        std::vector<std::string> names = {"X0", "X1"};
        std::vector<double> ours = {0.500, 0.250}, theirs = {0.504, 0.243};
        if (swapped) {
            std::swap(names[0], names[1]);
            std::swap(ours[0], ours[1]);
            std::swap(theirs[0], theirs[1]);
        }
        StressDifference worst = worstStressDifference(names, ours, theirs);
        std::printf("SolverBench: %s order: worst stress difference %.4f on %s\n", swapped ? "swapped" : "given",
                    worst.fraction, worst.transistor.c_str());
        EXPECT_NEAR(worst.fraction, 0.007, 1e-12);
        EXPECT_EQ(worst.transistor, "X1");
    }
    EXPECT_EQ(worstStressDifference({"X0", "X1"}, {0.1, 0.2}, {0.2, 0.3}).transistor, "X0");
    StressDifference nan = worstStressDifference({"X0", "X1"}, {0.1, std::nan("")}, {0.5, 0.2});
    EXPECT_TRUE(std::isnan(nan.fraction));
    EXPECT_EQ(nan.transistor, "X1");
    expectFailure([] { worstStressDifference({"X0", "X1"}, {0.1}, {0.2, 0.3}); }, {"2 transistors", "1 solver"});
    expectFailure([] { worstStressDifference({}, {}, {}); }, {"0 transistors"});
}

namespace {

// Run an RC deck whose transient line is `analysis` in FOLDER/NAME, writing its raw file there as the
// reference deck does
SpiceJob referenceStandIn(const std::string& folder, const std::string& name, const std::string& analysis)
{
    std::string run = std::filesystem::absolute(folder + "/" + name).string();
    std::string deck = "* solver bench reference stand-in, " + name +
                       "\nV1 in 0 pwl(0 0 10n 0 10.1n 1.8)\nR1 in out 10k\nC1 out 0 10f\n.control\n" + analysis +
                       "\nwrite " + benchReferenceFile + " v(out)\nquit\n.endc\n.end\n";
    return {run, deck, "reference stand-in " + name};
}

}  // namespace

// ngspice runs that end at 500 ns, start at 100 ns, end at 1 us or hold an operating point, against windows
// just within and just past the tolerance
TEST(SolverBench, ReferenceThatMissesTheWindowIsRefused)
{
    std::string folder = scratchFolder("idle-stress-bench");
    std::vector<SpiceJob> jobs = {referenceStandIn(folder, "half", "tran 1n 500n"),
                                  referenceStandIn(folder, "late", "tran 1n 1u 100n"),
                                  referenceStandIn(folder, "whole", "tran 1n 1u"),
                                  referenceStandIn(folder, "operating_point", "op")};
    std::printf("SolverBench: four ngspice runs of an RC in %s\n", folder.c_str());
    std::fflush(stdout);
    runSpiceJobs(jobs, 2);
    const std::string& half = jobs[0].folder;
    const std::string& late = jobs[1].folder;
    const std::string& whole = jobs[2].folder;
    const std::string& operatingPoint = jobs[3].folder;

    // A reference cut at half the window, and one that starts late
    std::string halfText = failureText([&] { readBenchReference(half, 1e-6); });
    std::printf("SolverBench: half window: %s\n", halfText.c_str());
    expectFailure([&] { readBenchReference(half, 1e-6); }, {half, half + "/bench.raw", "ends at 500 ns", "1000 ns"});
    expectFailure([&] { readBenchReference(late, 1e-6); }, {late + "/bench.raw", "starts at 100.", "start, 0 ns"});

    // The whole window, and a window just within and just past the tolerance either side of its end
    RawPlot plot = readBenchReference(whole, 1e-6);
    std::printf("SolverBench: whole window: %zu points from %.17g to %.17g s\n", plot.points, plot.at(0, 0),
                plot.at(plot.points - 1, 0));
    EXPECT_DOUBLE_EQ(plot.at(plot.points - 1, 0), 1e-6);
    EXPECT_NO_THROW(readBenchReference(whole, 1e-6 + 0.9 * kReferenceSpanTolerance));
    EXPECT_NO_THROW(readBenchReference(whole, 1e-6 - 0.9 * kReferenceSpanTolerance));
    expectFailure([&] { readBenchReference(whole, 1e-6 + 1.1 * kReferenceSpanTolerance); }, {"not at the window's end"});
    expectFailure([&] { readBenchReference(whole, 1e-6 - 1.1 * kReferenceSpanTolerance); }, {"not at the window's end"});

    // A missing or garbled raw file, and one whose plot is no transient
    expectFailure([&] { readBenchReference(operatingPoint, 1e-6); }, {operatingPoint + "/bench.raw", "no transient"});
    expectFailure([&] { readBenchReference(folder + "/none", 1e-6); }, {folder + "/none/bench.raw"});
    std::string garbled = folder + "/garbled";
    writeScratch(folder, "garbled/bench.raw", "Title: * cut\n");
    expectFailure([&] { readBenchReference(garbled, 1e-6); }, {garbled + "/bench.raw"});
    std::filesystem::remove_all(folder);
}

// The bench's deck names its raw file inside the run folder and its netlist by a quoted path, so a run
// folder with an apostrophe, a space and a semicolon still gives the transient
TEST(SolverBench, ReferenceDeckRunsInAnOddFolder)
{
    RampedRc rc;
    Circuit circuit;
    int in = circuit.addFixedNode("A", {{{rc.t0, 0.0}, {rc.t0 + rc.ramp, rc.swing}}});
    int ground = circuit.addFixedNode("0", {{{0.0, 0.0}}});
    int out = circuit.addNode("Y");
    circuit.addResistor("R1", in, out, rc.ohms);
    circuit.addCapacitor("C1", out, ground, rc.farads);
    Transistor device;
    device.name = "M1";
    device.drain = "Y";
    device.gate = "A";
    device.source = device.body = "VGND";
    CellNetlist cell{"rc_cell", {"A", "Y", "VPWR", "VGND"}, {device}};
    std::map<std::string, Waveform> inputs = {{"A", {{{rc.t0, 0.0}, {rc.t0 + rc.ramp, rc.swing}}}}};

    std::string folder = scratchFolder("idle-stress-bench") + "/it's a bench;here";
    std::string netlist =
        writeScratch(folder, "cell.sp", ".subckt rc_cell A Y VPWR VGND\nR1 A Y 10k\nC1 Y VGND 10f\n.ends\n");
    std::vector<std::string> probes;
    auto deckWith = [&](const std::string& path) {
        return referenceDeck(cell, circuit, inputs, 1e-15, "", 1.8, "an odd folder", 1e-9, path, probes);
    };
    std::string deck = deckWith(netlist);
    std::string failure = failureText([&] { runSpiceJobs({{folder + "/run", deck, "rc_cell in an odd folder"}}, 1); });
    std::printf("SolverBench: reference deck in '%s': %s\n", folder.c_str(), failure.empty() ? "ran" : failure.c_str());
    ASSERT_EQ(failure, "");
    EXPECT_NE(deck.find("\nwrite bench.raw "), std::string::npos) << deck;
    std::vector<RawPlot> plots = readRawFile(folder + "/run/" + benchReferenceFile);
    ASSERT_EQ(plots.size(), 1u);
    const RawPlot& plot = plots[0];
    ASSERT_EQ(probes, std::vector<std::string>{"v(Y)"});
    EXPECT_NEAR(plot.at(plot.points - 1, plot.column("v(Y)")), rc.swing, 1e-3);

    // Refuse a netlist path the deck cannot quote
    std::string quoted = folder + "/say \"cell\".sp";
    expectFailure([&] { deckWith(quoted); }, {quoted, "double quote"});
    std::filesystem::remove_all(std::filesystem::path(folder).parent_path());
}
