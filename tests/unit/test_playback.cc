// Device table playback tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <string>
#include <vector>

#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "devices/playback.h"
#include "devices/table.h"
#include "spice/runs.h"
#include "support.h"

// The table model and the table files come with devices/table.cc. The tests that evaluate or read a table are
// built once that file is in the tree, because the test binary would not link before.
#if __has_include("devices/table.cc")
#define PLAYBACK_WITH_TABLES 1
#endif

using namespace idle;
using namespace idle::support;

namespace {

Deviation deviation(double error, size_t point)
{
    Deviation item;
    item.error = error;
    item.point = point;
    item.terminals = "d";
    return item;
}

// A table frame on the stress grids: currents every 25 mV, charges every 50 mV, -0.4 V to VDD + 0.4 V
DeviceTable stressFrame(const std::string& polarity)
{
    DeviceTable table;
    table.device = polarity == "pfet" ? "pfet_01v8_hvt_w1_l0.15" : "nfet_01v8_w0.65_l0.15";
    table.model = polarity == "pfet" ? "sky130_fd_pr__pfet_01v8_hvt" : "sky130_fd_pr__nfet_01v8";
    table.polarity = polarity;
    table.parameters = polarity == "pfet" ? "w=1 l=0.15" : "w=0.65 l=0.15";
    table.condition = "stress_125C_1v80";
    table.temperature = 125;
    table.vdd = 1.8;
    table.body = polarity == "pfet" ? 1.8 : 0;
    table.currentAxis = {-0.4, 0.025, 105};
    table.chargeAxis = {-0.4, 0.05, 53};
    return table;
}

double gridDistance(double x, const UniformAxis& axis)
{
    return std::fabs(x - (axis.start + std::round((x - axis.start) / axis.step) * axis.step));
}

// One point's two echo lines, as the playback deck prints them
std::string echoLines(size_t index, const ReferenceSample& sample)
{
    char buffer[512];
    std::string text = "current " + std::to_string(index);
    for (double current : sample.current) {
        std::snprintf(buffer, sizeof buffer, " %.15g", current);
        text += buffer;
    }
    text += "\ncapacitance " + std::to_string(index);
    for (const auto& row : sample.capacitance)
        for (double capacitance : row) {
            std::snprintf(buffer, sizeof buffer, " %.15g", capacitance);
            text += buffer;
        }
    return text + "\n";
}

std::string threePointLog()
{
    std::string log = "Circuit: * idle-stress playback\n";
    for (size_t k = 0; k < 3; ++k) {
        ReferenceSample sample;
        sample.current = {0, 1e-6 * (k + 1), -1e-6 * (k + 1), 0};
        sample.capacitance = {{{1e-15, -2e-16, -3e-16}, {-2e-16, 4e-16, -1e-16}, {-3e-16, -1e-16, 5e-16}}};
        log += echoLines(k, sample);
    }
    return log;
}

TEST(PlaybackWorst, PicksTheLargerErrorInBothOrders)
{
    std::printf("PlaybackWorst: worse first, then worse last\n");
    auto first = worstDeviation({deviation(0.25, 0), deviation(0.125, 1)});
    ASSERT_TRUE(first);
    EXPECT_EQ(first->point, 0u);
    EXPECT_EQ(first->error, 0.25);

    auto last = worstDeviation({deviation(0.125, 0), deviation(0.25, 1)});
    ASSERT_TRUE(last);
    EXPECT_EQ(last->point, 1u);
    EXPECT_EQ(last->error, 0.25);

    auto middle = worstDeviation({deviation(0.125, 0), deviation(3.0, 1), deviation(2.0, 2)});
    ASSERT_TRUE(middle);
    EXPECT_EQ(middle->point, 1u);
}

TEST(PlaybackWorst, KeepsTheFirstOfEqualErrors)
{
    std::printf("PlaybackWorst: ties keep the first point\n");
    auto tie = worstDeviation({deviation(0.5, 4), deviation(0.5, 7)});
    ASSERT_TRUE(tie);
    EXPECT_EQ(tie->point, 4u);

    auto zeros = worstDeviation({deviation(0, 2), deviation(0, 3), deviation(0, 5)});
    ASSERT_TRUE(zeros);
    EXPECT_EQ(zeros->point, 2u);
}

TEST(PlaybackWorst, TakesANanAsTheWorstAndAnEmptyListAsNone)
{
    std::printf("PlaybackWorst: NaN before and after a finite error, and no deviation at all\n");
    auto late = worstDeviation({deviation(5.0, 0), deviation(std::nan(""), 1), deviation(9.0, 2)});
    ASSERT_TRUE(late);
    EXPECT_EQ(late->point, 1u);

    auto early = worstDeviation({deviation(std::nan(""), 0), deviation(9.0, 1)});
    ASSERT_TRUE(early);
    EXPECT_EQ(early->point, 0u);

    EXPECT_FALSE(worstDeviation({}));
}

TEST(PlaybackClasses, SplitsCurrentsAtOneMicroampereAndOnePicoampere)
{
    struct Case {
        double reference;
        PlaybackClass kind;
    };
    for (Case item : {Case{1.0001e-6, kCurrentAbove1uA}, Case{0.9999e-6, kCurrent1pATo1uA},
                      Case{1.0001e-12, kCurrent1pATo1uA}, Case{0.9999e-12, kCurrentBelow1pA},
                      Case{-1.0001e-6, kCurrentAbove1uA}, Case{-0.9999e-12, kCurrentBelow1pA}, Case{0, kCurrentBelow1pA}}) {
        Judgement judgement = judgeCurrent(item.reference, item.reference);
        std::printf("PlaybackClasses: %.5g A is a %s\n", item.reference, classLimit(judgement.kind).label);
        EXPECT_EQ(judgement.kind, item.kind) << item.reference;
        EXPECT_EQ(judgement.error, 0);
    }
}

TEST(PlaybackClasses, GivesAFigureJustPastEveryCurrentBound)
{
    // Relative classes, 0.301% and 1.01% off
    Judgement large = judgeCurrent(1.0001e-6 * 1.00301, 1.0001e-6);
    std::printf("PlaybackClasses: 1.0001 uA off by 0.301%% gives %.6g %s\n", large.error, classLimit(large.kind).unit);
    EXPECT_EQ(large.kind, kCurrentAbove1uA);
    EXPECT_NEAR(large.error, 0.301, 1e-9);
    EXPECT_GT(large.error, classLimit(kCurrentAbove1uA).bound);

    Judgement upper = judgeCurrent(0.9999e-6 * 1.0101, 0.9999e-6);
    std::printf("PlaybackClasses: 0.9999 uA off by 1.01%% gives %.6g %s\n", upper.error, classLimit(upper.kind).unit);
    EXPECT_EQ(upper.kind, kCurrent1pATo1uA);
    EXPECT_NEAR(upper.error, 1.01, 1e-9);
    EXPECT_GT(upper.error, classLimit(kCurrent1pATo1uA).bound);

    // The same 0.301% passes the middle class
    Judgement within = judgeCurrent(0.9999e-6 * 1.00301, 0.9999e-6);
    EXPECT_LT(within.error, classLimit(within.kind).bound);

    Judgement lower = judgeCurrent(1.0001e-12 * 0.9899, 1.0001e-12);
    std::printf("PlaybackClasses: 1.0001 pA off by -1.01%% gives %.6g %s\n", lower.error, classLimit(lower.kind).unit);
    EXPECT_EQ(lower.kind, kCurrent1pATo1uA);
    EXPECT_NEAR(lower.error, 1.01, 1e-9);

    // Absolute class, 10.01 fA off
    Judgement small = judgeCurrent(0.9999e-12 + 10.01e-15, 0.9999e-12);
    std::printf("PlaybackClasses: 0.9999 pA off by 10.01 fA gives %.6g %s\n", small.error, classLimit(small.kind).unit);
    EXPECT_EQ(small.kind, kCurrentBelow1pA);
    EXPECT_NEAR(small.error, 10.01, 1e-6);
    EXPECT_GT(small.error, classLimit(kCurrentBelow1pA).bound);

    // 1% of 0.9999 pA is within 10 fA
    Judgement floor = judgeCurrent(0.9999e-12 * 1.01, 0.9999e-12);
    EXPECT_LT(floor.error, classLimit(floor.kind).bound);
}

TEST(PlaybackClasses, SplitsCapacitancesAt1p667Femtofarad)
{
    Judgement large = judgeCapacitance(1.667e-15 * 1.00301, 1.667e-15);
    std::printf("PlaybackClasses: 1.667 fF off by 0.301%% gives %.6g %s\n", large.error, classLimit(large.kind).unit);
    EXPECT_EQ(large.kind, kCapacitanceLarge);
    EXPECT_NEAR(large.error, 0.301, 1e-9);
    EXPECT_GT(large.error, classLimit(kCapacitanceLarge).bound);

    Judgement small = judgeCapacitance(1.666e-15 + 0.00501e-15, 1.666e-15);
    std::printf("PlaybackClasses: 1.666 fF off by 0.00501 fF gives %.6g %s\n", small.error, classLimit(small.kind).unit);
    EXPECT_EQ(small.kind, kCapacitanceSmall);
    EXPECT_NEAR(small.error, 0.00501, 1e-9);
    EXPECT_GT(small.error, classLimit(kCapacitanceSmall).bound);

    // Negative capacitances by magnitude
    EXPECT_EQ(judgeCapacitance(0, -1.667e-15).kind, kCapacitanceLarge);
    EXPECT_EQ(judgeCapacitance(0, -1.666e-15).kind, kCapacitanceSmall);

    // 0.3% of 1.667 fF and 0.005 fF meet at the class limit
    EXPECT_NEAR(classLimit(kCapacitanceLarge).bound / 100 * 1.6666667e-15 * 1e15, classLimit(kCapacitanceSmall).bound, 1e-9);
}

TEST(PlaybackLog, ReadsEveryPoint)
{
    std::printf("PlaybackLog: three points of a well-formed log\n");
    auto samples = readPlaybackLog(threePointLog(), 3, "/runs/nfet");
    ASSERT_EQ(samples.size(), 3u);
    EXPECT_DOUBLE_EQ(samples[2].current[1], 3e-6);
    EXPECT_DOUBLE_EQ(samples[2].current[2], -3e-6);
    EXPECT_DOUBLE_EQ(samples[1].capacitance[0][2], -3e-16);
    EXPECT_DOUBLE_EQ(samples[0].capacitance[2][2], 5e-16);
}

TEST(PlaybackLog, RefusesAGarbledNumber)
{
    std::string log = threePointLog();
    log.replace(log.find("3e-06"), 5, "1.2.3");
    std::printf("PlaybackLog: a current of 1.2.3\n");
    expectFailure([&] { readPlaybackLog(log, 3, "/runs/garbled"); }, {"/runs/garbled/run.log", "1.2.3"});

    std::string capacitance = threePointLog();
    capacitance.replace(capacitance.rfind("5e-16"), 5, "5e-1x");
    std::printf("PlaybackLog: a capacitance of 5e-1x\n");
    expectFailure([&] { readPlaybackLog(capacitance, 3, "/runs/garbled"); }, {"/runs/garbled/run.log", "5e-1x"});
}

TEST(PlaybackLog, RefusesAMissingPoint)
{
    std::string log = threePointLog();
    size_t start = log.find("current 1 ");
    log.erase(start, log.find('\n', start) + 1 - start);
    std::printf("PlaybackLog: no current line for point 1\n");
    expectFailure([&] { readPlaybackLog(log, 3, "/runs/short"); }, {"/runs/short/run.log", "point 1"});

    std::string cut = threePointLog();
    cut.erase(cut.find("capacitance 2 "));
    std::printf("PlaybackLog: the log ends before the capacitances of point 2\n");
    expectFailure([&] { readPlaybackLog(cut, 3, "/runs/short"); }, {"/runs/short/run.log", "point 2"});

    std::string line = threePointLog();
    size_t field = line.find(" 5e-16", line.find("capacitance 0 "));
    line.erase(field, 6);
    std::printf("PlaybackLog: a capacitance line with eight values\n");
    expectFailure([&] { readPlaybackLog(line, 3, "/runs/short"); }, {"/runs/short/run.log"});
}

TEST(PlaybackLog, RefusesAnIndexPastTheCount)
{
    std::printf("PlaybackLog: a point 3 of three points, and a point repeated\n");
    std::string log = threePointLog() + "current 3 0 1e-6 -1e-6 0\n";
    expectFailure([&] { readPlaybackLog(log, 3, "/runs/past"); }, {"/runs/past/run.log"});

    std::string twice = threePointLog() + "current 1 0 1e-6 -1e-6 0\n";
    expectFailure([&] { readPlaybackLog(twice, 3, "/runs/twice"); }, {"/runs/twice/run.log", "point 1"});
}

TEST(PlaybackPoints, DrawsTheCountWithATenthNearTheDiagonal)
{
    for (const char* polarity : {"nfet", "pfet"}) {
        DeviceTable table = stressFrame(polarity);
        std::vector<BiasPoint> points = drawBiasPoints(table, 1000, 1);
        size_t near = 0;
        double closest = 1;
        for (const BiasPoint& point : points) {
            // Every coordinate within the grid and off every grid line
            for (double v : {point.vg, point.vd, point.vs}) {
                EXPECT_GT(v, -0.4);
                EXPECT_LT(v, 2.2);
                closest = std::min({closest, gridDistance(v, table.currentAxis), gridDistance(v, table.chargeAxis)});
            }
            if (!point.nearDiagonal)
                continue;
            ++near;

            // On, near Vd = Vs and between the rails
            EXPECT_LT(std::fabs(point.vd - point.vs), 0.05);
            for (double v : {point.vd, point.vs}) {
                EXPECT_GE(v, 0);
                EXPECT_LE(v, 1.8);
            }
            if (table.polarity == "nfet")
                EXPECT_GE(point.vg, std::min(point.vd, point.vs) + 0.9);
            else
                EXPECT_LE(point.vg, std::max(point.vd, point.vs) - 0.9);
        }
        std::printf("PlaybackPoints: %s %zu points, %zu near Vd = Vs, closest to a grid line %.3g V\n", polarity,
                    points.size(), near, closest);
        EXPECT_EQ(points.size(), 1000u);
        EXPECT_EQ(near, 100u);
        EXPECT_GE(closest, 1e-6);
    }
}

TEST(PlaybackPoints, RepeatsForASeedAndDiffersForAnother)
{
    DeviceTable table = stressFrame("nfet");
    auto first = drawBiasPoints(table, 200, 1);
    auto again = drawBiasPoints(table, 200, 1);
    auto other = drawBiasPoints(table, 200, 2);
    size_t same = 0, shared = 0;
    for (size_t k = 0; k < first.size(); ++k) {
        if (first[k].vg == again[k].vg && first[k].vd == again[k].vd && first[k].vs == again[k].vs)
            ++same;
        if (first[k].vg == other[k].vg || first[k].vd == other[k].vd || first[k].vs == other[k].vs)
            ++shared;
    }
    std::printf("PlaybackPoints: seed 1 twice, %zu of 200 equal; seed 2, %zu share a coordinate\n", same, shared);
    EXPECT_EQ(same, 200u);
    EXPECT_EQ(shared, 0u);

    // The first point of seed 1 on the stress grids, so that a change of the draw shows
    std::printf("PlaybackPoints: first point (%.7f, %.7f, %.7f)\n", first[0].vg, first[0].vd, first[0].vs);
}

TEST(PlaybackPoints, RefusesAnUnknownPolarity)
{
    DeviceTable table = stressFrame("nfet");
    table.polarity = "nokit";
    std::printf("PlaybackPoints: polarity nokit\n");
    expectFailure([&] { drawBiasPoints(table, 10, 1); }, {"nfet_01v8_w0.65_l0.15", "nokit"});
}

TEST(PlaybackCompare, FindsTheWorstOfEveryClassOnHandValues)
{
    std::vector<BiasPoint> points(2);
    points[0] = {1.21, 0.93, 0.11, false};
    points[1] = {0.31, 1.77, 0.02, false};

    // Reference: one value in every class at each point
    std::vector<ReferenceSample> reference(2);
    reference[0].current = {2e-13, 50e-6, -50e-6 + 2e-9, -2e-9};
    reference[1].current = {1e-13, 20e-9, -20e-9 + 3e-14, -3e-14};
    for (size_t k = 0; k < 2; ++k)
        reference[k].capacitance = {{{2e-15, -0.5e-15, -1.4e-15}, {-0.4e-15, 0.8e-15, -0.3e-15}, {-1.5e-15, -0.2e-15, 1.9e-15}}};

    // Model: off by known amounts
    std::vector<DeviceSample> model(2);
    for (size_t k = 0; k < 2; ++k) {
        model[k].current = reference[k].current;
        for (size_t i = 0; i < 3; ++i)
            for (size_t j = 0; j < 3; ++j)
                model[k].capacitance[i][j] = reference[k].capacitance[i][j];
    }
    model[0].current[1] *= 1.002;           // 0.2% above 1 uA at point 0
    model[0].current[2] *= 1.001;           // 0.1% above 1 uA, smaller
    model[1].current[1] *= 0.995;           // 0.5% between 1 pA and 1 uA at point 1
    model[0].current[3] *= 1.004;           // 0.4% between 1 pA and 1 uA, smaller
    model[0].current[0] += 7e-15;           // 7 fA below 1 pA at point 0
    model[1].current[3] += 4e-15;           // 4 fA, smaller
    model[1].capacitance[2][2] *= 1.0025;   // 0.25% of Css at point 1
    model[0].capacitance[0][0] *= 0.999;    // 0.1% of Cgg
    model[1].capacitance[1][0] -= 0.004e-15;  // 0.004 fF of Cdg at point 1

    PlaybackResult result = comparePlayback("nfet_01v8_w0.65_l0.15", points, model, reference);
    struct Expected {
        PlaybackClass kind;
        double error;
        size_t point;
        const char* terminals;
    };
    for (Expected item : {Expected{kCurrentAbove1uA, 0.2, 0, "d"}, Expected{kCurrent1pATo1uA, 0.5, 1, "d"},
                          Expected{kCurrentBelow1pA, 7, 0, "g"}, Expected{kCapacitanceLarge, 0.25, 1, "ss"},
                          Expected{kCapacitanceSmall, 0.004, 1, "dg"}}) {
        const auto& worst = result.worst[item.kind];
        const ClassLimit& limit = classLimit(item.kind);
        ASSERT_TRUE(worst) << limit.label;
        std::printf("PlaybackCompare: %s worst %.6g %s at point %zu on %s\n", limit.label, worst->error, limit.unit,
                    worst->point, worst->terminals.c_str());
        EXPECT_NEAR(worst->error, item.error, 1e-6 * item.error);
        EXPECT_EQ(worst->point, item.point);
        EXPECT_EQ(worst->terminals, item.terminals);
    }

    // The sign-off lines and the report
    std::string lines = signoffLines(result);
    std::printf("%s", lines.c_str());
    EXPECT_NE(lines.find("nfet_01v8_w0p65_l0p15_points = 2\n"), std::string::npos);
    EXPECT_NE(lines.find("nfet_01v8_w0p65_l0p15_near_diagonal_points = 0\n"), std::string::npos);
    EXPECT_NE(lines.find("nfet_01v8_w0p65_l0p15_current_above_1uA_pct = 0.2\n"), std::string::npos);
    EXPECT_NE(lines.find("nfet_01v8_w0p65_l0p15_current_below_1pA_fA = 7\n"), std::string::npos);
    EXPECT_NE(lines.find("nfet_01v8_w0p65_l0p15_capacitance_small_fF = 0.004\n"), std::string::npos);
    EXPECT_NO_THROW(checkEveryClass({result}));
    std::string report = playbackReport({result}, "stress_125C_1v80", "idle-stress playback --points 2");
    EXPECT_NE(report.find("idle-stress playback --points 2"), std::string::npos);
    EXPECT_NE(report.find("| Current above 1 uA | 0.2 % | 0.3 % | 0 | 1.21 | 0.93 | 0.11 | Id |"), std::string::npos)
        << report;
}

TEST(PlaybackCompare, RefusesAClassWithoutValue)
{
    std::vector<BiasPoint> points(1);
    points[0] = {1.21, 0.93, 0.11, false};
    std::vector<ReferenceSample> reference(1);
    reference[0].current = {0, 50e-6, -50e-6, 0};
    std::vector<DeviceSample> model(1);
    model[0].current = reference[0].current;

    PlaybackResult result = comparePlayback("pfet_01v8_hvt_w1_l0.15", points, model, reference);
    std::string lines = signoffLines(result);
    std::printf("PlaybackCompare: no current between 1 pA and 1 uA and no large capacitance\n%s", lines.c_str());
    EXPECT_EQ(lines.find("current_1pA_to_1uA"), std::string::npos);
    EXPECT_EQ(lines.find("capacitance_pct"), std::string::npos);
    expectFailure([&] { checkEveryClass({result}); },
                  {"pfet_01v8_hvt_w1_l0.15 current_1pA_to_1uA_pct", "pfet_01v8_hvt_w1_l0.15 capacitance_pct"});

    std::printf("PlaybackCompare: two model samples for one point\n");
    model.push_back(model[0]);
    expectFailure([&] { comparePlayback("pfet_01v8_hvt_w1_l0.15", points, model, reference); },
                  {"pfet_01v8_hvt_w1_l0.15"});
}

TEST(PlaybackDeck, StatesTheModelsAndEveryPoint)
{
    DeviceTable table = stressFrame("pfet");
    std::vector<BiasPoint> points = {{-0.25, 1.65, 1.7, true}, {0.5, 0.1, 2.1, false}};
    PlaybackModels project;
    project.library = "/opt/models/sky130.lib.spice";
    project.section = "tt";
    std::string deck = playbackDeck(table, points, project);
    std::printf("PlaybackDeck: %zu bytes for two points with the project's models\n", deck.size());
    EXPECT_EQ(deck.find("* idle-stress playback of pfet_01v8_hvt_w1_l0.15 at stress_125C_1v80\n"), 0u);
    EXPECT_NE(deck.find(".lib \"/opt/models/sky130.lib.spice\" tt\n.temp 125\n"), std::string::npos);
    EXPECT_NE(deck.find("Vb b 0 1.8\n"), std::string::npos);
    EXPECT_NE(deck.find("Xats ats_d ats_g ats_s ats_b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"), std::string::npos);
    EXPECT_NE(deck.find("alter vg dc = -0.25\nalter vd dc = 1.65\nalter vs dc = 1.7\nop\n"), std::string::npos);
    EXPECT_NE(deck.find("echo \"current 1 $&ig $&id $&is $&ib\""), std::string::npos);
    EXPECT_NE(deck.find("let cdg = -imag(i(vatg_d))/(2*pi*1e6)\n"), std::string::npos);
    EXPECT_NE(deck.find("set num_threads=1\n"), std::string::npos);

    PlaybackModels header;
    header.header = "/opt/signoff/models.spice";
    std::string signoff = playbackDeck(table, points, header);
    std::printf("PlaybackDeck: with a sign-off header\n");
    EXPECT_NE(signoff.find("\n.include \"/opt/signoff/models.spice\"\n"), std::string::npos);
    EXPECT_EQ(signoff.find(".temp"), std::string::npos);
    EXPECT_EQ(signoff.find(".lib"), std::string::npos);

    std::printf("PlaybackDeck: neither a header nor a library\n");
    expectFailure([&] { playbackDeck(table, points, PlaybackModels{}); }, {"pfet_01v8_hvt_w1_l0.15"});
}

TEST(PlaybackSpice, ReadsThreePointsOfTheHdNfet)
{
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    DeviceTable table = stressFrame("nfet");
    std::vector<BiasPoint> points = drawBiasPoints(table, 3, 1);
    PlaybackModels models;
    models.library = project.models;
    models.section = project.modelSection;
    models.options = std::string(PROJECT_ROOT) + "/decks/options.spice";

    std::string folder = scratchFolder("idle-stress-playback") + "/nfet_01v8_w0.65_l0.15";
    std::printf("PlaybackSpice: three points of the hd nfet at 125 C in %s\n", folder.c_str());
    auto logs = runSpiceJobs({{folder, playbackDeck(table, points, models), "playback nfet_01v8_w0.65_l0.15"}}, 1);
    auto samples = readPlaybackLog(logs[0], 3, folder);
    ASSERT_EQ(samples.size(), 3u);

    for (size_t k = 0; k < 3; ++k) {
        const ReferenceSample& sample = samples[k];
        double sum = sample.current[0] + sample.current[1] + sample.current[2] + sample.current[3];
        std::printf("PlaybackSpice: point %zu at (%.4f, %.4f, %.4f): Id %.6g A, Is %.6g A, Ib %.6g A, sum %.3g A, "
                    "Cgg %.4g fF, Cdd %.4g fF\n",
                    k, points[k].vg, points[k].vd, points[k].vs, sample.current[1], sample.current[2], sample.current[3],
                    sum, sample.capacitance[0][0] * 1e15, sample.capacitance[1][1] * 1e15);
        EXPECT_GT(sample.capacitance[0][0], 0.1e-15);
        EXPECT_LT(sample.capacitance[0][0], 5e-15);
        EXPECT_LT(std::fabs(sum), 1e-15);
    }
}

#ifdef PLAYBACK_WITH_TABLES

}  // namespace

namespace idle {
void addPlaybackCommand(CLI::App& app);
}

namespace {

constexpr double kBoltzmann = 1.380649e-23;     // J/K
constexpr double kCharge = 1.602176634e-19;     // C

// Cgg stays above 1.667 fF everywhere, so that it is judged relative
const double kLinear[3][3] = {{2.5, -0.2, -0.4}, {-0.3, 0.5, -0.1}, {-0.5, -0.2, 0.6}};
const double kSquare[3] = {0.3, 0.05, 0.07};

// A coarse table whose stored currents are linear in asinh form and whose charges are quadratic, so that the
// splines reproduce both exactly
struct AnalyticTable {
    DeviceTable table;

    static double channel(double vg, double vd, double vs) { return 22 + 6 * vg - vd + 0.5 * vs; }
    static double common(double vg, double vd, double vs) { return 2 + 0.3 * vg + 5 * vd - 3 * vs; }
    static double gate(double vg, double vd, double vs) { return 1 + vg - 0.2 * vd + 0.1 * vs; }

    // Charges (C) quadratic in the bias and their capacitances (F), from coefficients in fF
    static double charge(int i, const double (&v)[3])
    {
        double q = kSquare[i] * v[i] * v[i] + 0.02 * v[0] * v[1];
        for (int j = 0; j < 3; ++j)
            q += kLinear[i][j] * v[j];
        return q * 1e-15;
    }
    static double capacitance(int i, int j, const double (&v)[3])
    {
        double c = kLinear[i][j] + (i == j ? 2 * kSquare[i] * v[i] : 0);
        if (j == 0)
            c += 0.02 * v[1];
        if (j == 1)
            c += 0.02 * v[0];
        return c * 1e-15;
    }

    AnalyticTable()
    {
        table.device = "nfet_01v8_w0.65_l0.15";
        table.model = "sky130_fd_pr__nfet_01v8";
        table.polarity = "nfet";
        table.parameters = "w=0.65 l=0.15";
        table.condition = "stress_125C_1v80";
        table.temperature = 125;
        table.vdd = 1.8;
        table.command = "test_playback";
        table.currentAxis = {-0.4, 0.1, 27};
        table.chargeAxis = {-0.4, 0.2, 14};

        const UniformAxis& current = table.currentAxis;
        for (size_t k = 0; k < current.count; ++k)
            for (size_t j = 0; j < current.count; ++j)
                for (size_t i = 0; i < current.count; ++i) {
                    double vg = current.start + i * current.step, vd = current.start + j * current.step,
                           vs = current.start + k * current.step;
                    table.channel.push_back(channel(vg, vd, vs));
                    table.common.push_back(common(vg, vd, vs));
                    table.gate.push_back(gate(vg, vd, vs));
                }

        const UniformAxis& axis = table.chargeAxis;
        const double corner[3] = {axis.start, axis.start, axis.start};
        for (size_t k = 0; k < axis.count; ++k)
            for (size_t j = 0; j < axis.count; ++j)
                for (size_t i = 0; i < axis.count; ++i) {
                    const double v[3] = {axis.start + i * axis.step, axis.start + j * axis.step, axis.start + k * axis.step};
                    for (int row = 0; row < 3; ++row) {
                        table.charge[row].push_back(charge(row, v) - charge(row, corner));
                        for (int column = 0; column < 3; ++column)
                            table.capacitance[row][column].push_back(capacitance(row, column, v));
                    }
                }
    }

    // The terminal currents and capacitances by hand
    ReferenceSample exact(const BiasPoint& point) const
    {
        double thermal = kBoltzmann * (table.temperature + 273.15) / kCharge;
        double half = kCurrentScale * std::sinh(channel(point.vg, point.vd, point.vs)) *
                      std::tanh((point.vd - point.vs) / (2 * thermal));
        double middle = kCurrentScale * std::sinh(common(point.vg, point.vd, point.vs));
        ReferenceSample sample;
        sample.current[kGate] = kCurrentScale * std::sinh(gate(point.vg, point.vd, point.vs));
        sample.current[kDrain] = middle + half;
        sample.current[kSource] = middle - half;
        sample.current[kBody] = -(sample.current[kGate] + sample.current[kDrain] + sample.current[kSource]);
        const double v[3] = {point.vg, point.vd, point.vs};
        for (int i = 0; i < 3; ++i)
            for (int j = 0; j < 3; ++j)
                sample.capacitance[i][j] = capacitance(i, j, v);
        return sample;
    }
};

TEST(PlaybackChain, MatchesAHandCalculationThroughTheModel)
{
    AnalyticTable analytic;
    std::vector<BiasPoint> points = drawBiasPoints(analytic.table, 60, 3);
    DeviceModel model(analytic.table);
    std::vector<DeviceSample> samples;
    for (const BiasPoint& point : points)
        samples.push_back(model.evaluate(point.vg, point.vd, point.vs));

    // Write the hand values as ngspice would echo them, with Cgg of point 5 off by 1% and Id of point 41 by 0.5%
    std::string log;
    for (size_t k = 0; k < points.size(); ++k) {
        ReferenceSample sample = analytic.exact(points[k]);
        if (k == 5)
            sample.capacitance[0][0] *= 1.01;
        if (k == 41)
            sample.current[kDrain] *= 1.005;
        log += echoLines(k, sample);
    }
    std::vector<ReferenceSample> reference = readPlaybackLog(log, points.size(), "/runs/analytic");
    PlaybackResult result = comparePlayback(analytic.table.device, points, samples, reference);
    std::printf("%s", signoffLines(result).c_str());

    for (size_t kind = 0; kind < kPlaybackClasses; ++kind) {
        const ClassLimit& limit = classLimit(PlaybackClass(kind));
        ASSERT_TRUE(result.worst[kind]) << limit.label;
        const Deviation& worst = *result.worst[kind];
        std::printf("PlaybackChain: %s worst %.6g %s at point %zu on %s\n", limit.label, worst.error, limit.unit,
                    worst.point, worst.terminals.c_str());
    }

    // Cgg: |C - 1.01 C| / 1.01 C
    const Deviation& capacitance = *result.worst[kCapacitanceLarge];
    EXPECT_EQ(capacitance.point, 5u);
    EXPECT_EQ(capacitance.terminals, "gg");
    EXPECT_NEAR(capacitance.error, 100 * 0.01 / 1.01, 1e-6);

    // Id of point 41 in the class its magnitude picks
    Judgement drain = judgeCurrent(reference[41].current[kDrain] / 1.005, reference[41].current[kDrain]);
    const Deviation& current = *result.worst[drain.kind];
    EXPECT_EQ(current.point, 41u);
    EXPECT_EQ(current.terminals, "d");
    EXPECT_NEAR(current.error, drain.error, 1e-6 * drain.error);

    // Every other class only sees interpolation on exact polynomials
    for (size_t kind = 0; kind < kPlaybackClasses; ++kind) {
        if (kind == kCapacitanceLarge || kind == size_t(drain.kind))
            continue;
        EXPECT_LT(result.worst[kind]->error, 1e-6) << classLimit(PlaybackClass(kind)).label;
    }
}

TEST(PlaybackCommand, NamesAMissingTableAndAWrongCondition)
{
    std::string folder = scratchFolder("idle-stress-playback-command");
    std::string devices = writeScratch(folder, "devices.toml",
                                       "[[device]]\nkey = \"nfet_01v8_w0.65_l0.15\"\nmodel = \"sky130_fd_pr__nfet_01v8\"\n"
                                       "polarity = \"nfet\"\nparameters = \"w=0.65 l=0.15\"\n[[device.user]]\n"
                                       "cell = \"sky130_fd_sc_hd__inv_8\"\ntransistors = [\"X0\"]\n");
    std::printf("PlaybackCommand: no table for the listed nfet in %s\n", folder.c_str());
    expectFailure([&] { runSubcommand(addPlaybackCommand, {"playback", "--tables", folder, "--devices", devices}); },
                  {"nfet_01v8_w0.65_l0.15.tbl"});

    AnalyticTable analytic;
    writeDeviceTable(folder + "/nfet_01v8_w0.65_l0.15.tbl", analytic.table);
    std::printf("PlaybackCommand: a table at 125 C against --temperature 25\n");
    expectFailure([&] {
        runSubcommand(addPlaybackCommand,
                      {"playback", "--tables", folder, "--devices", devices, "--temperature", "25", "--vdd", "1.8"});
    }, {"nfet_01v8_w0.65_l0.15.tbl", "--temperature"});
    std::printf("PlaybackCommand: a table at 1.8 V against --vdd 1.6\n");
    expectFailure([&] {
        runSubcommand(addPlaybackCommand,
                      {"playback", "--tables", folder, "--devices", devices, "--temperature", "125", "--vdd", "1.6"});
    }, {"nfet_01v8_w0.65_l0.15.tbl", "--vdd"});
}

#endif

}  // namespace
