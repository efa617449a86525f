// Liberty function tests
#include <gtest/gtest.h>

#include "common/error.h"
#include "common/logic.h"

using idle::Function;

TEST(Function, ReadsTheKitForms)
{
    Function nand3 = Function::parse("(!A) | (!B) | (!C)");
    EXPECT_EQ(nand3.variables(), (std::vector<std::string>{"A", "B", "C"}));
    EXPECT_FALSE(nand3.evaluate({{"A", true}, {"B", true}, {"C", true}}));
    EXPECT_TRUE(nand3.evaluate({{"A", true}, {"B", false}, {"C", true}}));

    Function xnor = Function::parse("!(A^B)");
    EXPECT_TRUE(xnor.evaluate({{"A", true}, {"B", true}}));
    EXPECT_FALSE(xnor.evaluate({{"A", false}, {"B", true}}));

    Function implicit = Function::parse("A1 A2 + B1'");
    EXPECT_TRUE(implicit.evaluate({{"A1", true}, {"A2", true}, {"B1", true}}));
    EXPECT_FALSE(implicit.evaluate({{"A1", true}, {"A2", false}, {"B1", true}}));
    EXPECT_TRUE(implicit.evaluate({{"A1", false}, {"A2", false}, {"B1", false}}));
}

TEST(Function, PrecedenceOfAndOverOr)
{
    Function function = Function::parse("A | B & C");
    EXPECT_TRUE(function.evaluate({{"A", true}, {"B", false}, {"C", false}}));
    EXPECT_FALSE(function.evaluate({{"A", false}, {"B", true}, {"C", false}}));
}

TEST(Function, GarbledTextFails)
{
    EXPECT_THROW(Function::parse("(A & B"), idle::FlowError);
    EXPECT_THROW(Function::parse("A & "), idle::FlowError);
    EXPECT_THROW(Function::parse("A # B"), idle::FlowError);
    EXPECT_THROW(Function::parse("A").evaluate({{"B", true}}), idle::FlowError);
}

TEST(Function, WhenTextListsStates)
{
    EXPECT_EQ(idle::whenText({"A", "B", "C"}, {{"A", false}, {"C", true}}), "!A&C");
    EXPECT_EQ(idle::whenText({"A"}, {}), "1");
}
