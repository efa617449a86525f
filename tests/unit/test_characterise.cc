// Characterisation tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>

#include "characterise/arcs.h"
#include "characterise/characterise.h"
#include "characterise/grid.h"
#include "common/error.h"
#include "common/text.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

TEST(CharacteriseArcs, Nand3HasOneSideStatePerPin)
{
    auto groups = arcsOf("Y", Function::parse("(!A) | (!B) | (!C)"), {"A", "B", "C"});
    ASSERT_EQ(groups.size(), 3u);
    for (const ArcGroup& group : groups) {
        EXPECT_EQ(group.sense, "negative_unate");
        ASSERT_EQ(group.cases.size(), 2u);
        for (const ArcCase& arcCase : group.cases) {
            EXPECT_NE(arcCase.inputRises, arcCase.outputRises);
            for (const auto& [pin, level] : arcCase.sideState)
                EXPECT_TRUE(level) << pin;
        }
    }
    EXPECT_EQ(groups[1].cases[0].when, "A&C");
}

TEST(CharacteriseArcs, XnorPinDrivesBothSensesInGroupsOfTheirOwn)
{
    auto groups = arcsOf("Y", Function::parse("(!A&!B) | (A&B)"), {"A", "B"});
    std::printf("xnor2: %zu groups\n", groups.size());
    ASSERT_EQ(groups.size(), 4u);
    const char* pins[] = {"A", "A", "B", "B"};
    const char* senses[] = {"negative_unate", "positive_unate", "negative_unate", "positive_unate"};
    for (size_t k = 0; k < groups.size(); ++k) {
        EXPECT_EQ(groups[k].relatedPin, pins[k]);
        EXPECT_EQ(groups[k].sense, senses[k]);
        ASSERT_EQ(groups[k].cases.size(), 2u);
        bool positive = groups[k].sense == "positive_unate";
        for (const ArcCase& arcCase : groups[k].cases) {
            EXPECT_EQ(arcCase.inputRises == arcCase.outputRises, positive);
            EXPECT_EQ(arcCase.sideState.begin()->second, positive);
        }
    }
    EXPECT_EQ(groups[0].cases[0].when, "!B");
    EXPECT_EQ(groups[1].cases[0].when, "B");
}

TEST(CharacteriseArcs, MuxSelectDrivesBothSensesAndDataPinsOne)
{
    auto groups = arcsOf("Y", Function::parse("(!A0&!S) | (!A1&S)"), {"A0", "A1", "S"});
    ASSERT_EQ(groups.size(), 4u);
    EXPECT_EQ(groups[0].relatedPin, "A0");
    EXPECT_EQ(groups[0].sense, "negative_unate");
    EXPECT_EQ(groups[0].cases.size(), 4u);  // two states of A1 with S low, two edges
    EXPECT_EQ(groups[1].relatedPin, "A1");
    EXPECT_EQ(groups[2].relatedPin, "S");
    EXPECT_EQ(groups[2].sense, "negative_unate");
    EXPECT_EQ(groups[2].cases[0].when, "!A0&A1");
    EXPECT_EQ(groups[3].sense, "positive_unate");
    EXPECT_EQ(groups[3].cases[0].when, "A0&!A1");
}

TEST(CharacteriseArcs, PositiveUnateAndUnusedPin)
{
    auto groups = arcsOf("X", Function::parse("A&B"), {"A", "B", "C"});
    ASSERT_EQ(groups.size(), 2u);
    EXPECT_EQ(groups[0].sense, "positive_unate");
    EXPECT_EQ(groups[0].cases.size(), 4u);  // two states of C, two edges
}

TEST(CharacteriseArcs, KitGroupsTakeTheSideStatesTheirConditionsAllow)
{
    auto groups = arcsOf("Y", Function::parse("(!A0&!S) | (!A1&S)"), {"A0", "A1", "S"});

    // Conditions split A0's group; no condition takes both side states
    std::vector<TimingGroupKey> split = {{"A0", "negative_unate", "(!A1&!S)"}, {"A0", "negative_unate", "(A1&!S)"},
                                         {"A1", "negative_unate", ""},         {"S", "negative_unate", ""},
                                         {"S", "positive_unate", ""}};
    auto followed = followTimingGroups(groups, split, "nokit__mux2i_1");
    ASSERT_EQ(followed.size(), 5u);
    EXPECT_EQ(followed[0].when, "(!A1&!S)");
    ASSERT_EQ(followed[0].cases.size(), 2u);
    EXPECT_FALSE(followed[0].cases[0].sideState.at("A1"));
    EXPECT_TRUE(followed[1].cases[0].sideState.at("A1"));
    EXPECT_EQ(followed[2].cases.size(), 4u);
    std::printf("mux2i_1: %zu groups as the conditions split them\n", followed.size());

    // A group that allows nothing, a condition on the related pin, and a side state that no group takes
    auto failure = [&](std::vector<TimingGroupKey> kit) {
        return failureText([&] { followTimingGroups(groups, kit, "nokit__mux2i_1"); });
    };
    std::vector<TimingGroupKey> none = split;
    none[0].when = "(A1&S)";
    EXPECT_NE(failure(none).find("allows no side state"), std::string::npos) << failure(none);
    std::vector<TimingGroupKey> own = split;
    own[0].when = "(!A0&!S)";
    EXPECT_NE(failure(own).find("names A0"), std::string::npos) << failure(own);
    std::vector<TimingGroupKey> lost = split;
    lost.erase(lost.begin() + 1);
    std::string message = failure(lost);
    EXPECT_NE(message.find("A0 rising with A1&!S"), std::string::npos) << message;
    EXPECT_NE(message.find("nokit__mux2i_1"), std::string::npos) << message;
    std::vector<TimingGroupKey> wrongSense = split;
    wrongSense[2].sense = "positive_unate";
    EXPECT_NE(failure(wrongSense).find("allows no side state"), std::string::npos);
    std::vector<TimingGroupKey> garbled = split;
    garbled[0].when = "(!A1&";
    EXPECT_THROW(followTimingGroups(groups, garbled, "nokit__mux2i_1"), FlowError);
}

TEST(CharacteriseArcs, UnknownPinFails)
{
    EXPECT_THROW(arcsOf("Y", Function::parse("!(A&D)"), {"A", "B"}), FlowError);
}

TEST(CharacteriseDeck, RampFollowsThresholdsAndDerate)
{
    Thresholds limits;
    limits.slewDerate = 0.75;
    EXPECT_NEAR(rampTime(1.0, limits, true), 1.25, 1e-12);
    limits.lowerFall = 10;
    limits.upperFall = 90;
    EXPECT_NEAR(rampTime(1.0, limits, false), 0.9375, 1e-12);
    limits.upperRise = limits.lowerRise;
    EXPECT_THROW(rampTime(1.0, limits, true), FlowError);
}

TEST(CharacteriseDeck, ReadsPointsAndDividesByDerate)
{
    std::string log = "noise\npoint 1 2e-11 1e-9 1.06e-9\npoint 0 -1.5e-12 2e-9 2.03e-9\n";
    auto results = readDelayLog(log, 2, 0.75, "run");
    EXPECT_NEAR(results[0].delay, -0.0015, 1e-12);
    EXPECT_NEAR(results[0].transition, 0.04, 1e-12);
    EXPECT_NEAR(results[1].delay, 0.02, 1e-12);
    EXPECT_NEAR(results[1].transition, 0.08, 1e-12);
}

TEST(CharacteriseDeck, MissingOrGarbledPointsFail)
{
    EXPECT_THROW(readDelayLog("point 0 1e-11 1e-9 2e-9\n", 2, 1, "run"), FlowError);
    EXPECT_THROW(readDelayLog("point 0 1e-11 1e-9\npoint 1 1e-11 1e-9 2e-9\n", 2, 1, "run"), FlowError);
    EXPECT_THROW(readDelayLog("point 0 delay 1e-9 2e-9\npoint 1 1e-11 1e-9 2e-9\n", 2, 1, "run"), FlowError);
    EXPECT_THROW(readDelayLog("point 0 1e-11 1e-9 2e-9\npoint 2 1e-11 1e-9 2e-9\n", 2, 1, "run"), FlowError);
    EXPECT_THROW(readDelayLog("point 0 1e-11 1e-9 2e-9\npoint 1.5 1e-11 1e-9 2e-9\n", 2, 1, "run"), FlowError);
}

namespace {

// A 3 by 3 table of ones, with every probe at one except those set by the test
struct Probes {
    std::vector<std::vector<double>> grid = std::vector<std::vector<double>>(3, std::vector<double>(3, 1.0));
    std::vector<std::vector<double>> slew = std::vector<std::vector<double>>(2, std::vector<double>(3, 1.0));
    std::vector<std::vector<double>> load = std::vector<std::vector<double>>(3, std::vector<double>(2, 1.0));
    std::vector<std::vector<double>> cell = std::vector<std::vector<double>>(2, std::vector<double>(2, 1.0));

    Refinement run() const { return refine(grid, slew, load, cell, 5.0, 0.002); }
};

}  // namespace

TEST(CharacteriseGrid, SlewProbeJustPastHalfTheBound)
{
    Probes probes;
    probes.slew[1][2] = 1.026;  // 0.026 off, half the bound is 0.02565
    Refinement marked = probes.run();
    EXPECT_EQ(marked.slewIntervals, (std::vector<bool>{false, true}));
    EXPECT_EQ(marked.loadIntervals, (std::vector<bool>{false, false}));

    probes.slew[1][2] = 1.025;  // 0.025 off, half the bound is 0.025625
    marked = probes.run();
    EXPECT_EQ(marked.slewIntervals, (std::vector<bool>{false, false}));
}

TEST(CharacteriseGrid, ArcBoundSplitsAtHalfOfFivePercent)
{
    // Set one slew probe below a table of ones, so that interpolation misses it by 2.51% and then 2.49% of
    // the probe, on either side of half of a 5% bound
    Probes probes;
    probes.slew[0][1] = 1 / 1.0251;
    Refinement marked = refine(probes.grid, probes.slew, probes.load, probes.cell, arcBoundPercent, arcBoundFloor);
    EXPECT_EQ(marked.slewIntervals, (std::vector<bool>{true, false})) << "bound " << arcBoundPercent << "%";

    probes.slew[0][1] = 1 / 1.0249;
    marked = refine(probes.grid, probes.slew, probes.load, probes.cell, arcBoundPercent, arcBoundFloor);
    EXPECT_EQ(marked.slewIntervals, (std::vector<bool>{false, false})) << "bound " << arcBoundPercent << "%";
}

TEST(CharacteriseGrid, FloorOfTwoPicoseconds)
{
    Probes probes;
    for (auto& row : probes.grid)
        for (double& value : row)
            value = 0.010;
    for (auto* table : {&probes.slew, &probes.load, &probes.cell})
        for (auto& row : *table)
            for (double& value : row)
                value = 0.010;
    probes.load[0][0] = 0.0111;  // 1.1 ps off, half the floor is 1 ps
    EXPECT_EQ(probes.run().loadIntervals, (std::vector<bool>{true, false}));
    probes.load[0][0] = 0.0109;
    EXPECT_EQ(probes.run().loadIntervals, (std::vector<bool>{false, false}));
}

TEST(CharacteriseGrid, MissInEitherIntervalIsFound)
{
    Probes first, last;
    first.load[2][0] = 0.9;
    last.load[2][1] = 0.9;
    EXPECT_EQ(first.run().loadIntervals, (std::vector<bool>{true, false}));
    EXPECT_EQ(last.run().loadIntervals, (std::vector<bool>{false, true}));
}

TEST(CharacteriseGrid, CellCentreSplitsBothAxes)
{
    Probes probes;
    probes.cell[1][0] = 1.2;
    Refinement marked = probes.run();
    EXPECT_EQ(marked.slewIntervals, (std::vector<bool>{false, true}));
    EXPECT_EQ(marked.loadIntervals, (std::vector<bool>{true, false}));

    IndexGrid grid = refinedGrid({{0.01, 0.04, 0.16}, {0.001, 0.004, 0.016}}, marked);
    EXPECT_EQ(grid.slews.size(), 4u);
    EXPECT_NEAR(grid.slews[2], 0.08, 1e-12);
    EXPECT_NEAR(grid.loads[1], 0.002, 1e-12);
}

TEST(CharacteriseGrid, MismatchedProbesFail)
{
    Probes probes;
    probes.slew.pop_back();
    EXPECT_THROW(probes.run(), FlowError);
    Probes columns;
    columns.load[1].pop_back();
    EXPECT_THROW(columns.run(), FlowError);
}

TEST(CharacteriseGrid, MidpointsAreArithmetic)
{
    EXPECT_EQ(midpoints({1, 3, 7}), (std::vector<double>{2, 5}));
}

namespace {

// A 3 by 4 grid whose probe values all differ: 1000 times the slew plus the load
IndexGrid probeGrid()
{
    return {{0.01, 0.04, 0.16}, {0.001, 0.002, 0.004, 0.008}};
}

std::vector<double> probeValues(const IndexGrid& grid, double (*value)(double slew, double load))
{
    std::vector<double> values;
    for (const GridPoint& point : probePoints(grid))
        values.push_back(value(point.slew, point.load));
    return values;
}

double distinct(double slew, double load)
{
    return 1000 * slew + load;
}

// Bilinear in slew and load, so interpolation between grid points meets every probe
double bilinear(double slew, double load)
{
    return 0.02 + 0.5 * slew + 3 * load + 40 * slew * load;
}

}  // namespace

TEST(CharacteriseGrid, ProbePointsReadBackIntoTheirTables)
{
    IndexGrid grid = probeGrid();
    std::vector<double> slewMids = midpoints(grid.slews), loadMids = midpoints(grid.loads);
    std::vector<double> values = probeValues(grid, distinct);
    ASSERT_EQ(values.size(), 5u * 7u);
    ProbeTables tables = probeTables(grid, values);

    // Check every entry of every table against the point it names
    ASSERT_EQ(tables.table.size(), 3u);
    ASSERT_EQ(tables.slewProbes.size(), 2u);
    ASSERT_EQ(tables.loadProbes.size(), 3u);
    ASSERT_EQ(tables.cellProbes.size(), 2u);
    for (size_t i = 0; i < 3; ++i) {
        ASSERT_EQ(tables.table[i].size(), 4u);
        ASSERT_EQ(tables.loadProbes[i].size(), 3u);
        for (size_t j = 0; j < 4; ++j)
            EXPECT_DOUBLE_EQ(tables.table[i][j], distinct(grid.slews[i], grid.loads[j])) << i << " " << j;
        for (size_t j = 0; j < 3; ++j)
            EXPECT_DOUBLE_EQ(tables.loadProbes[i][j], distinct(grid.slews[i], loadMids[j])) << i << " " << j;
    }
    for (size_t i = 0; i < 2; ++i) {
        ASSERT_EQ(tables.slewProbes[i].size(), 4u);
        ASSERT_EQ(tables.cellProbes[i].size(), 3u);
        for (size_t j = 0; j < 4; ++j)
            EXPECT_DOUBLE_EQ(tables.slewProbes[i][j], distinct(slewMids[i], grid.loads[j])) << i << " " << j;
        for (size_t j = 0; j < 3; ++j)
            EXPECT_DOUBLE_EQ(tables.cellProbes[i][j], distinct(slewMids[i], loadMids[j])) << i << " " << j;
    }
}

TEST(CharacteriseGrid, ProbeCountMustMatchTheGrid)
{
    IndexGrid grid = probeGrid();
    std::vector<double> values = probeValues(grid, distinct);
    values.pop_back();
    support::expectFailure([&] { probeTables(grid, values); }, {"34", "35"});
    values.push_back(1);
    values.push_back(2);
    support::expectFailure([&] { probeTables(grid, values); }, {"36", "35"});
    support::expectFailure([&] { probeTables({{0.01}, {0.001, 0.002}}, {1, 2}); }, {"2 by 2"});
}

TEST(CharacteriseGrid, EveryCaseAndQuantityCanSplitAnInterval)
{
    IndexGrid grid = probeGrid();
    std::vector<double> exact = probeValues(grid, bilinear);
    Refinement none = refineAll(grid, {exact, exact}, 5.0, 0.002);
    EXPECT_EQ(none.slewIntervals, (std::vector<bool>{false, false}));
    EXPECT_EQ(none.loadIntervals, (std::vector<bool>{false, false, false}));

    // Move the slew probe of the first interval at the second load in one list, and the load probe of the
    // last interval at the last slew in another; the places follow the order of probePoints
    std::vector<double> slewMiss = exact, loadMiss = exact;
    slewMiss[12 + 1] *= 1.2;
    loadMiss[12 + 8 + 2 * 3 + 2] *= 1.2;
    for (const auto& lists : {std::vector<std::vector<double>>{slewMiss, loadMiss}, {loadMiss, exact, slewMiss}}) {
        Refinement total = refineAll(grid, lists, 5.0, 0.002);
        EXPECT_EQ(total.slewIntervals, (std::vector<bool>{true, false}));
        EXPECT_EQ(total.loadIntervals, (std::vector<bool>{false, false, true}));
    }
}

TEST(CharacteriseGrid, SettledOnlyWhenNoIntervalSplits)
{
    EXPECT_TRUE(settled({{false, false}, {false, false, false}}));
    EXPECT_FALSE(settled({{true, false}, {false, false, false}}));
    EXPECT_FALSE(settled({{false, true}, {false, false, false}}));
    EXPECT_FALSE(settled({{false, false}, {true, false, false}}));
    EXPECT_FALSE(settled({{false, false}, {false, false, true}}));
    EXPECT_FALSE(settled({{true, true}, {true, true, true}}));
}

TEST(CharacteriseGrid, GridFileReadsBack)
{
    std::string folder = support::scratchFolder("idle-stress-grids");
    std::string path = folder + "/grids.toml";
    writeGrids(path, {{"nokit__inv_1", {{0.01, 0.1, 1.0}, {0.001, 0.01}}}}, "test");
    auto grids = readGrids(path);
    ASSERT_EQ(grids.count("nokit__inv_1"), 1u);
    EXPECT_EQ(grids["nokit__inv_1"].slews, (std::vector<double>{0.01, 0.1, 1.0}));
    EXPECT_EQ(grids["nokit__inv_1"].loads, (std::vector<double>{0.001, 0.01}));
    std::filesystem::remove_all(folder);
}

TEST(CharacteriseGrid, GarbledGridFilesFail)
{
    std::string folder = support::scratchFolder("idle-stress-grids");
    for (const std::string& text : {std::string("[cell]\nslews = [0.01, 0.1]\n"),
                                    std::string("[cell]\nslews = [0.1, 0.01]\nloads = [0.001, 0.01]\n"),
                                    std::string("[cell]\nslews = [0.01, 0.01]\nloads = [0.001, 0.01]\n"),
                                    std::string("[cell]\nslews = [0.01, 0.1]\nloads = [0.001]\n"),
                                    std::string("[cell]\nslews = [0.01, \"x\"]\nloads = [0.001, 0.01]\n"),
                                    std::string("[cell]\nslews = [-0.01, 0.1]\nloads = [0.001, 0.01]\n"),
                                    std::string("cell = 1\n"), std::string(""), std::string("[cell\n")}) {
        std::string path = support::writeScratch(folder, "grids.toml", text);
        support::expectFailure([&] { readGrids(path); }, {path});
    }
    support::expectFailure([&] { readGrids(folder + "/absent.toml"); }, {"absent.toml"});
    std::filesystem::remove_all(folder);
}

namespace {

CharacteriseSetup twoNetSetup()
{
    CharacteriseSetup setup;
    setup.cell = "nokit__nand2_1";
    setup.innerNets = {"n1", "n2"};
    return setup;
}

}  // namespace

TEST(CharacterisePrecondition, ReadsEveryInnerNetOfEveryCase)
{
    std::string log = "level = 1.2\nnode 1 n2 0.25\nnode 0 n1 1.1\nnode 0 n2 1.15\nnode 1 n1 0.2\n";
    auto states = readPreconditionLog(log, twoNetSetup(), 2, "run");
    EXPECT_DOUBLE_EQ(states[0].at("n1"), 1.1);
    EXPECT_DOUBLE_EQ(states[0].at("n2"), 1.15);
    EXPECT_DOUBLE_EQ(states[1].at("n1"), 0.2);
    EXPECT_DOUBLE_EQ(states[1].at("n2"), 0.25);
}

TEST(CharacterisePrecondition, MissingOrGarbledNetsFail)
{
    CharacteriseSetup setup = twoNetSetup();
    EXPECT_THROW(readPreconditionLog("node 0 n1 1.1\nnode 0 n2 1.1\nnode 1 n1 0.2\n", setup, 2, "run"), FlowError);
    EXPECT_THROW(readPreconditionLog("node 0 n1 1.1\nnode 0 n3 1.1\n", setup, 1, "run"), FlowError);
    EXPECT_THROW(readPreconditionLog("node 0 n1 x\nnode 0 n2 1.1\n", setup, 1, "run"), FlowError);
    EXPECT_THROW(readPreconditionLog("node 2 n1 1\nnode 0 n1 1\nnode 0 n2 1\n", setup, 1, "run"), FlowError);
    EXPECT_THROW(readPreconditionLog("node 0 n1\nnode 0 n2 1\n", setup, 1, "run"), FlowError);
}

TEST(CharacterisePrecondition, DeckNeedsSettleAndRamp)
{
    CharacteriseSetup setup = twoNetSetup();
    EXPECT_THROW(preconditionDeck(setup, {}), FlowError);
}

namespace {

// A two-input cell with one rising and one falling case of pin A, and one rising and one falling of B
CharacteriseSetup nandSetup(std::vector<ArcCase>& cases)
{
    CharacteriseSetup setup;
    setup.cell = "nokit__nand2_1";
    setup.inputs = {"A", "B"};
    setup.vdd = 2.0;
    cases = {{"A", "Y", false, true, {{"B", true}}, "B"},
             {"A", "Y", true, false, {{"B", true}}, "B"},
             {"B", "Y", false, true, {{"A", true}}, "A"},
             {"B", "Y", true, false, {{"A", true}}, "A"}};
    return setup;
}

}  // namespace

TEST(CharacteriseLogs, ChargeOverSwingPerEdge)
{
    std::vector<ArcCase> cases;
    CharacteriseSetup setup = nandSetup(cases);
    auto charges = readChargeLog("charge 3 -5e-15\ncharge 0 4e-15\ncharge 1 -4.4e-15\ncharge 2 6e-15\n", setup, cases, "run");
    EXPECT_DOUBLE_EQ(charges["A"].rise, 0.002);
    EXPECT_DOUBLE_EQ(charges["A"].fall, 0.0022);
    EXPECT_DOUBLE_EQ(charges["B"].rise, 0.003);
    EXPECT_DOUBLE_EQ(charges["B"].fall, 0.0025);
}

TEST(CharacteriseLogs, MissingOrGarbledChargesFail)
{
    std::vector<ArcCase> cases;
    CharacteriseSetup setup = nandSetup(cases);
    for (const std::string& log : {std::string("charge 0 4e-15\ncharge 1 4e-15\ncharge 2 4e-15\n"),
                                   std::string("charge 0 4e-15\ncharge 1 4e-15\ncharge 2 4e-15\ncharge x 4e-15\n"),
                                   std::string("charge 0 4e-15\ncharge 1 4e-15\ncharge 2 4e-15\ncharge 4 4e-15\n"),
                                   std::string("charge 0 4e-15\ncharge 1 4e-15\ncharge 2 4e-15\ncharge 3 q\n"),
                                   std::string("charge 0 4e-15\ncharge 1 4e-15\ncharge 2 4e-15\ncharge 3\n")})
        support::expectFailure([&] { readChargeLog(log, setup, cases, "run"); }, {"run"});
}

TEST(CharacteriseLogs, LeakageByStateInNanowatts)
{
    std::vector<ArcCase> cases;
    CharacteriseSetup setup = nandSetup(cases);
    auto leakage = readLeakageLog("state 3 4e-12\nstate 0 1e-12\nstate 2 3e-12\nstate 1 2e-12\n", setup, "run");
    ASSERT_EQ(leakage.size(), 4u);
    EXPECT_EQ(leakage[1].first, "!A&B");
    EXPECT_DOUBLE_EQ(leakage[1].second, 0.002);
    EXPECT_EQ(leakage[3].first, "A&B");
    EXPECT_DOUBLE_EQ(leakage[3].second, 0.004);
}

TEST(CharacteriseLogs, MissingNegativeOrGarbledLeakageFails)
{
    std::vector<ArcCase> cases;
    CharacteriseSetup setup = nandSetup(cases);
    for (const std::string& log : {std::string("state 0 1e-12\nstate 1 1e-12\nstate 2 1e-12\n"),
                                   std::string("state 0 1e-12\nstate 1 1e-12\nstate 2 1e-12\nstate 3 -1e-15\n"),
                                   std::string("state 0 1e-12\nstate 1 1e-12\nstate 2 1e-12\nstate 3 x\n"),
                                   std::string("state 0 1e-12\nstate 1 1e-12\nstate 2 1e-12\nstate 4 1e-12\n"),
                                   std::string("state 0 1e-12\nstate 1 1e-12\nstate 2 1e-12\nstate three 1e-12\n")})
        support::expectFailure([&] { readLeakageLog(log, setup, "run"); }, {"run"});
}

namespace {

// A two-input nor, whose side input is held low while the other pin switches
CharacteriseSetup norSetup()
{
    CharacteriseSetup setup;
    setup.cell = "nokit__nor2_1";
    setup.corner = "tt_025C_1v80";
    setup.netlist = "nokit__nor2_1.sp";
    setup.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
    setup.inputs = {"A", "B"};
    setup.outputs.emplace("Y", Function::parse("!(A|B)"));
    setup.vdd = 1.8;
    setup.temperature = 25;
    setup.slews = {0.01, 0.5};
    setup.loads = {0.001, 0.01};
    setup.models = ".include \"models/fet.spice\"";
    setup.options = "decks/options.spice";
    setup.runFolder = "runs";
    setup.settle = 10e-9;
    setup.previousRamp = 100e-12;
    return setup;
}

}  // namespace

TEST(CharacteriseDeck, SideInputHeldLowIsDrivenAtZero)
{
    CharacteriseSetup setup = norSetup();
    std::vector<ArcGroup> groups = arcGroups(setup);
    ASSERT_EQ(groups.size(), 2u);
    std::vector<ArcCase> cases = groups[0].cases;
    ASSERT_EQ(cases.size(), 2u);
    for (const ArcCase& arcCase : cases)
        ASSERT_FALSE(arcCase.sideState.at("B")) << arcCase.when;

    std::string deck = preconditionDeck(setup, cases);
    std::vector<std::string> side = linesStarting(deck, "alter @VB[pwl]");
    ASSERT_EQ(side.size(), 2u) << deck;
    for (const std::string& line : side)
        EXPECT_EQ(line, "alter @VB[pwl] = [ 0 0 ]");

    // A side input held high is driven at the supply
    cases[0].sideState["B"] = true;
    side = linesStarting(preconditionDeck(setup, cases), "alter @VB[pwl]");
    ASSERT_EQ(side.size(), 2u);
    EXPECT_EQ(side[0], "alter @VB[pwl] = [ 0 1.8 ]");
    EXPECT_EQ(side[1], "alter @VB[pwl] = [ 0 0 ]");
}

TEST(CharacteriseDeck, FineStepIsAFortiethOfTheRamp)
{
    CharacteriseSetup setup = norSetup();
    ArcCase arcCase = arcGroups(setup)[0].cases[0];
    std::vector<GridPoint> points = {{0.01, 0.001}, {0.5, 0.01}};
    std::string deck = delayDeck(setup, arcCase, points);

    std::vector<std::string> steps = linesStarting(deck, "let finemax = ");
    ASSERT_EQ(steps.size(), 2u) << deck;
    for (size_t k = 0; k < points.size(); ++k) {
        double ramp = rampTime(points[k].slew, setup.thresholds, arcCase.inputRises) * 1e-9;
        double step = parseNumber(steps[k].substr(std::string("let finemax = ").size()), "fine step");
        EXPECT_NEAR(step, ramp / 40, 1e-6 * ramp / 40) << steps[k];
    }

    // A faster output edge sets the step instead, also at a fortieth
    EXPECT_EQ(linesStarting(deck, "  let finemax = window / 40").size(), 2u) << deck;
}
