// Characterisation tests
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "characterise/arcs.h"
#include "characterise/characterise.h"
#include "characterise/grid.h"
#include "support.h"
#include "common/error.h"

using namespace idle;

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

TEST(CharacteriseArcs, XnorIsNonUnateWithTwoSideStates)
{
    auto groups = arcsOf("Y", Function::parse("!(A^B)"), {"A", "B"});
    ASSERT_EQ(groups.size(), 2u);
    EXPECT_EQ(groups[0].sense, "non_unate");
    EXPECT_EQ(groups[0].cases.size(), 4u);
}

TEST(CharacteriseArcs, PositiveUnateAndUnusedPin)
{
    auto groups = arcsOf("X", Function::parse("A&B"), {"A", "B", "C"});
    ASSERT_EQ(groups.size(), 2u);
    EXPECT_EQ(groups[0].sense, "positive_unate");
    EXPECT_EQ(groups[0].cases.size(), 4u);  // two states of C, two edges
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

TEST(CharacteriseDeck, TemplateNeedsEveryKey)
{
    EXPECT_EQ(fillTemplate("* {{a}} and {{b}}", {{"a", "1"}, {"b", "2"}}), "* 1 and 2");
    EXPECT_THROW(fillTemplate("* {{a}} and {{b}}", {{"a", "1"}}), FlowError);
    EXPECT_THROW(fillTemplate("* {{a", {{"a", "1"}}), FlowError);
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
