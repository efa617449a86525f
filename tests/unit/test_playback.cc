// Device table playback tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <string>
#include <vector>

#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "devices/playback.h"
#include "devices/table.h"
#include "spice/deck.h"
#include "spice/runs.h"
#include "support.h"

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
    table.deltas = {0.025, 61, 1.0};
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

TEST(PlaybackClasses, ScalesCapacitancesFrom1p667Femtofarad)
{
    // Reference and model in fF, and the scaled error by hand
    struct Case {
        double reference, model, error;
        bool within;
    };
    for (Case item : {Case{1, 1.00501, 0.00501, false}, Case{1, 1.00499, 0.00499, true},
                      Case{10, 10.0301, 0.005 * 0.301 / 0.3, false}, Case{10, 10.0299, 0.005 * 0.299 / 0.3, true},
                      Case{-1, -1.00501, 0.00501, false}, Case{-1, -0.99501, 0.00499, true},
                      Case{-10, -10.0301, 0.005 * 0.301 / 0.3, false}, Case{-10, -9.9701, 0.005 * 0.299 / 0.3, true},
                      Case{0, 0.004, 0.004, true}}) {
        Judgement judgement = judgeCapacitance(item.model * 1e-15, item.reference * 1e-15);
        const ClassLimit& limit = classLimit(judgement.kind);
        std::printf("PlaybackClasses: %g fF against %g fF gives %.6g %s, bound %g %s\n", item.model, item.reference,
                    judgement.error, limit.unit, limit.bound, limit.unit);
        EXPECT_EQ(judgement.kind, kCapacitance) << item.reference;
        EXPECT_NEAR(judgement.error, item.error, 1e-9) << item.reference << " " << item.model;
        EXPECT_EQ(judgement.error < limit.bound, item.within) << item.reference << " " << item.model;
    }

    // The bound is 0.005 fF, and 0.3% of 1.6667 fF is judged the same from either formula
    EXPECT_EQ(classLimit(kCapacitance).bound, 0.005);
    EXPECT_STREQ(classLimit(kCapacitance).name, "capacitance_fF");
    double meeting = 0.005 / 0.003;
    EXPECT_NEAR(judgeCapacitance(meeting * 1.003e-15, meeting * 1e-15).error, 0.005, 1e-9);
}

TEST(PlaybackLog, ReadsEveryPoint)
{
    std::printf("PlaybackLog: three points of a well-formed log\n");
    auto samples = readPlaybackLog(threePointLog(), 3, "runs/nfet");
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
    expectFailure([&] { readPlaybackLog(log, 3, "runs/garbled"); }, {"runs/garbled/run.log", "1.2.3"});

    std::string capacitance = threePointLog();
    capacitance.replace(capacitance.rfind("5e-16"), 5, "5e-1x");
    std::printf("PlaybackLog: a capacitance of 5e-1x\n");
    expectFailure([&] { readPlaybackLog(capacitance, 3, "runs/garbled"); }, {"runs/garbled/run.log", "5e-1x"});
}

TEST(PlaybackLog, RefusesAMissingPoint)
{
    std::string log = threePointLog();
    size_t start = log.find("current 1 ");
    log.erase(start, log.find('\n', start) + 1 - start);
    std::printf("PlaybackLog: no current line for point 1\n");
    expectFailure([&] { readPlaybackLog(log, 3, "runs/short"); }, {"runs/short/run.log", "point 1"});

    std::string cut = threePointLog();
    cut.erase(cut.find("capacitance 2 "));
    std::printf("PlaybackLog: the log ends before the capacitances of point 2\n");
    expectFailure([&] { readPlaybackLog(cut, 3, "runs/short"); }, {"runs/short/run.log", "point 2"});

    std::string line = threePointLog();
    size_t field = line.find(" 5e-16", line.find("capacitance 0 "));
    line.erase(field, 6);
    std::printf("PlaybackLog: a capacitance line with eight values\n");
    expectFailure([&] { readPlaybackLog(line, 3, "runs/short"); }, {"runs/short/run.log"});
}

TEST(PlaybackLog, RefusesAnIndexPastTheCount)
{
    std::printf("PlaybackLog: a point 3 of three points, and a point repeated\n");
    std::string log = threePointLog() + "current 3 0 1e-6 -1e-6 0\n";
    expectFailure([&] { readPlaybackLog(log, 3, "runs/past"); }, {"runs/past/run.log"});

    std::string twice = threePointLog() + "current 1 0 1e-6 -1e-6 0\n";
    expectFailure([&] { readPlaybackLog(twice, 3, "runs/twice"); }, {"runs/twice/run.log", "point 1"});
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
    model[1].capacitance[2][2] *= 1.0027;   // 0.27% of Css at point 1, 0.0045 fF scaled
    model[0].capacitance[0][0] *= 0.999;    // 0.1% of Cgg, 0.00167 fF scaled
    model[1].capacitance[1][0] -= 0.004e-15;  // 0.004 fF of Cdg, plain

    PlaybackResult result = comparePlayback("nfet_01v8_w0.65_l0.15", points, model, reference);
    struct Expected {
        PlaybackClass kind;
        double error;
        size_t point;
        const char* terminals;
    };
    for (Expected item : {Expected{kCurrentAbove1uA, 0.2, 0, "d"}, Expected{kCurrent1pATo1uA, 0.5, 1, "d"},
                          Expected{kCurrentBelow1pA, 7, 0, "g"}, Expected{kCapacitance, 0.0045, 1, "ss"}}) {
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
    EXPECT_NE(lines.find("nfet_01v8_w0p65_l0p15_capacitance_fF = 0.0045\n"), std::string::npos);
    EXPECT_NO_THROW(checkEveryClass({result}));
    std::string report = playbackReport({result}, "stress_125C_1v80", "idle-stress playback --points 2");
    EXPECT_NE(report.find("idle-stress playback --points 2"), std::string::npos);
    EXPECT_NE(report.find("| Current above 1 uA | 0.2 % | 0.3 % | 0 | 1.21 | 0.93 | 0.11 | Id |"), std::string::npos)
        << report;
    EXPECT_NE(report.find("| Capacitance, scaled to 0.005 fF or 0.3% | 0.0045 fF | 0.005 fF | 1 | 0.31 | 1.77 | 0.02 | "
                          "C(s, s) | 1.90513 fF | 1.9 fF |"),
              std::string::npos)
        << report;
    EXPECT_NE(report.find("0.005 fF / max(0.3% of |C|, 0.005 fF)"), std::string::npos);
    EXPECT_EQ(report.find("The table was made by"), std::string::npos);

    // A result that knows its table's command names it under the type's heading
    result.tableCommand = "idle-stress devices --types nfet_01v8_w0.65_l0.15";
    report = playbackReport({result}, "stress_125C_1v80", "idle-stress playback --points 2");
    EXPECT_NE(report.find("2 points, 0 of them near Vd = Vs. The table was made by `idle-stress devices --types "
                          "nfet_01v8_w0.65_l0.15`.\n"),
              std::string::npos)
        << report;
}

TEST(PlaybackCompare, PicksTheWorstCapacitanceInBothOrders)
{
    // A plain 0.0048 fF at 0.4 fF leads 0.27% at 1.9 fF, which is 0.00513 fF off but 0.0045 fF scaled
    std::vector<BiasPoint> points(2);
    std::vector<ReferenceSample> reference(2);
    std::vector<DeviceSample> model(2);
    for (size_t k = 0; k < 2; ++k)
        reference[k].capacitance = {{{1.9e-15, -0.4e-15, 0}, {0, 0, 0}, {0, 0, 0}}};
    for (size_t first : {0, 1}) {
        size_t second = 1 - first;
        for (size_t k = 0; k < 2; ++k)
            for (size_t i = 0; i < 3; ++i)
                for (size_t j = 0; j < 3; ++j)
                    model[k].capacitance[i][j] = reference[k].capacitance[i][j];
        model[first].capacitance[0][0] *= 1.0027;
        model[second].capacitance[0][1] -= 0.0048e-15;
        PlaybackResult result = comparePlayback("nfet_01v8_w0.65_l0.15", points, model, reference);
        const auto& worst = result.worst[kCapacitance];
        ASSERT_TRUE(worst);
        std::printf("PlaybackCompare: Cgg off at point %zu, Cgd at point %zu: worst %.6g fF at point %zu on %s\n", first,
                    second, worst->error, worst->point, worst->terminals.c_str());
        EXPECT_EQ(worst->point, second);
        EXPECT_EQ(worst->terminals, "gd");
        EXPECT_NEAR(worst->error, 0.0048, 1e-9);
    }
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
    std::printf("PlaybackCompare: no current between 1 pA and 1 uA\n%s", lines.c_str());
    EXPECT_EQ(lines.find("current_1pA_to_1uA"), std::string::npos);
    EXPECT_NE(lines.find("pfet_01v8_hvt_w1_l0p15_capacitance_fF = 0\n"), std::string::npos);

    // A second type with every current between 1 pA and 1 uA
    std::vector<ReferenceSample> middle(1);
    middle[0].current = {2e-12, 50e-9, -50e-9, -2e-12};
    std::vector<DeviceSample> same(1);
    same[0].current = middle[0].current;
    PlaybackResult other = comparePlayback("nfet_01v8_w0.65_l0.15", points, same, middle);
    std::printf("PlaybackCompare: a second type without currents above 1 uA or below 1 pA\n");
    expectFailure([&] { checkEveryClass({result, other}); },
                  {"pfet_01v8_hvt_w1_l0.15 current_1pA_to_1uA_pct", "nfet_01v8_w0.65_l0.15 current_above_1uA_pct",
                   "nfet_01v8_w0.65_l0.15 current_below_1pA_fA"});
    std::string text = failureText([&] { checkEveryClass({result, other}); });
    EXPECT_EQ(text.find("capacitance"), std::string::npos) << text;

    std::printf("PlaybackCompare: two model samples for one point\n");
    model.push_back(model[0]);
    expectFailure([&] { comparePlayback("pfet_01v8_hvt_w1_l0.15", points, model, reference); },
                  {"pfet_01v8_hvt_w1_l0.15"});
}

// Values that are not finite, and finite ones whose error overflows, from the table or from ngspice: the
// comparison stops at the point, before a sign-off line or the report can hold the figure
TEST(PlaybackCompare, RefusesAFigureThatIsNotFinite)
{
    std::vector<BiasPoint> points(2);
    points[0] = {1.21, 0.93, 0.11, false};
    points[1] = {0.31, 1.77, 0.02, false};
    std::vector<ReferenceSample> reference(2);
    for (size_t k = 0; k < 2; ++k) {
        reference[k].current = {1e-13, 20e-6, -20e-6, 0};
        reference[k].capacitance = {{{2e-15, -0.5e-15, -1.4e-15}, {-0.4e-15, 0.8e-15, -0.3e-15}, {-1.5e-15, -0.2e-15, 1.9e-15}}};
    }
    auto sameAs = [](const std::vector<ReferenceSample>& values) {
        std::vector<DeviceSample> model(values.size());
        for (size_t k = 0; k < values.size(); ++k) {
            model[k].current = values[k].current;
            for (size_t i = 0; i < 3; ++i)
                for (size_t j = 0; j < 3; ++j)
                    model[k].capacitance[i][j] = values[k].capacitance[i][j];
        }
        return model;
    };

    // Compare, then write the lines and the report as the command does
    auto written = [&](const std::vector<DeviceSample>& model, const std::vector<ReferenceSample>& theirs) {
        PlaybackResult result = comparePlayback("nfet_01v8_w0.65_l0.15", points, model, theirs);
        return signoffLines(result) + playbackReport({result}, "stress_125C_1v80", "idle-stress playback --points 2");
    };
    auto refused = [&](const std::string& name, const std::vector<DeviceSample>& model,
                       const std::vector<ReferenceSample>& theirs, const std::vector<std::string>& says) {
        std::string text = failureText([&] { written(model, theirs); });
        std::printf("PlaybackCompare: %s: %s\n", name.c_str(), text.c_str());
        if (text.empty()) {
            ADD_FAILURE() << name << " was written:\n" << written(model, theirs).substr(0, 400);
            return;
        }
        std::vector<std::string> parts = says;
        parts.push_back("nfet_01v8_w0.65_l0.15: point 1 (Vg 0.31, Vd 1.77, Vs 0.02 V)");
        for (const std::string& part : parts)
            EXPECT_NE(text.find(part), std::string::npos) << text << " lacks " << part;
    };
    const double infinity = std::numeric_limits<double>::infinity();
    EXPECT_NO_THROW(written(sameAs(reference), reference));

    std::vector<DeviceSample> model = sameAs(reference);
    model[1].current[2] = -infinity;
    refused("table Is of -inf", model, reference, {"Is = -inf A from the table", "not finite"});
    model = sameAs(reference);
    model[1].capacitance[0][1] = std::nan("");
    refused("table Cgd of nan", model, reference, {"C(g, d) = nan F from the table"});

    std::vector<ReferenceSample> huge = reference;
    huge[1].current[1] = 1e308;
    model = sameAs(reference);
    model[1].current[1] = -1e308;
    refused("currents of 1e308 A either way", model, huge, {"Id = -1e+308 A from the table and 1e+308 A from ngspice"});
    huge = reference;
    huge[1].capacitance[2][2] = 1e308;
    refused("an ngspice Css of 1e308 F", sameAs(reference), huge, {"C(s, s) = 1.9e-15 F from the table and 1e+308 F from ngspice"});

    // A result built by hand, whose worst figure is not finite
    PlaybackResult result = comparePlayback("nfet_01v8_w0.65_l0.15", points, sameAs(reference), reference);
    result.worst[kCurrentAbove1uA]->point = 1;
    result.worst[kCurrentAbove1uA]->error = std::nan("");
    std::printf("PlaybackCompare: a hand-built worst current of nan %%\n");
    expectFailure([&] { signoffLines(result); }, {"point 1 (Vg 0.31", "not finite"});
    expectFailure([&] { playbackReport({result}, "stress_125C_1v80", "idle-stress playback"); }, {"point 1", "not finite"});
}

TEST(PlaybackDeck, StatesTheModelsAndEveryPoint)
{
    DeviceTable table = stressFrame("pfet");
    std::vector<BiasPoint> points = {{-0.25, 1.65, 1.7, true}, {0.5, 0.1, 2.1, false}};
    PlaybackModels project;
    project.lines = ".include \"models/fet.spice\"";
    std::string deck = playbackDeck(table, points, project);
    std::printf("PlaybackDeck: %zu bytes for two points with the project's models\n", deck.size());
    EXPECT_EQ(deck.find("* idle-stress playback of pfet_01v8_hvt_w1_l0.15 at stress_125C_1v80\n"), 0u);
    EXPECT_NE(deck.find("\n.include \"models/fet.spice\"\n.temp 125\n"), std::string::npos);
    EXPECT_NE(deck.find("Vb b 0 1.8\n"), std::string::npos);
    EXPECT_NE(deck.find("Xats ats_d ats_g ats_s ats_b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"), std::string::npos);
    EXPECT_NE(deck.find("alter vg dc = -0.25\nalter vd dc = 1.65\nalter vs dc = 1.7\nop\n"), std::string::npos);
    EXPECT_NE(deck.find("echo \"current 1 $&ig $&id $&is $&ib\""), std::string::npos);
    EXPECT_NE(deck.find("let cdg = -imag(i(vatg_d))/(2*pi*1e6)\n"), std::string::npos);
    EXPECT_NE(deck.find("set num_threads=1\n"), std::string::npos);

    PlaybackModels header;
    header.header = "signoff/models.spice";
    std::string signoff = playbackDeck(table, points, header);
    std::printf("PlaybackDeck: with a sign-off header\n");
    EXPECT_NE(signoff.find("\n.include \"" + deckPath("signoff/models.spice") + "\"\n"), std::string::npos);
    EXPECT_EQ(signoff.find(".temp"), std::string::npos);
    EXPECT_EQ(signoff.find(".lib"), std::string::npos);

    std::printf("PlaybackDeck: neither a header nor model lines\n");
    expectFailure([&] { playbackDeck(table, points, PlaybackModels{}); }, {"pfet_01v8_hvt_w1_l0.15"});
}

TEST(PlaybackSpice, ReadsThreePointsOfTheHdNfet)
{
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    DeviceTable table = stressFrame("nfet");
    std::vector<BiasPoint> points = drawBiasPoints(table, 3, 1);
    PlaybackModels models;
    models.lines = projectModels(project, 125).lines;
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

constexpr double kBoltzmann = 1.380649e-23;  // J/K
constexpr double kCharge = 1.602176634e-19;  // C

// One term coefficient * Vg^a * Vds^b * Vlow^c of a polynomial on an nfet's normal-mode axes
struct Term {
    double coefficient;
    int power[3];
};
using Polynomial = std::vector<Term>;

// Value of a polynomial, or its slope along axis 0 (Vg), 1 (Vds) or 2 (Vlow)
double evaluatePolynomial(const Polynomial& terms, const double (&at)[3], int along = -1)
{
    double sum = 0;
    for (const Term& term : terms) {
        double product = term.coefficient;
        for (int axis = 0; axis < 3; ++axis) {
            int power = term.power[axis];
            if (axis == along) {
                product *= power;
                --power;
            }
            for (int k = 0; k < power; ++k)
                product *= at[axis];
        }
        sum += product;
    }
    return sum;
}

Polynomial joined(Polynomial first, const Polynomial& second)
{
    first.insert(first.end(), second.begin(), second.end());
    return first;
}

// Stored currents, asinh(I / 1 fA), of the channel ratio, the common part and the gate. The channel ratio
// peaks at 0.4 A in the grid's corner, within the 1 A that a table may hold.
const Polynomial kChannel = {{20, {0, 0, 0}}, {6, {1, 0, 0}}, {-1, {0, 1, 0}}, {0.5, {0, 0, 1}}, {0.1, {1, 1, 1}},
                             {-0.05, {0, 3, 0}}};
const Polynomial kCommon = {{2, {0, 0, 0}}, {0.3, {1, 0, 0}}, {5, {0, 1, 0}}, {2, {0, 0, 1}}, {-0.2, {2, 0, 1}}};
const Polynomial kGateCurrent = {{1, {0, 0, 0}}, {1, {1, 0, 0}}, {-0.2, {0, 1, 0}}, {0.1, {0, 0, 1}}, {0.05, {3, 0, 0}}};

// Charges (fF) of the gate, the upper and the lower terminal. Cgg stays above 2.4 fF. Every term in which the
// upper and lower charges differ carries Vds, so that they are equal at Vds = 0 as on a symmetric device.
const Polynomial kShared = {{-0.4, {1, 0, 0}}, {-0.3, {0, 0, 1}}, {0.1, {0, 0, 2}}, {0.02, {2, 0, 1}}};
const Polynomial kCharges[3] = {
    {{2.5, {1, 0, 0}}, {0.1, {3, 0, 0}}, {-0.3, {0, 1, 0}}, {-0.6, {0, 0, 1}}, {0.05, {1, 1, 1}}},
    joined(kShared, {{0.2, {0, 1, 0}}, {-0.1, {1, 1, 0}}, {0.15, {0, 1, 1}}, {0.03, {0, 3, 0}}}),
    joined(kShared, {{-0.1, {0, 1, 0}}, {0.05, {1, 1, 0}}, {-0.05, {0, 1, 1}}, {-0.02, {0, 2, 0}}}),
};

// A coarse table of the made-up device, whose stored currents and charges are cubic in each axis, so that the
// B-splines and the Hermite tables reproduce them exactly
struct AnalyticTable {
    DeviceTable table;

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

        // A bend this large keeps the Vds levels evenly spaced, so that the polynomials stay cubic in the table's axis
        table.deltas = {0.1, 27, 1e12};

        // Fill the current grid, Vg fastest, then Vds from 0, then Vlow
        const UniformAxis& current = table.currentAxis;
        for (size_t l = 0; l < current.count; ++l)
            for (size_t d = 0; d < table.deltas.count; ++d)
                for (size_t g = 0; g < current.count; ++g) {
                    const double at[3] = {current.start + g * current.step, table.deltas.level(d),
                                          current.start + l * current.step};
                    table.channel.push_back(evaluatePolynomial(kChannel, at));
                    table.common.push_back(evaluatePolynomial(kCommon, at));
                    table.gate.push_back(evaluatePolynomial(kGateCurrent, at));
                }

        // Fill the charge grid: charges from the first corner, C(i, d) along Vds, C(i, s) = dQi/dVlow - C(i, d)
        const UniformAxis& axis = table.chargeAxis;
        const double corner[3] = {axis.start, 0, axis.start};
        for (size_t l = 0; l < axis.count; ++l)
            for (size_t d = 0; d < table.deltas.count; ++d)
                for (size_t g = 0; g < axis.count; ++g) {
                    const double at[3] = {axis.start + g * axis.step, table.deltas.level(d), axis.start + l * axis.step};
                    for (int i = 0; i < 3; ++i) {
                        double slope[3];
                        for (int along = 0; along < 3; ++along)
                            slope[along] = evaluatePolynomial(kCharges[i], at, along) * 1e-15;
                        table.charge[i].push_back(
                            (evaluatePolynomial(kCharges[i], at) - evaluatePolynomial(kCharges[i], corner)) * 1e-15);
                        table.capacitance[i][kGate].push_back(slope[0]);
                        table.capacitance[i][kDrain].push_back(slope[1]);
                        table.capacitance[i][kSource].push_back(slope[2] - slope[1]);
                    }
                }
    }

    // The terminal currents and capacitances by hand, with the higher of drain and source as the upper terminal
    ReferenceSample exact(const BiasPoint& point) const
    {
        bool mirrored = point.vd < point.vs;
        int upper = mirrored ? kSource : kDrain, lower = mirrored ? kDrain : kSource;
        const double at[3] = {point.vg, std::fabs(point.vd - point.vs), std::min(point.vd, point.vs)};
        double thermal = kBoltzmann * (table.temperature + 273.15) / kCharge;
        double half = kCurrentScale * std::sinh(evaluatePolynomial(kChannel, at)) * std::tanh(at[1] / (2 * thermal));
        double common = kCurrentScale * std::sinh(evaluatePolynomial(kCommon, at));

        ReferenceSample sample;
        sample.current[kGate] = kCurrentScale * std::sinh(evaluatePolynomial(kGateCurrent, at));
        sample.current[upper] = common + half;
        sample.current[lower] = common - half;
        sample.current[kBody] = -(sample.current[kGate] + sample.current[kDrain] + sample.current[kSource]);

        // Moving the upper terminal moves Vds, moving the lower one moves Vlow up and Vds down
        const int terminal[3] = {kGate, upper, lower};
        for (int i = 0; i < 3; ++i) {
            double slope[3];
            for (int along = 0; along < 3; ++along)
                slope[along] = evaluatePolynomial(kCharges[i], at, along) * 1e-15;
            auto& row = sample.capacitance[terminal[i]];
            row[kGate] = slope[0];
            row[upper] = slope[1];
            row[lower] = slope[2] - slope[1];
        }
        return sample;
    }
};

TEST(PlaybackChain, MatchesAHandCalculationThroughTheModel)
{
    AnalyticTable analytic;
    std::vector<BiasPoint> points = drawBiasPoints(analytic.table, 60, 3);
    DeviceModel model(analytic.table);
    std::vector<DeviceSample> samples;
    size_t mirrored = 0;
    for (const BiasPoint& point : points) {
        samples.push_back(model.evaluate(point.vg, point.vd, point.vs));
        mirrored += point.vd < point.vs;
    }
    std::printf("PlaybackChain: %zu points, %zu of them with Vd below Vs\n", points.size(), mirrored);
    EXPECT_GT(mirrored, 10u);

    // At Vd = Vs the drain and the source hold one charge and one current, as on a symmetric device
    DeviceSample diagonal = model.evaluate(1.23, 0.71, 0.71);
    std::printf("PlaybackChain: at Vd = Vs, Qd %.6g C, Qs %.6g C, Id %.6g A, Is %.6g A\n", diagonal.charge[kDrain],
                diagonal.charge[kSource], diagonal.current[kDrain], diagonal.current[kSource]);
    EXPECT_NEAR(diagonal.charge[kDrain], diagonal.charge[kSource], 1e-28);
    EXPECT_NEAR(diagonal.current[kDrain], diagonal.current[kSource], 1e-12 * std::fabs(diagonal.current[kSource]));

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
    std::vector<ReferenceSample> reference = readPlaybackLog(log, points.size(), "runs/analytic");
    PlaybackResult result = comparePlayback(analytic.table.device, points, samples, reference);
    std::printf("%s", signoffLines(result).c_str());

    // Without the two errors every class sees only interpolation on exact polynomials
    std::vector<ReferenceSample> clean;
    for (const BiasPoint& point : points)
        clean.push_back(analytic.exact(point));
    PlaybackResult exact = comparePlayback(analytic.table.device, points, samples, clean);
    for (size_t kind = 0; kind < kPlaybackClasses; ++kind) {
        const ClassLimit& limit = classLimit(PlaybackClass(kind));
        ASSERT_TRUE(exact.worst[kind]) << limit.label;
        std::printf("PlaybackChain: without the errors, %s worst %.3g %s at point %zu on %s\n", limit.label,
                    exact.worst[kind]->error, limit.unit, exact.worst[kind]->point, exact.worst[kind]->terminals.c_str());
        EXPECT_LT(exact.worst[kind]->error, 1e-6) << limit.label;
    }

    for (size_t kind = 0; kind < kPlaybackClasses; ++kind) {
        const ClassLimit& limit = classLimit(PlaybackClass(kind));
        ASSERT_TRUE(result.worst[kind]) << limit.label;
        const Deviation& worst = *result.worst[kind];
        std::printf("PlaybackChain: %s worst %.6g %s at point %zu on %s\n", limit.label, worst.error, limit.unit,
                    worst.point, worst.terminals.c_str());
    }

    // Cgg above 1.667 fF: |C - 1.01 C| / 1.01 C as a share of 0.3%, times 0.005 fF
    const Deviation& capacitance = *result.worst[kCapacitance];
    EXPECT_EQ(capacitance.point, 5u);
    EXPECT_EQ(capacitance.terminals, "gg");
    EXPECT_GT(capacitance.reference, 1.667e-15);
    EXPECT_NEAR(capacitance.error, 0.005 * (0.01 / 1.01) / 0.003, 1e-9);

    // Id of point 41 in the class its magnitude picks
    Judgement drain = judgeCurrent(reference[41].current[kDrain] / 1.005, reference[41].current[kDrain]);
    const Deviation& current = *result.worst[drain.kind];
    EXPECT_EQ(current.point, 41u);
    EXPECT_EQ(current.terminals, "d");
    EXPECT_NEAR(current.error, drain.error, 1e-6 * drain.error);

    // Every other class only sees interpolation on exact polynomials
    for (size_t kind = 0; kind < kPlaybackClasses; ++kind) {
        if (kind == kCapacitance || kind == size_t(drain.kind))
            continue;
        EXPECT_LT(result.worst[kind]->error, 1e-6) << classLimit(PlaybackClass(kind)).label;
    }
}

// A device list of the hd nfet alone, used by inv_8
std::string writeNfetList(const std::string& folder)
{
    return writeScratch(folder, "devices.toml",
                        "[[device]]\nkey = \"nfet_01v8_w0.65_l0.15\"\nmodel = \"sky130_fd_pr__nfet_01v8\"\n"
                        "polarity = \"nfet\"\nparameters = \"w=0.65 l=0.15\"\n[[device.user]]\n"
                        "cell = \"sky130_fd_sc_hd__inv_8\"\ntransistors = [\"X0\"]\n");
}

TEST(PlaybackCommand, NamesAMissingTableAndAWrongCondition)
{
    std::string folder = scratchFolder("idle-stress-playback-command");
    std::string devices = writeNfetList(folder);
    std::printf("PlaybackCommand: the types of hdll from a list of hd cells\n");
    expectFailure([&] {
        runSubcommand(addPlaybackCommand,
                      {"playback", "--tables", folder, "--devices", devices, "--libraries", "sky130_fd_sc_hdll"});
    }, {devices, "sky130_fd_sc_hdll"});
    std::printf("PlaybackCommand: no table below the given folder of conditions\n");
    expectFailure([&] {
        runSubcommand(addPlaybackCommand,
                      {"playback", "--folder", folder + "/conditions", "--devices", devices, "--libraries", "sky130_fd_sc_hd"});
    }, {folder + "/conditions/stress_125C_1v80/nfet_01v8_w0.65_l0.15.tbl"});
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
    std::filesystem::remove_all(folder);
}

TEST(PlaybackCommand, RefusesAnotherConditionAShortGridAndBadCounts)
{
    std::string folder = scratchFolder("idle-stress-playback-refusals");
    std::string devices = writeNfetList(folder);
    std::string tables = folder + "/conditions/stress_125C_1v80";
    std::string path = tables + "/nfet_01v8_w0.65_l0.15.tbl";
    std::string report = folder + "/playback.md";
    auto playback = [&](std::vector<std::string> extra) {
        std::vector<std::string> words = {"playback", "--folder", folder + "/conditions", "--devices", devices,
                                          "--runs", folder + "/runs", "--report", report};
        words.insert(words.end(), extra.begin(), extra.end());
        runSubcommand(addPlaybackCommand, words);
    };

    // A table made at 25 C, placed in the folder of the stress condition
    AnalyticTable cool;
    cool.table.condition = "stress_025C_1v80";
    cool.table.temperature = 25;
    writeDeviceTable(path, cool.table);
    std::printf("PlaybackCommand: a 25 C table in %s\n", tables.c_str());
    expectFailure([&] { playback({}); }, {path, "stress_025C_1v80", "not of stress_125C_1v80"});

    // A grid from -0.4 V in five steps of 0.45 V, which stops at 1.4 V
    AnalyticTable short_;
    short_.table.currentAxis = {-0.4, 0.45, 5};
    short_.table.channel.resize(5 * 5 * short_.table.deltas.count);
    short_.table.common.resize(short_.table.channel.size());
    short_.table.gate.resize(short_.table.channel.size());
    writeDeviceTable(path, short_.table);
    std::printf("PlaybackCommand: a current grid that stops at 1.4 V\n");
    expectFailure([&] { playback({}); }, {path, "current_grid", "1.4 V"});

    // A common current stored as 1e300, an infinite current once out of its asinh form
    AnalyticTable good;
    writeDeviceTable(path, good.table);
    std::string bytes = readFile(path);
    size_t common = bytes.find("\nbinary\n") + 8 + 8 * good.table.channel.size();
    double huge = 1e300;
    bytes.replace(common, 8, std::string(reinterpret_cast<const char*>(&huge), 8));
    writeFile(path, bytes);
    std::printf("PlaybackCommand: a table whose first common current is asinh(I / 1 fA) = 1e300\n");
    expectFailure([&] { playback({}); }, {path, "block common value 0", "overflows a double"});

    // Counts: too many points, and an empty seed
    writeDeviceTable(path, good.table);
    std::printf("PlaybackCommand: --points 99999999999999 and --seed ''\n");
    try {
        playback({"--points", "99999999999999"});
        ADD_FAILURE() << "--points 99999999999999 was taken";
    } catch (const CLI::ParseError& error) {
        EXPECT_NE(std::string(error.what()).find("99999999999999"), std::string::npos) << error.what();
        EXPECT_NE(std::string(error.what()).find("100000"), std::string::npos) << error.what();
    }
    try {
        playback({"--seed", ""});
        ADD_FAILURE() << "an empty --seed was taken";
    } catch (const CLI::ParseError& error) {
        EXPECT_NE(std::string(error.what()).find("whole number"), std::string::npos) << error.what();
    }
    EXPECT_FALSE(std::filesystem::exists(report));
    EXPECT_FALSE(std::filesystem::exists(folder + "/runs"));
    std::filesystem::remove_all(folder);
}

}  // namespace

namespace {

// ngspice's currents and capacitances of one device type at a list of biases, through the playback deck
std::vector<ReferenceSample> ngspiceAt(const DeviceTable& frame, const std::vector<BiasPoint>& points, const std::string& label)
{
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    PlaybackModels models;
    models.lines = projectModels(project, frame.temperature).lines;
    models.options = std::string(PROJECT_ROOT) + "/decks/options.spice";
    std::string folder = scratchFolder("idle-stress-playback") + "/" + label;
    std::printf("%s: %zu points of %s in %s\n", label.c_str(), points.size(), frame.device.c_str(), folder.c_str());
    auto logs = runSpiceJobs({{folder, playbackDeck(frame, points, models), label}}, 1);
    auto samples = readPlaybackLog(logs[0], points.size(), folder);
    std::filesystem::remove_all(folder);
    return samples;
}

// The hdll pfet, on the same grids as stressFrame
DeviceTable hdllPfetFrame()
{
    DeviceTable table = stressFrame("pfet");
    table.device = "pfet_01v8_hvt_w1_l0.18_sa0.265_sb0.265_sd0.28";
    table.parameters = "w=1 l=0.18 sa=0.265 sb=0.265 sd=0.28";
    return table;
}

}  // namespace

// ngspice's AC capacitances are not the gradient of any charge. Around one face of the hd pfet's charge
// grid, Vg from -0.10 to -0.05 V and the source level from 1.65 to 1.70 V at Vds = 0.536 V, the loop
// integral of the drain charge's slopes (C(d, g) along Vg, C(d, d) + C(d, s) along the source level,
// which moves drain and source together) is not zero. Each edge is integrated by Gauss-Legendre with four
// points, exact for a polynomial of degree 7, and again with two; the loop must exceed ten times the
// change between the two rules, so that it is no error of the integration.
TEST(PlaybackSpice, DrainChargeSlopesOfTheHdPfetCurlAroundAFace)
{
    const double vgLow = -0.10, vgHigh = -0.05, low = 1.65, high = 1.70, vds = 0.536;
    const std::vector<std::pair<double, double>> rules[2] = {
        {{-0.5773502691896258, 1.0}, {0.5773502691896258, 1.0}},
        {{-0.8611363115940526, 0.3478548451374538}, {-0.3399810435848563, 0.6521451548625461},
         {0.3399810435848563, 0.6521451548625461}, {0.8611363115940526, 0.3478548451374538}}};

    // Bottom and top edges along Vg, then right and left edges along the source level
    std::vector<BiasPoint> points;
    for (const auto& rule : rules)
        for (int edge = 0; edge < 4; ++edge)
            for (const auto& [x, w] : rule) {
                double t = (x + 1) / 2;
                double vg = edge < 2 ? vgLow + t * (vgHigh - vgLow) : (edge == 2 ? vgHigh : vgLow);
                double level = edge < 2 ? (edge == 0 ? low : high) : low + t * (high - low);
                points.push_back({vg, level - vds, level, false});
            }
    std::vector<ReferenceSample> samples = ngspiceAt(stressFrame("pfet"), points, "curl-hd-pfet");

    // Sum each rule's edges counter-clockwise in (Vg, source level)
    double loop[2] = {0, 0};
    size_t k = 0;
    for (int r = 0; r < 2; ++r)
        for (int edge = 0; edge < 4; ++edge)
            for (const auto& [x, w] : rules[r]) {
                const auto& c = samples[k++].capacitance;
                double sign = (edge == 0 || edge == 2) ? 1 : -1;
                double slope = edge < 2 ? c[kDrain][kGate] : c[kDrain][kDrain] + c[kDrain][kSource];
                double length = edge < 2 ? vgHigh - vgLow : high - low;
                loop[r] += sign * slope * w * length / 2;
            }
    double area = (vgHigh - vgLow) * (high - low);
    std::printf("PlaybackSpice.DrainChargeSlopesOfTheHdPfetCurlAroundAFace: loop integral %.4g fC (two-point rule %.4g fC), "
                "curl %.4g fF/V over %.4g V^2\n",
                loop[1] * 1e15, loop[0] * 1e15, loop[1] / area * 1e15, area);
    EXPECT_GT(std::fabs(loop[1]), 10 * std::fabs(loop[1] - loop[0]));
    EXPECT_GT(std::fabs(loop[1]), 1e-21);
}

// ngspice's C(d, s) of the hdll pfet steps where Vgs passes about -1.770 V: at the source level and Vds of
// the hdll capacitance miss (Vd = 1.1648 V, Vs = 1.7993 V), Vg from 0.0280 to 0.0305 V in 0.5 mV. One
// neighbour pair must differ by more than 0.005 fF, every other by less than 0.0005 fF, so that it is a
// step and not a steep slope.
TEST(PlaybackSpice, HdllPfetCapacitanceStepsNearVgsOfMinus1p770)
{
    std::vector<BiasPoint> points;
    for (int n = 0; n <= 5; ++n)
        points.push_back({0.0280 + 0.0005 * n, 1.1648, 1.7993, false});
    std::vector<ReferenceSample> samples = ngspiceAt(hdllPfetFrame(), points, "step-hdll-pfet");

    // Find the largest change between neighbours, and the largest of the others
    size_t at = 0;
    std::vector<double> change;
    for (size_t n = 1; n < samples.size(); ++n) {
        change.push_back(samples[n].capacitance[kDrain][kSource] - samples[n - 1].capacitance[kDrain][kSource]);
        if (std::fabs(change.back()) > std::fabs(change[at]))
            at = change.size() - 1;
    }
    double others = 0;
    for (size_t n = 0; n < change.size(); ++n) {
        std::printf("PlaybackSpice.HdllPfetCapacitanceStepsNearVgsOfMinus1p770: Vg %.4f to %.4f V, C(d, s) %.5f to %.5f fF\n",
                    points[n].vg, points[n + 1].vg, samples[n].capacitance[kDrain][kSource] * 1e15,
                    samples[n + 1].capacitance[kDrain][kSource] * 1e15);
        if (n != at)
            others = std::max(others, std::fabs(change[n]));
    }
    std::printf("PlaybackSpice.HdllPfetCapacitanceStepsNearVgsOfMinus1p770: step %+.4f fF between Vg %.4f and %.4f V "
                "(Vgs %.4f V), largest other change %.5f fF\n",
                change[at] * 1e15, points[at].vg, points[at + 1].vg, points[at].vg - 1.7993, others * 1e15);
    EXPECT_GT(std::fabs(change[at]), 0.005e-15);
    EXPECT_LT(others, 0.0005e-15);
}
