// Measured result checks
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <nlohmann/json.hpp>

#include "characterise/characterise.h"
#include "common/error.h"
#include "common/text.h"
#include "support.h"

using namespace idle;

namespace {

const std::string runFolder = "runs/tt_025C_1v80/nokit__nand2_1";
const std::string committedResult = std::string(PROJECT_ROOT) + "/tests/cases/characterise/sky130_fd_sc_hd__nand3_1.json";

// A nand2 on a 3 by 3 grid: A rising and falling with B high, every value inside its range and rising with load
CellResult madeUp()
{
    CellResult result;
    result.cell = "nokit__nand2_1";
    result.corner = "tt_025C_1v80";
    result.vdd = 1.8;
    result.slews = {0.01, 0.1, 1.0};
    result.loads = {0.001, 0.01, 0.1};
    result.runFolder = runFolder;
    result.groups.push_back({"A", "Y", "negative_unate", "", {}});
    for (bool inputRises : {true, false}) {
        CaseResult caseResult;
        caseResult.arcCase = {"A", "Y", !inputRises, inputRises, {{"B", true}}, "B"};
        for (double slew : result.slews) {
            caseResult.delay.emplace_back();
            caseResult.transition.emplace_back();
            for (double load : result.loads) {
                caseResult.delay.back().push_back(0.02 + 0.1 * slew + 5 * load + (inputRises ? 0.001 : 0));
                caseResult.transition.back().push_back(0.01 + 0.05 * slew + 8 * load + (inputRises ? 0.002 : 0));
            }
        }
        caseResult.restedDelay = caseResult.delay;
        caseResult.restedTransition = caseResult.transition;
        for (auto& row : caseResult.restedDelay)
            for (double& value : row)
                value *= 1.1;
        result.groups.back().cases.push_back(caseResult);
    }
    result.capacitance["A"] = {0.0021, 0.0022};
    result.capacitance["B"] = {0.0023, 0.0024};
    result.leakage = {{"!A&!B", 0.001}, {"!A&B", 0.002}, {"A&!B", 0.003}, {"A&B", 0.02}};
    return result;
}

std::vector<std::vector<double>>& table(CellResult& result, size_t caseIndex, bool delay, bool rested = false)
{
    CaseResult& caseResult = result.groups[0].cases[caseIndex];
    if (rested)
        return delay ? caseResult.restedDelay : caseResult.restedTransition;
    return delay ? caseResult.delay : caseResult.transition;
}

// The run folder of the first case (A rising) and of the second (A falling), after the recent edge or at rest
std::string caseFolder(size_t caseIndex, bool rested = false)
{
    return runFolder + (caseIndex == 0 ? "/A_rise_Y_B" : "/A_fall_Y_B") + (rested ? "_rested" : "");
}
const std::vector<std::string> caseFolders = {caseFolder(0), caseFolder(1)};

}  // namespace

TEST(CharacteriseResult, MadeUpAndCommittedResultsPass)
{
    EXPECT_NO_THROW(checkCellResult(madeUp()));
    CellResult committed = readCellResult(committedResult);
    EXPECT_EQ(committed.runFolder, "build/runs/tt_025C_1v80/sky130_fd_sc_hd__nand3_1");
    EXPECT_EQ(committed.groups.size(), 3u);
    EXPECT_NO_THROW(checkCellResult(committed));
}

TEST(CharacteriseResult, DelayJustPastEachLimit)
{
    for (bool rested : {false, true})
        for (size_t k = 0; k < 2; ++k) {
            CellResult result = madeUp();
            auto& delays = table(result, k, true, rested);
            delays[0][0] = leastDelay;
            delays[2][2] = greatestDelay;
            EXPECT_NO_THROW(checkCellResult(result));

            std::string name = rested ? "delay of A" : "delay";
            delays[0][0] = leastDelay - 1e-6;
            support::expectFailure([&] { checkCellResult(result); }, {"nokit__nand2_1", name, caseFolder(k, rested)});
            if (rested)
                support::expectFailure([&] { checkCellResult(result); }, {"at rest"});
            delays[0][0] = leastDelay;
            delays[2][2] = greatestDelay + 1e-6;
            support::expectFailure([&] { checkCellResult(result); }, {name, caseFolder(k, rested)});
        }
}

TEST(CharacteriseResult, SlewJustPastEachLimit)
{
    for (bool rested : {false, true})
        for (size_t k = 0; k < 2; ++k) {
            CellResult result = madeUp();
            auto& slews = table(result, k, false, rested);
            slews[0][0] = 1e-9;
            slews[1][2] = greatestSlew;
            EXPECT_NO_THROW(checkCellResult(result));

            for (double value : {0.0, -1e-9, -0.01}) {
                slews[0][0] = value;
                support::expectFailure([&] { checkCellResult(result); }, {"slew", caseFolder(k, rested)});
            }
            slews[0][0] = 1e-9;
            slews[1][2] = greatestSlew + 1e-6;
            support::expectFailure([&] { checkCellResult(result); }, {"slew", caseFolder(k, rested)});
        }
}

TEST(CharacteriseResult, CapacitanceJustPastEachLimit)
{
    for (bool rise : {true, false}) {
        CellResult result = madeUp();
        double& value = rise ? result.capacitance["B"].rise : result.capacitance["B"].fall;
        value = 1e-9;
        EXPECT_NO_THROW(checkCellResult(result));
        value = greatestCapacitance;
        EXPECT_NO_THROW(checkCellResult(result));

        for (double past : {0.0, -1e-9, greatestCapacitance + 1e-6}) {
            value = past;
            support::expectFailure([&] { checkCellResult(result); }, {"capacitance of B", runFolder + "/capacitance"});
        }
    }
}

TEST(CharacteriseResult, LeakageJustPastEachLimit)
{
    for (size_t state : {0, 3}) {
        CellResult result = madeUp();
        result.leakage[state].second = 0;
        EXPECT_NO_THROW(checkCellResult(result));
        result.leakage[state].second = greatestLeakage;
        EXPECT_NO_THROW(checkCellResult(result));

        for (double past : {-1e-9, greatestLeakage + 1e-6}) {
            result.leakage[state].second = past;
            support::expectFailure([&] { checkCellResult(result); },
                                   {"leakage when " + result.leakage[state].first, runFolder + "/leakage"});
        }
    }
}

TEST(CharacteriseResult, NotANumberFails)
{
    for (bool rested : {false, true})
        for (size_t k = 0; k < 2; ++k)
            for (bool delay : {true, false}) {
                CellResult result = madeUp();
                table(result, k, delay, rested)[1][1] = NAN;
                support::expectFailure([&] { checkCellResult(result); }, {caseFolder(k, rested)});
            }
    CellResult result = madeUp();
    result.capacitance["A"].fall = NAN;
    support::expectFailure([&] { checkCellResult(result); }, {runFolder + "/capacitance"});
    result = madeUp();
    result.leakage[1].second = NAN;
    support::expectFailure([&] { checkCellResult(result); }, {runFolder + "/leakage"});
}

TEST(CharacteriseResult, FallWithLoadIsFoundWhereverItIs)
{
    // Swap every pair of neighbours in turn: the rising order passes and the falling order fails
    for (bool rested : {false, true})
        for (size_t k = 0; k < 2; ++k)
            for (bool delay : {true, false})
                for (size_t i = 0; i < 3; ++i)
                    for (size_t j = 0; j + 1 < 3; ++j) {
                        CellResult result = madeUp();
                        std::vector<double>& row = table(result, k, delay, rested)[i];
                        ASSERT_LT(row[j], row[j + 1]);
                        EXPECT_NO_THROW(checkCellResult(result));
                        std::swap(row[j], row[j + 1]);
                        support::expectFailure([&] { checkCellResult(result); },
                                               {delay ? "delay" : "slew", "falls", caseFolder(k, rested)});
                    }

    // Equal neighbours do not fall
    CellResult result = madeUp();
    table(result, 1, true)[2][1] = table(result, 1, true)[2][0];
    table(result, 0, false)[0][2] = table(result, 0, false)[0][1];
    table(result, 0, true, true)[1][1] = table(result, 0, true, true)[1][0];
    EXPECT_NO_THROW(checkCellResult(result));
}

TEST(CharacteriseResult, TableOffItsAxesFails)
{
    for (bool rested : {false, true}) {
        CellResult rows = madeUp();
        table(rows, 1, true, rested).pop_back();
        support::expectFailure([&] { checkCellResult(rows); }, {"slew axis", caseFolder(1, rested)});
        CellResult columns = madeUp();
        table(columns, 0, false, rested)[2].pop_back();
        support::expectFailure([&] { checkCellResult(columns); }, {"load axis", caseFolder(0, rested)});
    }
}

TEST(CharacteriseResult, LostExponentFromTheLogFails)
{
    // A delay of 1.23146e-11 s logged as 1.23146, and a leakage of 6.5e-18 W logged as 6.5
    CellResult committed = readCellResult(committedResult);
    std::string folder = committed.runFolder + "/A_rise_Y_B_C";
    auto lost = readDelayLog("point 0 1.23146 1e-9 1.05e-9\n", 1, 1, folder);
    CaseResult& first = committed.groups[0].cases[0];
    ASSERT_EQ(first.arcCase.when, "B&C");
    ASSERT_TRUE(first.arcCase.inputRises);
    first.delay.back().back() = lost[0].delay;
    support::expectFailure([&] { checkCellResult(committed); }, {"sky130_fd_sc_hd__nand3_1", "1.23146e+09", folder});

    committed = readCellResult(committedResult);
    committed.leakage.back().second = 6.5e9;
    support::expectFailure([&] { checkCellResult(committed); }, {"leakage", committed.runFolder + "/leakage"});
}

TEST(CharacteriseResult, WriteRefusesAFailingResultAndKeepsTheFile)
{
    std::string scratch = support::scratchFolder("idle-stress-result");
    std::string path = scratch + "/nokit__nand2_1.json";
    writeCellResult(path, madeUp());
    std::string before = readFile(path);

    CellResult failing = madeUp();
    table(failing, 0, true)[1][2] = 1.2e9;
    support::expectFailure([&] { writeCellResult(path, failing); }, {caseFolders[0]});
    EXPECT_EQ(readFile(path), before);
    EXPECT_FALSE(std::filesystem::exists(path + ".partial"));
    std::filesystem::remove_all(scratch);
}

TEST(CharacteriseResult, ReadRefusesAFailingResult)
{
    std::string scratch = support::scratchFolder("idle-stress-result");
    std::string path = scratch + "/nokit__nand2_1.json";
    writeCellResult(path, madeUp());
    CellResult back = readCellResult(path);
    EXPECT_EQ(back.runFolder, runFolder);
    EXPECT_EQ(back.groups[0].cases[1].delay, madeUp().groups[0].cases[1].delay);
    EXPECT_EQ(back.groups[0].cases[1].restedDelay, madeUp().groups[0].cases[1].restedDelay);
    EXPECT_EQ(back.groups[0].cases[0].restedTransition, madeUp().groups[0].cases[0].restedTransition);
    EXPECT_TRUE(back.stackNets.empty());

    // A slew that lost its exponent
    nlohmann::json document = nlohmann::json::parse(readFile(path));
    document["arcs"][0]["cases"][1]["transition_ns"][2][0] = 2.5e9;
    writeFile(path, document.dump(1));
    support::expectFailure([&] { readCellResult(path); }, {path, "slew", caseFolders[1]});

    // A result without its run folder
    document = nlohmann::json::parse(readFile(path));
    document["arcs"][0]["cases"][1]["transition_ns"][2][0] = 0.06;
    document.erase("run_folder");
    writeFile(path, document.dump(1));
    support::expectFailure([&] { readCellResult(path); }, {path, "run_folder"});

    // A result without its rested tables, with a short one, or without its stack nets
    for (const char* key : {"rested_delay_ns", "rested_transition_ns"}) {
        writeCellResult(path, madeUp());
        document = nlohmann::json::parse(readFile(path));
        document["arcs"][0]["cases"][0].erase(key);
        writeFile(path, document.dump(1));
        support::expectFailure([&] { readCellResult(path); }, {path, key});
        document["arcs"][0]["cases"][0][key] = document["arcs"][0]["cases"][1]["delay_ns"];
        document["arcs"][0]["cases"][0][key].erase(2);
        writeFile(path, document.dump(1));
        support::expectFailure([&] { readCellResult(path); }, {path, "slew axis"});
    }
    writeCellResult(path, madeUp());
    document = nlohmann::json::parse(readFile(path));
    document.erase("stack_nets");
    writeFile(path, document.dump(1));
    support::expectFailure([&] { readCellResult(path); }, {path, "stack_nets"});

    // Stack nets come back as written
    CellResult stacked = madeUp();
    stacked.stackNets = {"a_109_47#", "a_193_47#"};
    writeCellResult(path, stacked);
    EXPECT_EQ(readCellResult(path).stackNets, stacked.stackNets);
    std::filesystem::remove_all(scratch);
}
