// Shift summary tests
#include <gtest/gtest.h>

#include "ageing/summary.h"
#include "common/error.h"

using namespace idle;

TEST(ShiftSummary, PlacesWorkloadsSideBySide)
{
    std::vector<ShiftRow> random = {{"cell", "X1", "pfet", "digital", 0.5, 0.0304}, {"cell", "X2", "nfet", "digital", 0.5, 0.0171}};
    std::vector<ShiftRow> sleep = {{"cell", "X2", "nfet", "digital", 0.4, 0.0165}, {"cell", "X1", "pfet", "digital", 0.6, 0.0328}};
    std::string text = shiftSummary("lib", {"random", "sleep"}, {random, sleep}, "test");
    EXPECT_NE(text.find("| cell | X1 | pfet | digital | 0.500 | 30.40 | 0.600 | 32.80 |"), std::string::npos) << text;
    EXPECT_NE(text.find("| cell | X2 | nfet | digital | 0.500 | 17.10 | 0.400 | 16.50 |"), std::string::npos) << text;
}

TEST(ShiftSummary, MissingTransistorFails)
{
    std::vector<ShiftRow> random = {{"cell", "X1", "pfet", "digital", 0.5, 0.03}, {"cell", "X2", "nfet", "digital", 0.5, 0.02}};
    std::vector<ShiftRow> sleep = {{"cell", "X1", "pfet", "digital", 0.6, 0.03}};
    EXPECT_THROW(shiftSummary("lib", {"random", "sleep"}, {random, sleep}, "test"), FlowError);
    EXPECT_THROW(shiftSummary("lib", {"sleep", "random"}, {sleep, random}, "test"), FlowError);
    EXPECT_THROW(shiftSummary("lib", {"random"}, {random, sleep}, "test"), FlowError);
}
