// Liberty cell assembly tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "characterise/grid.h"
#include "common/error.h"
#include "liberty/assemble.h"

using namespace idle;

namespace {

CaseResult side(bool outputRises, bool level, std::vector<std::vector<double>> delay)
{
    CaseResult result;
    result.arcCase.relatedPin = "A";
    result.arcCase.outputPin = "Y";
    result.arcCase.outputRises = outputRises;
    result.arcCase.inputRises = outputRises == level;
    result.arcCase.sideState = {{"B", level}};
    result.arcCase.when = level ? "B" : "!B";
    result.transition = delay;
    for (auto& row : result.transition)
        for (double& value : row)
            value = value * 2 + (level ? 0.001 : 0.002);
    result.delay = std::move(delay);
    result.restedDelay = result.delay;
    result.restedTransition = result.transition;
    return result;
}

// An xnor-like cell whose two side states are each slowest at one point
CellResult measured(bool reversed)
{
    CellResult result;
    result.cell = "nokit__xnor2_1";
    result.corner = "tt_025C_1v80";
    result.vdd = 1.8;
    result.slews = {0.01, 0.1};
    result.loads = {0.001, 0.01};
    GroupResult group{"A", "Y", "non_unate", "", {}};
    group.cases.push_back(side(true, true, {{0.030, 0.050}, {0.040, 0.070}}));
    group.cases.push_back(side(true, false, {{0.035, 0.045}, {0.040, 0.071}}));
    group.cases.push_back(side(false, true, {{0.020, 0.030}, {0.025, 0.035}}));
    group.cases.push_back(side(false, false, {{0.021, 0.029}, {0.026, 0.034}}));
    if (reversed)
        std::reverse(group.cases.begin(), group.cases.end());
    result.groups.push_back(group);
    GroupResult other = group;
    other.relatedPin = "B";
    for (CaseResult& caseResult : other.cases)
        caseResult.arcCase.relatedPin = "B";
    result.groups.push_back(other);
    result.capacitance = {{"A", {0.002, 0.0022}}, {"B", {0.003, 0.003}}};
    result.leakage = {{"!A&!B", 1.0}, {"!A&B", 2.0}, {"A&!B", 3.0}, {"A&B", 6.0}};
    return result;
}

KitCell facts()
{
    KitCell cell;
    cell.name = "nokit__xnor2_1";
    cell.pins.push_back({"A", "input", "", std::nullopt, std::nullopt, {}});
    cell.pins.push_back({"B", "input", "", std::nullopt, std::nullopt, {}});
    cell.pins.push_back({"Y", "output", "!(A^B)", std::nullopt, std::nullopt, {}});
    return cell;
}

}  // namespace

TEST(LibertyAssemble, SlowestSideStateAtEveryPointInBothOrders)
{
    for (bool reversed : {false, true}) {
        CellResult result = measured(reversed);
        Table2D delay, transition;
        slowestTables(result, result.groups[0], true, delay, transition);
        EXPECT_DOUBLE_EQ(delay.values[0][0], 0.035) << reversed;
        EXPECT_DOUBLE_EQ(delay.values[0][1], 0.050) << reversed;
        EXPECT_DOUBLE_EQ(delay.values[1][1], 0.071) << reversed;
        EXPECT_DOUBLE_EQ(transition.values[0][0], 0.072) << "transition follows the slowest state";
        EXPECT_DOUBLE_EQ(transition.values[0][1], 0.101);

        slowestTables(result, result.groups[0], false, delay, transition);
        EXPECT_DOUBLE_EQ(delay.values[0][0], 0.021);
        EXPECT_DOUBLE_EQ(delay.values[0][1], 0.030);
    }
}

TEST(LibertyAssemble, CellCarriesPinsArcsAndLeakage)
{
    CellModel cell = cellModel(measured(false), facts(), 8.7584);
    ASSERT_EQ(cell.pins.size(), 3u);
    EXPECT_DOUBLE_EQ(cell.pins[0].capacitance, 0.0021);
    EXPECT_DOUBLE_EQ(cell.pins[0].riseCapacitance, 0.002);
    EXPECT_DOUBLE_EQ(cell.pins[0].fallCapacitance, 0.0022);
    EXPECT_EQ(cell.pins[2].arcs.size(), 2u);
    EXPECT_EQ(cell.pins[2].arcs[0].sense, "non_unate");
    EXPECT_DOUBLE_EQ(cell.pins[2].maxCapacitance, 0.01);
    EXPECT_DOUBLE_EQ(cell.cellLeakage, 3.0);
    EXPECT_EQ(cell.leakage.size(), 4u);
}

TEST(LibertyAssemble, MissingFiguresFail)
{
    CellResult noCapacitance = measured(false);
    noCapacitance.capacitance.erase("B");
    EXPECT_THROW(cellModel(noCapacitance, facts(), 1.0), FlowError);

    CellResult noLeakage = measured(false);
    noLeakage.leakage.clear();
    EXPECT_THROW(cellModel(noLeakage, facts(), 1.0), FlowError);

    CellResult noFall = measured(false);
    for (GroupResult& group : noFall.groups)
        group.cases.resize(2);
    EXPECT_THROW(cellModel(noFall, facts(), 1.0), FlowError);

    CellResult noArcs = measured(false);
    noArcs.groups.clear();
    EXPECT_THROW(cellModel(noArcs, facts(), 1.0), FlowError);
}

// Figures between the two histories, by hand: both on the 2 ps floor, both on the 5% bound, and one each
TEST(LibertyAssemble, BalancedValueBetweenTheHistoriesByHand)
{
    struct Case {
        double recent, rested, value, share;
    };
    const Case cases[] = {
        {0.02260, 0.02909, 0.025845, 0.00649 / 0.004},                        // 2 ps and 2 ps
        {0.100, 0.120, (0.100 * 0.006 + 0.120 * 0.005) / 0.011, 0.020 / 0.011},  // 5 ps and 6 ps
        {0.030, 0.050, (0.030 * 0.0025 + 0.050 * 0.002) / 0.0045, 0.020 / 0.0045},  // 2 ps and 2.5 ps
    };
    for (const Case& one : cases)
        for (bool swapped : {false, true}) {
            Balanced found = swapped ? balanceHistories(one.rested, one.recent) : balanceHistories(one.recent, one.rested);
            std::printf("recent %.2f ps, rested %.2f ps%s: %.4f ps, %.4f of the bound\n", one.recent * 1e3,
                        one.rested * 1e3, swapped ? " (swapped)" : "", found.value * 1e3, found.share);
            EXPECT_NEAR(found.value, one.value, 1e-12);
            EXPECT_NEAR(found.share, one.share, 1e-9);

            // Miss both histories by the same share of each one's own bound
            double recentBound = std::max(0.05 * one.recent, 0.002), restedBound = std::max(0.05 * one.rested, 0.002);
            EXPECT_NEAR(std::fabs(found.value - one.recent) / recentBound, found.share, 1e-9);
            EXPECT_NEAR(std::fabs(found.value - one.rested) / restedBound, found.share, 1e-9);
        }
    Balanced same = balanceHistories(0.040, 0.040);
    EXPECT_DOUBLE_EQ(same.value, 0.040);
    EXPECT_DOUBLE_EQ(same.share, 0.0);
}

// Each history takes its own slowest side state: one state is slowest after the recent edge, the other at rest
TEST(LibertyAssemble, EachHistoryTakesItsOwnSlowestSideState)
{
    for (bool reversed : {false, true}) {
        CellResult result = measured(reversed);
        GroupResult& group = result.groups[0];
        for (CaseResult& caseResult : group.cases) {
            bool high = caseResult.arcCase.sideState.at("B");
            if (!caseResult.arcCase.outputRises)
                continue;
            caseResult.delay[0][0] = high ? 0.040 : 0.030;
            caseResult.transition[0][0] = high ? 0.050 : 0.060;
            caseResult.restedDelay[0][0] = high ? 0.041 : 0.046;
            caseResult.restedTransition[0][0] = high ? 0.070 : 0.080;
        }
        Table2D delay, transition;
        HistorySpread spread = slowestTables(result, group, true, delay, transition);
        Balanced delays = balanceHistories(0.040, 0.046), transitions = balanceHistories(0.050, 0.080);
        EXPECT_DOUBLE_EQ(delay.values[0][0], delays.value) << reversed;
        EXPECT_DOUBLE_EQ(transition.values[0][0], transitions.value) << "the transition of each history's slowest state";
        EXPECT_DOUBLE_EQ(spread.delay.share, delays.share);
        EXPECT_DOUBLE_EQ(spread.transition.share, transitions.share);
        EXPECT_DOUBLE_EQ(spread.delay.slew, 0.01);
        EXPECT_DOUBLE_EQ(spread.delay.load, 0.001);
    }
}

// The worst share of a table over its points, with the larger share at either point
TEST(LibertyAssemble, WorstHistoryShareInBothOrders)
{
    for (bool later : {false, true}) {
        CellResult result = measured(false);
        for (CaseResult& caseResult : result.groups[0].cases) {
            caseResult.restedDelay[0][0] += later ? 0.001 : 0.003;
            caseResult.restedDelay[1][1] += later ? 0.003 : 0.001;
        }
        Table2D delay, transition;
        HistorySpread spread = slowestTables(result, result.groups[0], true, delay, transition);
        EXPECT_NEAR(spread.delay.share, later ? balanceHistories(0.071, 0.074).share : 0.75, 1e-12) << later;
        EXPECT_DOUBLE_EQ(spread.delay.slew, later ? 0.1 : 0.01);
        EXPECT_DOUBLE_EQ(spread.delay.load, later ? 0.01 : 0.001);
    }
}

// An arc just inside its cell's bound on the two histories is written, one just past it is left out and named
TEST(LibertyAssemble, ArcJustPastItsHistoryBoundIsLeftOut)
{
    for (bool stack : {false, true})
        for (double past : {0.999, 1.001}) {
            CellResult result = measured(false);
            if (stack)
                result.stackNets = {"a_109_47#"};
            double factor = stack ? stackBoundFactor : 1.0;
            EXPECT_DOUBLE_EQ(historyBoundFactor(result), factor);

            // Spread the B group's falling delay at one point by the share wanted; each side state alike
            double recent = 0.025, spread = past * factor * 0.004;
            for (CaseResult& caseResult : result.groups[1].cases)
                if (!caseResult.arcCase.outputRises) {
                    caseResult.delay[1][0] = recent;
                    caseResult.restedDelay[1][0] = recent + spread;
                }
            std::vector<LeftOutArc> leftOut;
            CellModel cell = cellModel(result, facts(), 8.7584, &leftOut);
            const PinModel& output = cell.pins[2];
            bool kept = past < 1;
            std::printf("%s cell, B fall delay %.3f of its bound: %s\n", stack ? "stack" : "plain", past * factor,
                        kept ? "kept" : "left out");
            EXPECT_EQ(output.arcs.size(), kept ? 2u : 1u);
            EXPECT_TRUE(completeCell(cell));
            ASSERT_EQ(leftOut.size(), kept ? 0u : 1u);
            if (!kept) {
                EXPECT_EQ(output.arcs[0].relatedPin, "A");
                EXPECT_EQ(leftOut[0].relatedPin, "B");
                EXPECT_FALSE(leftOut[0].outputRises);
                EXPECT_TRUE(leftOut[0].delay);
                EXPECT_NEAR(leftOut[0].worst.share, past * factor, 1e-9);
                EXPECT_DOUBLE_EQ(leftOut[0].worst.slew, 0.1);
                EXPECT_DOUBLE_EQ(leftOut[0].worst.load, 0.001);
                EXPECT_DOUBLE_EQ(leftOut[0].factor, factor);
            }
        }
}

// A cell whose every arc misses keeps no arc on its output, which completeCell tells
TEST(LibertyAssemble, CellWithoutArcsIsIncomplete)
{
    CellResult result = measured(false);
    for (GroupResult& group : result.groups)
        for (CaseResult& caseResult : group.cases)
            caseResult.restedTransition[0][0] += 0.1;
    std::vector<LeftOutArc> leftOut;
    CellModel cell = cellModel(result, facts(), 8.7584, &leftOut);
    EXPECT_EQ(leftOut.size(), 2u);
    EXPECT_TRUE(cell.pins[2].arcs.empty());
    EXPECT_FALSE(completeCell(cell));
    EXPECT_TRUE(completeCell(cellModel(measured(false), facts(), 8.7584)));
}

// A left-out arc is named by its worst table, whichever edge and figure that is
TEST(LibertyAssemble, LeftOutArcNamesItsWorstTableInBothOrders)
{
    for (bool riseWorse : {false, true}) {
        CellResult result = measured(false);
        for (CaseResult& caseResult : result.groups[1].cases) {
            bool worse = caseResult.arcCase.outputRises == riseWorse;
            if (caseResult.arcCase.outputRises)
                caseResult.restedDelay[0][1] += worse ? 0.006 : 0.005;
            else
                caseResult.restedTransition[1][0] += worse ? 0.006 : 0.005;
        }
        std::vector<LeftOutArc> leftOut;
        cellModel(result, facts(), 8.7584, &leftOut);
        ASSERT_EQ(leftOut.size(), 1u) << riseWorse;
        EXPECT_EQ(leftOut[0].outputRises, riseWorse);
        EXPECT_EQ(leftOut[0].delay, riseWorse) << "the rise case spreads its delay, the fall case its transition";
        double expected = riseWorse ? balanceHistories(0.050, 0.056).share : balanceHistories(0.054, 0.060).share;
        double other = riseWorse ? balanceHistories(0.054, 0.059).share : balanceHistories(0.050, 0.055).share;
        std::printf("worst %.3f of the bound, the other table %.3f\n", leftOut[0].worst.share, other);
        EXPECT_DOUBLE_EQ(leftOut[0].worst.share, expected);
        EXPECT_GT(expected, other);
    }
}
