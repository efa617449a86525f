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

TEST(ShiftSummary, RecoveryTableOfInv8)
{
    PdoConfig config = loadPdoConfig(std::string(PROJECT_ROOT) + "/config/pdo_assumed.toml");
    std::vector<ShiftRow> random = {{"lib__inv_8", "X1", "pfet", "digital", 0.5, 0.0304, {}},
                                    {"lib__nand3_1", "X2", "nfet", "digital", 0.5, 0.0171, {}},
                                    {"lib__inv_8", "X3", "nfet", "digital", 0.5, 0.0062, {}}};
    std::vector<ShiftRow> sleep = {{"lib__inv_8", "X3", "nfet", "digital", 0.4, 0.0051, {}},
                                   {"lib__nand3_1", "X2", "nfet", "digital", 0.4, 0.0165, {}},
                                   {"lib__inv_8", "X1", "pfet", "digital", 0.6, 0.0328, {}}};
    std::string text = recoverySummary(config, "lib", {"random", "sleep"}, {random, sleep});
    std::printf("%s", text.c_str());

    // Each polarity's DC figures beside the inv_8 rows, and no row of another cell
    for (bool pfet : {true, false}) {
        double stressed = dcShift(config, pfet, 1.8, kSecondsPerYear), rested = restedShift(config, pfet, kSecondsPerYear, 1e3);
        char row[200];
        std::snprintf(row, sizeof row, "| %s | %s | digital | %s | %.2f | %.2f | %.1f%% |", pfet ? "X1" : "X3",
                      pfet ? "pfet" : "nfet", pfet ? "30.40 | 32.80" : "6.20 | 5.10", stressed * 1e3, rested * 1e3,
                      100 * (1 - rested / stressed));
        EXPECT_NE(text.find(row), std::string::npos) << row;
        EXPECT_LT(rested, stressed);
    }
    EXPECT_EQ(text.find("X2"), std::string::npos);

    // A transistor missing from one workload, and a library without inv_8
    std::vector<ShiftRow> short_ = {sleep[0]};
    EXPECT_THROW(recoverySummary(config, "lib", {"random", "sleep"}, {random, short_}), FlowError);
    std::string none = recoverySummary(config, "other", {"random"}, {random});
    EXPECT_NE(none.find("other__inv_8 is not among the cells"), std::string::npos) << none;
    EXPECT_EQ(none.find("| Transistor |"), std::string::npos) << none;
}
