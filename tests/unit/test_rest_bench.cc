// Rest bench of the written timing tables
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "cell_bench.h"
#include "characterise/characterise.h"
#include "characterise/grid.h"
#include "characterise/rest_bench.h"
#include "characterise/setup.h"
#include "commands.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/reader.h"
#include "netlist/netlist.h"
#include "spice/deck.h"
#include "spice/runs.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

namespace {

const std::string tablesPath = "tests/cases/rest/tables.lib";

// A hand-made setup of a cell with the default 50, 20 and 80% thresholds, a 10 ns settle and a 100 ps previous ramp
CharacteriseSetup handSetup(const std::string& cell, const std::vector<std::string>& inputs, const std::string& function)
{
    CharacteriseSetup setup;
    setup.cell = cell;
    setup.corner = "tt_025C_1v80";
    setup.netlist = "tests/cases/decks/nokit__nand3_1.sp";
    setup.ports = inputs;
    for (const char* port : {"VGND", "VNB", "VPB", "VPWR", "Y"})
        setup.ports.push_back(port);
    setup.inputs = inputs;
    setup.outputs.emplace("Y", Function::parse(function));
    setup.vdd = 1.8;
    setup.temperature = 25;
    setup.models = "* model lines";
    setup.options = "decks/options.spice";
    setup.runFolder = "build/runs/rest-tests";
    setup.settle = 10e-9;
    setup.previousRamp = 100e-12;
    return setup;
}

CharacteriseSetup nand2Setup()
{
    return handSetup("test__nand2", {"A", "B"}, "(!A) | (!B)");
}

CharacteriseSetup inverterSetup()
{
    return handSetup("sky130_fd_sc_hd__inv_8", {"A"}, "!A");
}

// The case of a related pin and input edge
ArcCase findCase(const CharacteriseSetup& setup, const std::string& pin, bool inputRises)
{
    for (const ArcGroup& group : arcGroups(setup))
        for (const ArcCase& arcCase : group.cases)
            if (arcCase.relatedPin == pin && arcCase.inputRises == inputRises)
                return arcCase;
    throw FlowError(setup.cell + " has no case of " + pin);
}

Transistor fet(const std::string& drain, const std::string& gate, const std::string& source, bool pfet)
{
    Transistor device;
    device.drain = drain;
    device.gate = gate;
    device.source = source;
    device.body = pfet ? "VPB" : "VNB";
    device.pfet = pfet;
    return device;
}

const LibertyGroup& tables()
{
    static const LibertyGroup library = readLiberty(tablesPath);
    return library;
}

ArcGroup groupOf(const std::string& pin, const std::string& sense, const std::string& when)
{
    ArcGroup group;
    group.relatedPin = pin;
    group.outputPin = "Y";
    group.sense = sense;
    group.when = when;
    return group;
}

RestComparison comparison(const std::string& point, bool stack, double table, double run)
{
    RestComparison item;
    item.cell = stack ? "test__nand2" : "sky130_fd_sc_hd__inv_8";
    item.stack = stack;
    item.point = point;
    item.table = "cell_fall";
    item.rest = "edge";
    item.tableValue = table;
    item.runValue = run;
    return item;
}

}  // namespace

// Each rest lays out the pin's PWL as its history says, every measure waits for the measured ramp, and the
// deck holds no .ic
TEST(RestBenchDeck, EachRestHasItsPwlAndMeasuresAfterTheMeasuredRamp)
{
    CharacteriseSetup setup = nand2Setup();
    ArcCase rising = findCase(setup, "A", true);
    ArcCase falling = findCase(setup, "A", false);
    ASSERT_TRUE(rising.sideState.at("B"));

    // A slew of 0.12 ns between 20 and 80% is a ramp of 0.2 ns
    std::vector<GridPoint> points = {{0.12, 0.002}};
    struct Expected {
        Rest rest;
        const ArcCase* arcCase;
        const char* pwl;
        const char* start;  // td of every measure
        const char* level;  // the pin's source at t = 0
    };
    const Expected expected[] = {
        {edgeRest(setup), &rising, "alter @VA[pwl] = [ 0 1.8 1e-11 1.8 1.1e-10 0 1.011e-08 0 1.031e-08 1.8 ]", "1.011e-08",
         "VA A 0 pwl(0 1.8)"},
        {dcRest(), &rising, "alter @VA[pwl] = [ 0 0 1e-11 0 2.1e-10 1.8 ]", "1e-11", "VA A 0 pwl(0 0)"},
        {microsecondRest(), &rising, "alter @VA[pwl] = [ 0 1.8 1e-11 1.8 1.1e-10 0 1.00011e-06 0 1.00031e-06 1.8 ]",
         "1.00011e-06", "VA A 0 pwl(0 1.8)"},
        {edgeRest(setup), &falling, "alter @VA[pwl] = [ 0 0 1e-11 0 1.1e-10 1.8 1.011e-08 1.8 1.031e-08 0 ]", "1.011e-08",
         "VA A 0 pwl(0 0)"},
        {dcRest(), &falling, "alter @VA[pwl] = [ 0 1.8 1e-11 1.8 2.1e-10 0 ]", "1e-11", "VA A 0 pwl(0 1.8)"},
    };
    for (const Expected& item : expected) {
        std::string label = item.rest.name + (item.arcCase->inputRises ? " rising" : " falling");
        std::string deck = restDeck(setup, *item.arcCase, points, item.rest);
        std::printf("%s: %s\n", label.c_str(), item.pwl);

        // Check the history of the pin and the side input
        EXPECT_EQ(linesStarting(deck, "alter @VA"), std::vector<std::string>{item.pwl}) << label;
        EXPECT_EQ(linesStarting(deck, "VA "), std::vector<std::string>{item.level}) << label;
        EXPECT_EQ(linesStarting(deck, "VB "), std::vector<std::string>{"VB B 0 pwl(0 1.8)"}) << label;
        EXPECT_EQ(deck.find(".ic"), std::string::npos) << label;
        EXPECT_NE(deck.find("\n.temp 25\n"), std::string::npos) << label;

        // Hold every crossing to the measured ramp: delay (two), window and slew (two each)
        std::vector<std::string> measures = linesStarting(deck, "meas tran");
        ASSERT_EQ(measures.size(), 3u) << label;
        size_t waits = 0;
        for (const std::string& line : measures) {
            for (size_t at = line.find(" td="); at != std::string::npos; at = line.find(" td=", at + 1)) {
                EXPECT_EQ(splitWords(line.substr(at))[0], std::string("td=") + item.start) << line;
                ++waits;
            }
        }
        EXPECT_EQ(waits, 6u) << label;

        // Find the output edge at a fortieth of the ramp, 5 ps, and run on to the ramp's end and the settle time
        double stop = parseNumber(item.start, "start") + 0.2e-9 + settleTime(0.002e-12);
        std::vector<std::string> runs = linesStarting(deck, "tran ");
        ASSERT_EQ(runs.size(), 2u) << label;
        EXPECT_EQ(runs[0], "tran 5e-12 " + deckNumber(stop) + " 0 5e-12") << label;
        EXPECT_EQ(runs[1], "tran $&finemax " + deckNumber(stop) + " 0 $&finemax") << label;
        EXPECT_EQ(linesStarting(deck, "alter Cload"), std::vector<std::string>{"alter Cload 2e-15"}) << label;
    }

    // The output falls as A rises, so its slew runs from the upper to the lower threshold
    std::string deck = restDeck(setup, rising, points, dcRest());
    EXPECT_NE(deck.find("meas tran slew trig v(Y) val=1.44 fall=1 td=1e-11 targ v(Y) val=0.36 fall=1 td=1e-11"),
              std::string::npos);
    EXPECT_NE(deck.find("meas tran delay trig v(A) val=0.9 rise=1 td=1e-11 targ v(Y) val=0.9 fall=1 td=1e-11"),
              std::string::npos);

    // A header replaces the models and their temperature
    deck = restDeck(setup, rising, points, dcRest(), "/signoff/header.spice");
    EXPECT_NE(deck.find(".include \"/signoff/header.spice\""), std::string::npos);
    EXPECT_EQ(deck.find(".temp"), std::string::npos);
    EXPECT_EQ(deck.find("* model lines"), std::string::npos);
}

// A fast ramp keeps the step at 0.05 ps at least
TEST(RestBenchDeck, StepNeverFallsBelowTheFloor)
{
    CharacteriseSetup setup = nand2Setup();
    std::string deck = restDeck(setup, findCase(setup, "A", true), {{0.0006, 0.002}}, dcRest());
    std::vector<std::string> runs = linesStarting(deck, "tran ");
    ASSERT_EQ(runs.size(), 2u);
    EXPECT_TRUE(startsWith(runs[0], "tran 5e-14 ")) << runs[0];
    EXPECT_NE(deck.find("if finemax < 5e-14\n  let finemax = 5e-14\nend\n"), std::string::npos);
}

// An inner net that no gate reaches makes a stack cell; a net that drives gates does not
TEST(RestBenchStack, Nand2HasOneNodeInverterAndBufferNone)
{
    CellNetlist nand2{"nokit__nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"},
                      {fet("Y", "A", "VPWR", true), fet("VPWR", "B", "Y", true), fet("VGND", "B", "n1", false),
                       fet("n1", "A", "Y", false)}};
    CellNetlist inverter{"nokit__inv_1", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"},
                         {fet("Y", "A", "VPWR", true), fet("Y", "A", "VGND", false)}};
    CellNetlist buffer{"nokit__buf_1", {"A", "VGND", "VNB", "VPB", "VPWR", "X"},
                       {fet("inner", "A", "VPWR", true), fet("inner", "A", "VGND", false), fet("X", "inner", "VPWR", true),
                        fet("VGND", "inner", "X", false)}};
    EXPECT_EQ(nand2.stackNets(), std::vector<std::string>{"n1"});
    EXPECT_TRUE(inverter.stackNets().empty());
    EXPECT_TRUE(buffer.stackNets().empty());
}

// The share is the error over 5% of the run or 2 ps, whichever is larger
TEST(RestBenchShare, JustInsideAndJustPastEachBound)
{
    // 5% of 100 ps is 5 ps
    EXPECT_LT(boundShare(104.99, 100), 1.0);
    EXPECT_GT(boundShare(105.01, 100), 1.0);
    EXPECT_LT(boundShare(95.01, 100), 1.0);
    EXPECT_GT(boundShare(94.99, 100), 1.0);
    EXPECT_NEAR(boundShare(110, 100), 2.0, 1e-12);

    // 5% of 20 ps is 1 ps, so the 2 ps floor holds
    EXPECT_LT(boundShare(21.99, 20), 1.0);
    EXPECT_GT(boundShare(22.01, 20), 1.0);
    EXPECT_LT(boundShare(18.01, 20), 1.0);
    EXPECT_GT(boundShare(17.99, 20), 1.0);
    EXPECT_NEAR(boundShare(21, 20), 0.5, 1e-12);

    // A negative delay takes the size of the run
    EXPECT_NEAR(boundShare(-110, -100), 2.0, 1e-12);

    // Percent and error follow table minus run
    RestComparison item = comparison("P1", true, 37.07, 37.42);
    EXPECT_NEAR(item.error(), -0.35, 1e-9);
    EXPECT_NEAR(item.percent(), -0.9353, 1e-4);
}

// Liberty's bilinear value off the grid in both axes, in the first and in the last interval, on a table whose
// corners all differ
TEST(RestBenchTable, InterpolatesOffTheGridInBothAxes)
{
    TimingTable table;
    table.slews = {0.1, 0.3, 0.7};
    table.loads = {0.001, 0.004, 0.01};
    table.values = {{10, 13, 19}, {16, 23, 37}, {30, 44, 61}};
    table.where = "hand table";

    // First interval: a quarter of the slew step and a third of the load step
    double first = 0.75 * (2.0 / 3 * 10 + 1.0 / 3 * 13) + 0.25 * (2.0 / 3 * 16 + 1.0 / 3 * 23);
    EXPECT_NEAR(tableValue(table, {0.15, 0.002}), first, 1e-9);

    // Last interval: three quarters of the slew step and half the load step
    double last = 0.25 * (0.5 * 23 + 0.5 * 37) + 0.75 * (0.5 * 44 + 0.5 * 61);
    EXPECT_NEAR(tableValue(table, {0.6, 0.007}), last, 1e-9);

    // Weights taken on the wrong axes would give 45.125 against 46.875
    double swapped = 0.5 * (0.25 * 23 + 0.75 * 37) + 0.5 * (0.25 * 44 + 0.75 * 61);
    EXPECT_GT(std::fabs(swapped - last), 1.0);
}

// P1 and P2 lie off the grid in both axes
TEST(RestBenchTable, OffGridPointsOfATable)
{
    TimingTable table;
    table.slews = {0.01, 0.02, 0.05, 0.2, 1.0};
    table.loads = {0.001, 0.003, 0.01};
    table.values.assign(5, std::vector<double>(3, 1.0));
    std::vector<BenchPoint> points = offGridPoints(table, {dcRest()}, "hand table");
    ASSERT_EQ(points.size(), 2u);
    EXPECT_EQ(points[0].name, "P1");
    EXPECT_DOUBLE_EQ(points[0].at.slew, 0.035);
    EXPECT_DOUBLE_EQ(points[0].at.load, 0.002);
    EXPECT_EQ(points[1].name, "P2");
    EXPECT_DOUBLE_EQ(points[1].at.slew, 0.6);
    EXPECT_DOUBLE_EQ(points[1].at.load, 0.0065);
    ASSERT_EQ(points[1].rests.size(), 1u);
    EXPECT_EQ(points[1].rests[0].name, "dc");

    // Too few slews or loads
    TimingTable narrow = table;
    narrow.slews = {0.01, 0.02};
    narrow.values.resize(2);
    expectFailure([&] { offGridPoints(narrow, {dcRest()}, "narrow table"); }, {"narrow table", "2 slews", "3 slews"});
    TimingTable thin = table;
    thin.loads = {0.001};
    for (auto& row : thin.values)
        row.resize(1);
    expectFailure([&] { offGridPoints(thin, {dcRest()}, "thin table"); }, {"thin table", "1 loads"});
}

// The timing group of each sense and condition gives its own tables
TEST(RestBenchTable, FindsTheGroupOfItsSenseAndWhen)
{
    struct Case {
        ArcGroup group;
        bool outputRises;
        double delay, transition;  // ps at the first grid point
    };
    const Case cases[] = {
        {groupOf("A", "negative_unate", "B"), true, 11, 31},
        {groupOf("A", "negative_unate", "B"), false, 21, 41},
        {groupOf("A", "negative_unate", ""), true, 51, 71},
        {groupOf("A", "negative_unate", "1"), false, 61, 81},
        {groupOf("A", "positive_unate", ""), false, 101, 121},
    };
    for (const Case& item : cases) {
        EdgeTables found = edgeTables(tables(), tablesPath, "test__nand2", item.group, item.outputRises);
        std::string label = item.group.sense + " when " + item.group.when + (item.outputRises ? " rise" : " fall");
        EXPECT_EQ(found.delayName, item.outputRises ? "cell_rise" : "cell_fall") << label;
        EXPECT_EQ(found.transitionName, item.outputRises ? "rise_transition" : "fall_transition") << label;
        EXPECT_NEAR(found.delay.values[0][0], item.delay, 1e-9) << label;
        EXPECT_NEAR(found.transition.values[0][0], item.transition, 1e-9) << label;
        EXPECT_EQ(found.delay.slews, (std::vector<double>{0.05, 0.2, 0.8})) << label;
    }
}

// A missing cell, pin, timing group or condition fails, naming the Liberty
TEST(RestBenchInput, MissingTimingGroupFails)
{
    expectFailure([] { edgeTables(tables(), tablesPath, "test__nand2", groupOf("B", "negative_unate", ""), true); },
                  {tablesPath, "test__nand2", "no timing group of B to Y negative_unate"});
    expectFailure([] { edgeTables(tables(), tablesPath, "test__nand2", groupOf("A", "negative_unate", "!B"), true); },
                  {tablesPath, "no timing group of A to Y negative_unate when !B"});
    expectFailure([] { edgeTables(tables(), tablesPath, "nokit__nand2", groupOf("A", "negative_unate", ""), true); },
                  {tablesPath, "no cell nokit__nand2"});
    ArcGroup other = groupOf("A", "negative_unate", "");
    other.outputPin = "Z";
    expectFailure([&] { edgeTables(tables(), tablesPath, "test__nand2", other, true); }, {"no pin Z"});

    // A group that the Liberty lacks, as the liberty step leaves out an arc that misses its bound, is only named:
    // test__nand2 has none for B, so B is not benched and a point on it gets no figure
    PointRequest onB = parsePointRequest("onb=test__nand2:B:Y:fall:0.1:0.01");
    onB.cell = "test__nand2";
    CellPlan plan = planCell(nand2Setup(), {}, tables(), tablesPath, {onB});
    ASSERT_EQ(plan.leftOut.size(), 1u);
    EXPECT_EQ(plan.leftOut[0].relatedPin, "B");
    EXPECT_EQ(plan.leftOutRequests, std::vector<std::string>{"onb"});
    for (const EdgePlan& edge : plan.edges)
        EXPECT_EQ(edge.group.relatedPin, "A");
    EXPECT_FALSE(plan.edges.empty());
    EXPECT_EQ(judgedPoints({"ona", "onb", "other"}, {plan}), (std::vector<std::string>{"ona", "other"}));
    EXPECT_EQ(judgedPoints({"onb"}, {CellPlan{}, plan}), std::vector<std::string>{});

    // A table of two slews has no P1
    expectFailure([] { planCell(handSetup("test__narrow", {"A"}, "!A"), {}, tables(), tablesPath, {}); },
                  {"test__narrow", "2 slews"});
}

// A --point that is garbled, names another figure, or lies outside the table fails
TEST(RestBenchInput, BadPointFails)
{
    PointRequest good = parsePointRequest("case1=nand3_1:C:Y:fall:1.359:0.0006513");
    EXPECT_EQ(good.name, "case1");
    EXPECT_EQ(good.cell, "nand3_1");
    EXPECT_EQ(good.relatedPin, "C");
    EXPECT_EQ(good.outputPin, "Y");
    EXPECT_FALSE(good.outputRises);
    EXPECT_DOUBLE_EQ(good.slew, 1.359);
    EXPECT_DOUBLE_EQ(good.load, 0.0006513);
    EXPECT_TRUE(parsePointRequest("up=inv_8:A:Y:rise:0.1:0.01").outputRises);

    const std::vector<std::pair<std::string, std::string>> bad = {
        {"nand3_1:C:Y:fall:1.359:0.0006513", "no NAME="},
        {"case1=nand3_1:C:Y:fall:1.359", "5 fields"},
        {"case1=nand3_1:C:Y:fall:1.359:0.0006513:1", "7 fields"},
        {"case1=nand3_1:C:Y:up:1.359:0.0006513", "not rise or fall"},
        {"case1=nand3_1:C:Y:fall:fast:0.0006513", "the slew"},
        {"case1=nand3_1:C:Y:fall:1.359:-0.0006513", "positive"},
        {"case1=nand3_1:C:Y:fall:0:0.0006513", "positive"},
        {"case1=nand3_1::Y:fall:1.359:0.0006513", "empty field"},
        {"1case=nand3_1:C:Y:fall:1.359:0.0006513", "a letter"},
        {"case-1=nand3_1:C:Y:fall:1.359:0.0006513", "a letter"},
        {"stack=nand3_1:C:Y:fall:1.359:0.0006513", "stack_share"},
        {"plain=nand3_1:C:Y:fall:1.359:0.0006513", "plain_share"},
    };
    for (const auto& [text, part] : bad)
        expectFailure([&] { parsePointRequest(text); }, {text, part});

    // Outside the axes of 0.05 to 0.8 ns and 0.005 to 0.05 pF, or on an unknown pin or output
    auto request = [](const std::string& text) {
        PointRequest parsed = parsePointRequest(text);
        parsed.cell = "sky130_fd_sc_hd__inv_8";
        return std::vector<PointRequest>{parsed};
    };
    CharacteriseSetup inverter = inverterSetup();
    for (const char* text : {"far=inv_8:A:Y:fall:0.81:0.01", "far=inv_8:A:Y:fall:0.04:0.01",
                             "far=inv_8:A:Y:rise:0.1:0.051", "far=inv_8:A:Y:rise:0.1:0.0049"})
        expectFailure([&] { planCell(inverter, {}, tables(), tablesPath, request(text)); },
                      {"far of sky130_fd_sc_hd__inv_8 A to Y", "outside the table's axes"});
    expectFailure([&] { planCell(inverter, {}, tables(), tablesPath, request("pin=inv_8:B:Y:fall:0.1:0.01")); },
                  {"pin", "no input B"});
    expectFailure([&] { planCell(inverter, {}, tables(), tablesPath, request("out=inv_8:A:Z:fall:0.1:0.01")); },
                  {"out", "no output Z"});

    // On the axes' ends the point is taken, after three rests
    CellPlan plan = planCell(inverter, {}, tables(), tablesPath, request("end=inv_8:A:Y:fall:0.8:0.005"));
    size_t found = 0;
    for (const EdgePlan& edge : plan.edges)
        for (const BenchPoint& point : edge.points)
            if (point.name == "end") {
                EXPECT_FALSE(edge.outputRises);
                ASSERT_EQ(point.rests.size(), 3u);
                EXPECT_EQ(point.rests[2].name, "1us");
                ++found;
            }
    EXPECT_EQ(found, 1u);
}

// The command refuses a point on a cell it does not bench before it reads anything else
TEST(RestBenchInput, PointOnAnotherCellFails)
{
    expectFailure([] { runSubcommand(addRestBenchCommand, {"rest-bench", "--library", "sky130_fd_sc_hd", "--cells", "inv_8",
                                                           "--liberty", tablesPath, "--point",
                                                           "case1=nand3_1:C:Y:fall:1.359:0.0006513"}); },
                  {"case1", "nand3_1 is not among the benched cells"});
    expectFailure([] { runSubcommand(addRestBenchCommand, {"rest-bench", "--library", "sky130_fd_sc_hd", "--cells", "inv_8",
                                                           "--liberty", tablesPath, "--point", "twice=inv_8:A:Y:fall:0.1:0.01",
                                                           "--point", "twice=inv_8:A:Y:rise:0.1:0.01"}); },
                  {"twice", "given twice"});
}

// Without --cells the command benches every cell of the written library, and refuses one of another library
TEST(RestBenchInput, CellOfAnotherLibraryFails)
{
    expectFailure([] { runSubcommand(addRestBenchCommand, {"rest-bench", "--library", "sky130_fd_sc_hd", "--liberty", tablesPath}); },
                  {tablesPath, "cell test__nand2 is not of sky130_fd_sc_hd"});
}

// A garbled, missing or repeated log line fails, naming the run folder
TEST(RestBenchInput, GarbledOrMissingLogLineFails)
{
    std::vector<PointResult> read = readRestLog("point 1 2e-11 4e-11\nnoise\npoint 0 -1e-12 3e-11\n", 2, 0.5, "runs/a");
    EXPECT_NEAR(read[0].delay, -0.001, 1e-15);
    EXPECT_NEAR(read[0].transition, 0.06, 1e-15);
    EXPECT_NEAR(read[1].delay, 0.02, 1e-15);
    EXPECT_NEAR(read[1].transition, 0.08, 1e-15);

    expectFailure([] { readRestLog("point 0 2e-11 4e-11\n", 2, 1, "runs/a"); }, {"no measurement of point 1", "runs/a/run.log"});
    expectFailure([] { readRestLog("point 0 2e-11 slew\npoint 1 2e-11 4e-11\n", 2, 1, "runs/b"); }, {"runs/b/run.log"});
    expectFailure([] { readRestLog("point 0 2e-11\npoint 1 2e-11 4e-11\n", 2, 1, "runs/c"); }, {"runs/c/run.log"});
    expectFailure([] { readRestLog("point 0 $&delay $&slew\npoint 1 2e-11 4e-11\n", 2, 1, "runs/d"); }, {"runs/d/run.log"});
    expectFailure([] { readRestLog("point 0 2e-11 4e-11\npoint 0 3e-11 4e-11\npoint 1 2e-11 4e-11\n", 2, 1, "runs/e"); },
                  {"second line of point 0", "runs/e/run.log"});
    expectFailure([] { readRestLog("point 2 2e-11 4e-11\n", 2, 1, "runs/f"); }, {"runs/f/run.log"});
}

// The run at a point is the slowest side state's delay with that state's own slew, in both orders of the states
TEST(RestBenchPick, SlowestSideStateAndItsSlew)
{
    // The slower state has the faster slew, so a slew taken from another state or as a maximum shows
    std::vector<PointResult> states = {{0.030, 0.020}, {0.045, 0.012}};
    EXPECT_EQ(slowestCase(states), 1u);
    std::reverse(states.begin(), states.end());
    EXPECT_EQ(slowestCase(states), 0u);
    expectFailure([] { slowestCase({}); }, {"no side state"});

    // Through the plan and logs of the inverter, given a second side state of its falling output
    for (bool reversed : {false, true}) {
        CellPlan plan = planCell(inverterSetup(), {}, tables(), tablesPath, {});
        EdgePlan& edge = plan.edges.at(1);
        ASSERT_FALSE(edge.outputRises);
        ArcCase second = edge.cases.at(0);
        second.when = "other";
        edge.cases.push_back(second);
        edge.points.resize(1);
        edge.points[0].rests = {dcRest()};
        plan.edges.resize(2);
        plan.edges.erase(plan.edges.begin());

        std::vector<RestJob> jobs = restJobs(plan, "");
        ASSERT_EQ(jobs.size(), 2u);
        std::vector<std::string> logs = {"point 0 3e-11 2e-11\n", "point 0 4.5e-11 1.2e-11\n"};
        if (reversed)
            std::reverse(logs.begin(), logs.end());
        std::vector<RestComparison> compared = compareRests(plan, jobs, logs);
        ASSERT_EQ(compared.size(), 2u);
        EXPECT_EQ(compared[0].table, "cell_fall");
        EXPECT_NEAR(compared[0].runValue, 45, 1e-9) << (reversed ? "reversed" : "in order");
        EXPECT_EQ(compared[1].table, "fall_transition");
        EXPECT_NEAR(compared[1].runValue, 12, 1e-9) << (reversed ? "reversed" : "in order");
        EXPECT_EQ(compared[0].folder, jobs[reversed ? 0 : 1].job.folder);

        // The table side is the bilinear value at P1, midway in the last slew and the only load interval
        EXPECT_NEAR(compared[0].tableValue, (35 + 87 + 72 + 156) / 4.0, 1e-9);
        EXPECT_NEAR(compared[1].tableValue, (41 + 101 + 126 + 182) / 4.0, 1e-9);
        EXPECT_FALSE(compared[0].stack);
    }
}

// The worst share is the largest, whatever the order; a class without a cell gives no figure
TEST(RestBenchPick, WorstShareAndFigures)
{
    // Shares 0.5 and 2.0 on stack cells, 0.8 on a plain cell
    std::vector<RestComparison> items = {comparison("P1", true, 101, 100), comparison("case1", true, 90, 100),
                                         comparison("P2", false, 104, 100)};
    for (bool reversed : {false, true}) {
        std::vector<RestComparison> ordered = items;
        if (reversed)
            std::reverse(ordered.begin(), ordered.end());
        auto figures = restFigures(ordered, {"case1"});
        std::string label = reversed ? "reversed" : "in order";
        ASSERT_EQ(figures.size(), 4u) << label;
        EXPECT_EQ(figures[0].first, "stack_share");
        EXPECT_NEAR(figures[0].second, 2.0, 1e-9) << label;
        EXPECT_EQ(figures[1].first, "plain_share");
        EXPECT_NEAR(figures[1].second, 0.8, 1e-9) << label;
        EXPECT_EQ(figures[2].first, "comparisons");
        EXPECT_EQ(figures[2].second, 3.0);
        EXPECT_EQ(figures[3].first, "case1_share");
        EXPECT_NEAR(figures[3].second, 2.0, 1e-9) << label;
    }

    // No plain cell: no plain_share, not a zero
    auto stackOnly = restFigures({items[0], items[1]}, {});
    ASSERT_EQ(stackOnly.size(), 2u);
    EXPECT_EQ(stackOnly[0].first, "stack_share");
    EXPECT_EQ(stackOnly[1].first, "comparisons");
    auto plainOnly = restFigures({items[2]}, {});
    ASSERT_EQ(plainOnly.size(), 2u);
    EXPECT_EQ(plainOnly[0].first, "plain_share");

    // A point that nothing compared fails
    expectFailure([&] { restFigures(items, {"case2"}); }, {"case2", "compared nowhere"});
}

// hd nand2_1, B rising with A high, so Y falls through the stack node between the B and A nfets. The bench's dc
// run must match the characterisation's delay deck from the DC point, and its edge run the delay deck held at the
// inner node that the precondition run leaves.
TEST(RestBenchSpice, DcAndEdgeRunsMatchTheCharacterisationDecks)
{
    CellBench nand2("sky130_fd_sc_hd", "nand2_1");
    KitGrid grid = kit("sky130_fd_sc_hd").cell(nand2.cell.name).timingGrid();
    CharacteriseSetup setup = makeSetup(nand2.project, kit("sky130_fd_sc_hd"), nand2.cell.name, nand2.project.corner,
                                        nand2.folder + "/netlists", {grid.slews, grid.loads}, nand2.folder + "/runs");
    ASSERT_EQ(nand2.cell.stackNets(), std::vector<std::string>{"a_113_47#"});
    ArcCase arcCase = findCase(setup, "B", true);
    ASSERT_TRUE(arcCase.sideState.at("A"));
    ASSERT_FALSE(arcCase.outputRises);

    // A slow ramp into a light load, where the stack node's charge shows most
    std::vector<GridPoint> points = {{1.3, 0.0006}};
    std::printf("hd nand2_1 B rising at 1.3 ns and 0.6 fF, runs in %s\n", nand2.folder.c_str());
    std::fflush(stdout);

    // Run the bench after both rests, and the characterisation's precondition
    std::vector<SpiceJob> first = {
        {setup.runFolder + "/bench_dc", restDeck(setup, arcCase, points, dcRest()), "bench dc"},
        {setup.runFolder + "/bench_edge", restDeck(setup, arcCase, points, edgeRest(setup)), "bench edge"},
        {setup.runFolder + "/precondition", preconditionDeck(setup, {arcCase}), "precondition"}};
    std::vector<std::string> logs = runSpiceJobs(first, 2);
    PointResult benchDc = readRestLog(logs[0], 1, setup.thresholds.slewDerate, first[0].folder)[0];
    PointResult benchEdge = readRestLog(logs[1], 1, setup.thresholds.slewDerate, first[1].folder)[0];
    InnerState inner = readPreconditionLog(logs[2], setup, 1, first[2].folder)[0];

    // Run the characterisation's delay deck from the DC point and from the precondition's inner node
    std::vector<SpiceJob> second = {
        {setup.runFolder + "/delay_dc", delayDeck(setup, arcCase, points), "delay deck dc"},
        {setup.runFolder + "/delay_edge", delayDeck(setup, arcCase, points, inner), "delay deck edge"}};
    logs = runSpiceJobs(second, 2);
    PointResult deckDc = readDelayLog(logs[0], 1, setup.thresholds.slewDerate, second[0].folder)[0];
    PointResult deckEdge = readDelayLog(logs[1], 1, setup.thresholds.slewDerate, second[1].folder)[0];

    std::printf("stack node before the edge: %.4f V\n", inner.at("a_113_47#"));
    std::printf("dc:   bench delay %.3f ps slew %.3f ps, delay deck %.3f ps slew %.3f ps\n", benchDc.delay * 1e3,
                benchDc.transition * 1e3, deckDc.delay * 1e3, deckDc.transition * 1e3);
    std::printf("edge: bench delay %.3f ps slew %.3f ps, delay deck %.3f ps slew %.3f ps\n", benchEdge.delay * 1e3,
                benchEdge.transition * 1e3, deckEdge.delay * 1e3, deckEdge.transition * 1e3);

    // Hold both pairs to 0.5%. Each pair steps a fortieth of the faster edge, and the dc pair starts from the same
    // operating point, but the delay deck releases the held node 10 ps before its ramp and stops sooner after
    // the output edge. The two histories differ by some 17% here, so a swapped rest or a factor of 2 shows.
    const double tolerance = 0.005;
    EXPECT_NEAR(benchDc.delay, deckDc.delay, tolerance * deckDc.delay);
    EXPECT_NEAR(benchDc.transition, deckDc.transition, tolerance * deckDc.transition);
    EXPECT_NEAR(benchEdge.delay, deckEdge.delay, tolerance * deckEdge.delay);
    EXPECT_NEAR(benchEdge.transition, deckEdge.transition, tolerance * deckEdge.transition);

    // The two histories lie far apart, so a swapped rest would fail above
    EXPECT_GT(benchDc.delay - benchEdge.delay, 10 * tolerance * benchDc.delay);
}

// The command on hd inv_8 against hand-made tables: its lines and figures agree, the class without a cell prints
// no figure, and the report holds a row a comparison
TEST(RestBenchSpice, CommandPrintsItsFiguresAndReport)
{
    CellBench inverter("sky130_fd_sc_hd", "inv_8");
    std::string report = inverter.folder + "/rest.md";
    std::printf("rest-bench on hd inv_8 in %s\n", inverter.folder.c_str());
    std::fflush(stdout);
    testing::internal::CaptureStdout();
    try {
        runSubcommand(addRestBenchCommand,
                      {"rest-bench", "--library", "sky130_fd_sc_hd", "--cells", "inv_8", "--liberty", tablesPath,
                       "--netlists", inverter.folder + "/netlists", "--runs", inverter.folder + "/runs", "--jobs", "2",
                       "--point", "mid=inv_8:A:Y:rise:0.7:0.045", "--report", report});
    } catch (...) {
        std::fputs(testing::internal::GetCapturedStdout().c_str(), stdout);
        throw;
    }
    std::string output = testing::internal::GetCapturedStdout();
    std::fputs(output.c_str(), stdout);

    // Read the comparison lines and the figures
    size_t lines = 0;
    double worst = 0, worstMid = 0;
    std::map<std::string, double> figures;
    for (const std::string& line : split(output, '\n')) {
        std::vector<std::string> words = splitWords(line);
        if (words.size() == 3 && words[1] == "=")
            figures[words[0]] = parseNumber(words[2], words[0]);
        if (!startsWith(line, "sky130_fd_sc_hd__inv_8 A to Y"))
            continue;
        ++lines;
        double share = parseNumber(words.back(), "share");
        worst = std::max(worst, share);
        if (words[6] == "mid")
            worstMid = std::max(worstMid, share);
    }

    // Two edges, P1 and P2 after two rests and mid after three, two tables each
    EXPECT_EQ(lines, 2u * 2 * 2 * 2 + 3 * 2);
    EXPECT_EQ(figures.count("stack_share"), 0u);
    ASSERT_EQ(figures.count("plain_share"), 1u);
    EXPECT_NEAR(figures["plain_share"], worst, 0.001);
    EXPECT_EQ(figures["comparisons"], static_cast<double>(lines));
    EXPECT_NEAR(figures["mid_share"], worstMid, 0.001);
    EXPECT_GT(figures["mid_share"], 0);

    // The report has the command and a row a comparison
    std::string text = readFile(report);
    EXPECT_NE(text.find("--point mid=inv_8:A:Y:rise:0.7:0.045"), std::string::npos);
    size_t rows = 0;
    for (const std::string& line : split(text, '\n'))
        if (startsWith(line, "| sky130_fd_sc_hd__inv_8 |"))
            ++rows;
    EXPECT_EQ(rows, lines);
}
