// Shift summary tests
#include <gtest/gtest.h>

#include <cstdio>

#include "ageing/summary.h"
#include "common/error.h"
#include "support.h"

using namespace idle;

TEST(ShiftSummary, PlacesWorkloadsSideBySide)
{
    std::vector<ShiftRow> random = {{"cell", "X1", "pfet", "digital", 0.5, 0.0304, {}}, {"cell", "X2", "nfet", "digital", 0.5, 0.0171, {}}};
    std::vector<ShiftRow> sleep = {{"cell", "X2", "nfet", "digital", 0.4, 0.0165, {}}, {"cell", "X1", "pfet", "digital", 0.6, 0.0328, {}}};
    std::string text = shiftSummary("lib", {"random", "sleep"}, {random, sleep}, "test", 10.0);
    EXPECT_NE(text.find("| cell | X1 | pfet | digital | 0.500 | 30.40 | 0.600 | 32.80 |"), std::string::npos) << text;
    EXPECT_NE(text.find("| cell | X2 | nfet | digital | 0.500 | 17.10 | 0.400 | 16.50 |"), std::string::npos) << text;
}

TEST(ShiftSummary, MissingTransistorFails)
{
    std::vector<ShiftRow> random = {{"cell", "X1", "pfet", "digital", 0.5, 0.03, {}}, {"cell", "X2", "nfet", "digital", 0.5, 0.02, {}}};
    std::vector<ShiftRow> sleep = {{"cell", "X1", "pfet", "digital", 0.6, 0.03, {}}};
    EXPECT_THROW(shiftSummary("lib", {"random", "sleep"}, {random, sleep}, "test", 10.0), FlowError);
    EXPECT_THROW(shiftSummary("lib", {"sleep", "random"}, {sleep, random}, "test", 10.0), FlowError);
    EXPECT_THROW(shiftSummary("lib", {"random"}, {random, sleep}, "test", 10.0), FlowError);
}

TEST(ShiftSummary, ShowsEveryAgeAndRefusesMixedAges)
{
    ShiftRow pfet = {"cell", "X1", "pfet", "digital", 0.5, 0.0304, {}};
    pfet.earlier = {{1.0, 0.0221}, {3.0, 0.0262}};
    ShiftRow nfet = {"cell", "X2", "nfet", "digital", 0.5, 0.0171, {}};
    nfet.earlier = {{1.0, 0.0120}, {3.0, 0.0145}};
    ShiftRow sleepPfet = pfet, sleepNfet = nfet;
    sleepPfet.shift = 0.0328;
    std::string text = shiftSummary("lib", {"random", "sleep"}, {{pfet, nfet}, {sleepNfet, sleepPfet}}, "test", 10.0);
    EXPECT_NE(text.find("at 1, 3 and 10 years"), std::string::npos) << text;
    EXPECT_NE(text.find("| Duty random | dVth random 1 y (mV) | dVth random 3 y (mV) | dVth random 10 y (mV) | Duty sleep |"),
              std::string::npos) << text;
    EXPECT_NE(text.find("| cell | X1 | pfet | digital | 0.500 | 22.10 | 26.20 | 30.40 | 0.500 | 22.10 | 26.20 | 32.80 |"),
              std::string::npos) << text;

    // Other ages in the second table, and ages not below the lifetime, are refused
    sleepNfet.earlier = {{1.0, 0.0120}};
    idle::support::expectFailure([&] { shiftSummary("lib", {"random", "sleep"}, {{pfet, nfet}, {sleepNfet, sleepPfet}}, "test", 10.0); },
                                 {"X2", "sleep"});
    sleepNfet.earlier = {{1.0, 0.0120}, {2.0, 0.0145}};
    idle::support::expectFailure([&] { shiftSummary("lib", {"random", "sleep"}, {{pfet, nfet}, {sleepNfet, sleepPfet}}, "test", 10.0); },
                                 {"X2", "sleep"});
    EXPECT_THROW(shiftSummary("lib", {"random"}, {{pfet, nfet}}, "test", 3.0), FlowError);
    EXPECT_EQ(shiftSummary("lib", {"random"}, {{pfet, nfet}}, "test", 3.01).find("at 1, 3 and 3.01 years") != std::string::npos, true);
}

TEST(ShiftSummary, GrowthTableMatchesTheDcShifts)
{
    PdoConfig config = loadPdoConfig(std::string(PROJECT_ROOT) + "/config/pdo_assumed.toml");
    std::string text = growthSummary(config);
    std::printf("%s", text.c_str());
    char row[160];
    std::snprintf(row, sizeof row, "| nbti (pfets) | %.2f | %.2f | %.2f | %.3f |", dcShift(config, true, 1.8, kSecondsPerYear) * 1e3,
                  dcShift(config, true, 1.8, 3 * kSecondsPerYear) * 1e3, dcShift(config, true, 1.8, config.lifetime) * 1e3,
                  dcShift(config, true, 1.8, config.lifetime) / dcShift(config, true, 1.8, kSecondsPerYear));
    EXPECT_NE(text.find(row), std::string::npos) << row;
    EXPECT_NE(text.find("| pbti (nfets) |"), std::string::npos);
}
