// Liberty cell assembly tests
#include <gtest/gtest.h>

#include <algorithm>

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
