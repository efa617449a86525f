// Table lookup tests
#include <gtest/gtest.h>

#include "common/error.h"
#include "liberty/model.h"

namespace {

// Corners of every cell differ, and neither axis is uniform.
idle::Table2D sample()
{
    idle::Table2D table;
    table.slews = {0.1, 0.2, 0.5};
    table.loads = {0.01, 0.03, 0.07};
    table.values = {{1, 2, 4}, {3, 5, 8}, {6, 9, 15}};
    return table;
}

}  // namespace

TEST(LibertyTable, GridPointsReturnTheirValues)
{
    idle::Table2D table = sample();
    for (size_t i = 0; i < table.slews.size(); ++i)
        for (size_t j = 0; j < table.loads.size(); ++j)
            EXPECT_DOUBLE_EQ(table.at(table.slews[i], table.loads[j]), table.values[i][j]);
}

TEST(LibertyTable, OffGridInBothAxes)
{
    idle::Table2D table = sample();

    // First intervals, weights 0.5 and 0.5: (1 + 3 + 5 + 2) / 4
    EXPECT_NEAR(table.at(0.15, 0.02), 2.75, 1e-12);

    // Last intervals, slew weight 0.25 and load weight 0.75:
    // 0.75*0.25*5 + 0.25*0.25*9 + 0.25*0.75*15 + 0.75*0.75*8 = 8.8125 (9.3125 with the axes swapped)
    EXPECT_NEAR(table.at(0.275, 0.06), 8.8125, 1e-12);

    // Last slew interval on the last load, halfway between 8 and 15
    EXPECT_NEAR(table.at(0.35, 0.07), 11.5, 1e-12);

    // First slew interval, last load interval, slew weight 0.2 and load weight 0.25:
    // 0.8*0.75*2 + 0.2*0.75*5 + 0.2*0.25*8 + 0.8*0.25*4 = 3.15
    EXPECT_NEAR(table.at(0.12, 0.04), 3.15, 1e-12);
}

TEST(LibertyTable, PointsOutsideTheAxesFail)
{
    idle::Table2D table = sample();
    EXPECT_NO_THROW(table.at(0.5, 0.07));
    EXPECT_THROW(table.at(0.5 * (1 + 1e-6), 0.05), idle::FlowError);
    EXPECT_THROW(table.at(0.1 * (1 - 1e-6), 0.05), idle::FlowError);
    EXPECT_THROW(table.at(0.3, 0.07 * (1 + 1e-6)), idle::FlowError);
    EXPECT_THROW(table.at(0.3, 0.01 * (1 - 1e-5)), idle::FlowError);
}

TEST(LibertyTable, MalformedTablesFail)
{
    idle::Table2D rows = sample();
    rows.values.pop_back();
    EXPECT_THROW(rows.at(0.2, 0.03), idle::FlowError);

    idle::Table2D columns = sample();
    columns.values[1].pop_back();
    EXPECT_THROW(columns.at(0.2, 0.03), idle::FlowError);

    idle::Table2D falling = sample();
    falling.loads = {0.01, 0.07, 0.03};
    EXPECT_THROW(falling.at(0.2, 0.03), idle::FlowError);

    idle::Table2D empty;
    EXPECT_THROW(empty.at(0.2, 0.03), idle::FlowError);
}

TEST(LibertyTable, SinglePointAxis)
{
    idle::Table2D table;
    table.slews = {0.1};
    table.loads = {0.01, 0.03};
    table.values = {{1, 3}};
    EXPECT_NEAR(table.at(0.1, 0.02), 2, 1e-12);
    EXPECT_THROW(table.at(0.11, 0.02), idle::FlowError);
}
