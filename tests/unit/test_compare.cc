// Fresh against aged Liberty tests
#include <gtest/gtest.h>

#include <cstdio>
#include <regex>
#include <string>
#include <utility>
#include <vector>

#include "liberty/compare.h"
#include "support.h"

using namespace idle;

namespace {

std::string casePath(const std::string& name)
{
    return std::string(PROJECT_ROOT) + "/tests/cases/compare/" + name;
}

LibraryComparison figures()
{
    return compareLibraries(casePath("fresh.lib"), {casePath("random.lib"), casePath("sleep.lib")}, {"random", "sleep"});
}

const TableComparison& findTable(const LibraryComparison& comparison, const std::string& cell, const std::string& arc,
                                 const std::string& table)
{
    for (const TableComparison& row : comparison.tables)
        if (row.cell == cell && row.arc == arc && row.table == table)
            return row;
    throw FlowError("no table " + cell + " " + arc + " " + table);
}

// Expect the pair to fail in the given order, naming every part
void expectPairFails(const std::string& fresh, const std::string& aged, const std::vector<std::string>& parts)
{
    std::string message = support::failureText([&] { compareLibraries(casePath(fresh), {casePath(aged)}, {"aged"}); });
    std::printf("  %s against %s: %s\n", fresh.c_str(), aged.c_str(), message.c_str());
    EXPECT_FALSE(message.empty()) << fresh << " against " << aged << " passed";
    for (const std::string& part : parts)
        EXPECT_NE(message.find(part), std::string::npos) << message << " lacks " << part;
}

struct Tick {
    bool zero = false;
    std::string label;
};

// Grid lines of a chart and the labels under them, left to right
std::vector<Tick> chartTicks(const std::string& chart)
{
    static const std::regex pattern("<line x1=\"[^\"]*\" y1=\"[^\"]*\" x2=\"[^\"]*\" y2=\"[^\"]*\" stroke=\"(#000000|#dddddd)\"/>\n"
                                    "<text x=\"[^\"]*\" y=\"[^\"]*\" text-anchor=\"middle\">([^<]*)</text>");
    std::vector<Tick> ticks;
    for (std::sregex_iterator match(chart.begin(), chart.end(), pattern), end; match != end; ++match)
        ticks.push_back({(*match)[1] == "#000000", (*match)[2]});
    return ticks;
}

// One table whose median percent changes are given, one an aged corner
LibraryComparison medians(const std::vector<double>& percents)
{
    LibraryComparison comparison;
    TableComparison row{"test__inv", "Y", "A", "A to Y", "cell_rise", {}};
    for (double percent : percents) {
        comparison.names.push_back("corner" + std::to_string(comparison.names.size() + 1));
        TableChange change;
        change.points = 4;
        change.hasPercent = true;
        change.medianPercent = percent;
        row.corners.push_back(change);
    }
    comparison.tables.push_back(row);
    return comparison;
}

}  // namespace

TEST(CompareMedian, OddAndEvenCounts)
{
    EXPECT_DOUBLE_EQ(median({3, 1, 2}, "odd"), 2);
    EXPECT_DOUBLE_EQ(median({4, 1, 3, 2}, "even"), 2.5);
    support::expectFailure([] { median({}, "empty list"); }, {"empty list"});
}

TEST(CompareUnits, TimeAndLoadScales)
{
    EXPECT_DOUBLE_EQ(timeUnitPs("1ns", "t"), 1e3);
    EXPECT_DOUBLE_EQ(timeUnitPs("1ps", "t"), 1);
    EXPECT_DOUBLE_EQ(timeUnitPs("10ps", "t"), 10);
    EXPECT_DOUBLE_EQ(timeUnitPs("1us", "t"), 1e6);
    EXPECT_DOUBLE_EQ(loadUnitPf(1, "ff", "c"), 1e-3);
    EXPECT_DOUBLE_EQ(loadUnitPf(1, "pf", "c"), 1);
    support::expectFailure([] { timeUnitPs("1s", "lib.lib: time_unit"); }, {"lib.lib: time_unit", "1s"});
    support::expectFailure([] { timeUnitPs("ns", "lib.lib: time_unit"); }, {"lib.lib: time_unit"});
    support::expectFailure([] { timeUnitPs("fast", "lib.lib: time_unit"); }, {"fast"});
    support::expectFailure([] { loadUnitPf(1, "kf", "lib.lib: capacitive_load_unit"); }, {"capacitive_load_unit", "kf"});
}

TEST(CompareTable, ReadsBothVariableOrders)
{
    LibertyGroup library = readLiberty(casePath("fresh.lib"));

    // Load first in the template, so rows are loads
    const LibertyGroup& nand = *library.group("cell", "test__nand2")->group("pin", "Y")->groups("timing")[0];
    TimingTable table = readTimingTable(library, *nand.groups("cell_rise")[0], "nand2 cell_rise");
    EXPECT_EQ(table.slews, (std::vector<double>{0.01, 0.1, 0.5}));
    EXPECT_EQ(table.loads, (std::vector<double>{0.001, 0.01, 0.1}));
    EXPECT_NEAR(table.values[0][2], 80, 1e-9);
    EXPECT_NEAR(table.values[2][0], 50, 1e-9);

    // Axes from the template when the table has none
    const LibertyGroup& inv = *library.group("cell", "test__inv")->group("pin", "Y")->groups("timing")[0];
    TimingTable rise = readTimingTable(library, *inv.groups("rise_transition")[0], "inv rise_transition");
    EXPECT_EQ(rise.slews, (std::vector<double>{0.01, 0.1}));
    EXPECT_NEAR(rise.values[1][2], 100, 1e-9);

    // Scale a ps library to ns and ps
    LibertyGroup picoseconds = readLiberty(casePath("time_ps.lib"));
    const LibertyGroup& timing = *picoseconds.group("cell", "test__inv")->group("pin", "Y")->groups("timing")[0];
    TimingTable scaled = readTimingTable(picoseconds, *timing.groups("cell_rise")[0], "time_ps cell_rise");
    EXPECT_NEAR(scaled.slews[1], 1e-4, 1e-15);
    EXPECT_NEAR(scaled.values[1][2], 0.08, 1e-12);
}

TEST(CompareFigures, LargestLastEvenCount)
{
    LibraryComparison comparison = figures();
    const TableComparison& row = findTable(comparison, "test__inv", "A to Y", "cell_rise");
    ASSERT_EQ(row.corners.size(), 2u);

    // Percents 1 2 3 4 5 10, changes 0.1 0.4 1.2 0.8 2 8 ps
    const TableChange& random = row.corners[0];
    EXPECT_EQ(random.points, 6u);
    EXPECT_EQ(random.nearZero, 0u);
    EXPECT_NEAR(random.medianPercent, 3.5, 1e-9);
    EXPECT_NEAR(random.largestPercent, 10, 1e-9);
    EXPECT_DOUBLE_EQ(random.largestSlew, 0.1);
    EXPECT_DOUBLE_EQ(random.largestLoad, 0.1);
    EXPECT_NEAR(random.medianPs, 1.0, 1e-9);
    EXPECT_NEAR(random.largestPs, 8.0, 1e-9);

    // Every point 1 ps slower, so the percent is largest where the fresh delay is least
    const TableChange& sleep = row.corners[1];
    EXPECT_NEAR(sleep.medianPercent, 3.75, 1e-9);
    EXPECT_NEAR(sleep.largestPercent, 10, 1e-9);
    EXPECT_DOUBLE_EQ(sleep.largestSlew, 0.01);
    EXPECT_DOUBLE_EQ(sleep.largestLoad, 0.001);
    EXPECT_NEAR(sleep.medianPs, 1.0, 1e-9);
    EXPECT_NEAR(sleep.largestPs, 1.0, 1e-9);
}

TEST(CompareFigures, LargestFirstEvenCount)
{
    LibraryComparison comparison = figures();

    // Percents 12 2 4 6 8 1, changes 6 1.2 3.2 4.2 7.2 1.2 ps; the largest ps is not at the largest percent
    const TableChange& random = findTable(comparison, "test__inv", "A to Y", "cell_fall").corners[0];
    EXPECT_NEAR(random.medianPercent, 5, 1e-9);
    EXPECT_NEAR(random.largestPercent, 12, 1e-9);
    EXPECT_DOUBLE_EQ(random.largestSlew, 0.01);
    EXPECT_DOUBLE_EQ(random.largestLoad, 0.001);
    EXPECT_NEAR(random.medianPs, 3.7, 1e-9);
    EXPECT_NEAR(random.largestPs, 7.2, 1e-9);

    const TableChange& sleep = findTable(comparison, "test__inv", "A to Y", "cell_fall").corners[1];
    EXPECT_DOUBLE_EQ(sleep.medianPercent, 0);
    EXPECT_DOUBLE_EQ(sleep.largestPercent, 0);
    EXPECT_DOUBLE_EQ(sleep.largestPs, 0);
}

TEST(CompareFigures, LargestKeepsItsSign)
{
    // Percents 2 3 -20 1 4 5, changes 0.4 0.9 -10 0.4 2 5 ps
    LibraryComparison comparison = figures();
    const TableChange& random = findTable(comparison, "test__inv", "A to Y", "rise_transition").corners[0];
    EXPECT_NEAR(random.medianPercent, 2.5, 1e-9);
    EXPECT_NEAR(random.largestPercent, -20, 1e-9);
    EXPECT_DOUBLE_EQ(random.largestSlew, 0.01);
    EXPECT_DOUBLE_EQ(random.largestLoad, 0.1);
    EXPECT_NEAR(random.medianPs, 0.65, 1e-9);
    EXPECT_NEAR(random.largestPs, -10, 1e-9);
}

TEST(CompareFigures, OddCountOnLoadFirstTemplate)
{
    // Percents 3 1 2 / 6 5 4 / 9 7 8 by load row, changes 0.6 0.3 1 / 1.8 2 2.4 / 7.2 6.3 8.8 ps
    LibraryComparison comparison = figures();
    const TableChange& random = findTable(comparison, "test__nand2", "A to Y", "cell_rise").corners[0];
    EXPECT_EQ(random.points, 9u);
    EXPECT_NEAR(random.medianPercent, 5, 1e-9);
    EXPECT_NEAR(random.largestPercent, 9, 1e-9);
    EXPECT_DOUBLE_EQ(random.largestSlew, 0.01);
    EXPECT_DOUBLE_EQ(random.largestLoad, 0.1);
    EXPECT_NEAR(random.medianPs, 2.0, 1e-9);
    EXPECT_NEAR(random.largestPs, 8.8, 1e-9);
}

TEST(CompareFigures, NearZeroJustPastLimit)
{
    // Fresh 1.01 ps counts with 0.1 ps (9.90%), fresh 0.99 ps with 1 ps (101%) does not
    LibraryComparison comparison = figures();
    const TableChange& random = findTable(comparison, "test__inv", "A to Y", "fall_transition").corners[0];
    EXPECT_EQ(random.points, 6u);
    EXPECT_EQ(random.nearZero, 1u);
    ASSERT_TRUE(random.hasPercent);
    EXPECT_NEAR(random.largestPercent, 0.1 / 1.01 * 100, 1e-9);
    EXPECT_DOUBLE_EQ(random.largestSlew, 0.01);
    EXPECT_DOUBLE_EQ(random.largestLoad, 0.001);
    EXPECT_NEAR(random.medianPercent, 1, 1e-9);

    // The near-zero point still counts in ps: 0.1 1 0.3 0.4 1 0.6
    EXPECT_NEAR(random.medianPs, 0.5, 1e-9);
    EXPECT_NEAR(random.largestPs, 1.0, 1e-9);
}

TEST(CompareFigures, EveryPointNearZero)
{
    LibraryComparison comparison = figures();
    const TableChange& random = findTable(comparison, "test__nand2", "B to Y", "cell_rise").corners[0];
    EXPECT_EQ(random.nearZero, 9u);
    EXPECT_FALSE(random.hasPercent);
    EXPECT_NEAR(random.medianPs, 2.0, 1e-9);
    EXPECT_NEAR(random.largestPs, 2.0, 1e-9);
}

TEST(CompareReport, MarkdownAndChart)
{
    LibraryComparison comparison = figures();
    std::string report = comparisonMarkdown(comparison, "testlib", "idle-stress compare --out testlib.md", "testlib.svg");
    EXPECT_EQ(report.rfind("# Ageing delay change of testlib\n\nThis report shows", 0), 0u) << report;
    EXPECT_NE(report.find("`idle-stress compare --out testlib.md`"), std::string::npos);
    EXPECT_NE(report.find(casePath("sleep.lib")), std::string::npos);
    EXPECT_NE(report.find("within 1 ps of zero"), std::string::npos);
    EXPECT_NE(report.find("10 of 60 points"), std::string::npos) << report;
    EXPECT_NE(report.find("| test__inv | A to Y | cell_rise | 6 | 0 | 3.50 | 10.00 | 0.1, 0.1 | 1.00 | 8.00 | 3.75 | "
                          "10.00 | 0.01, 0.001 | 1.00 | 1.00 |"),
              std::string::npos)
        << report;
    EXPECT_NE(report.find("| test__nand2 | B to Y | cell_rise | 9 | 9 | none | none | none | 2.00 | 2.00 | none | none | "
                          "none | 0.00 | 0.00 |"),
              std::string::npos)
        << report;

    std::string chart = comparisonSvg(comparison, "testlib");
    EXPECT_EQ(chart.rfind("<svg xmlns=\"http://www.w3.org/2000/svg\"", 0), 0u);
    EXPECT_NE(chart.find(">random</text>"), std::string::npos);
    EXPECT_NE(chart.find(">sleep</text>"), std::string::npos);
    EXPECT_NE(chart.find("Median change of the aged table from the fresh one (%)"), std::string::npos);
    EXPECT_NE(chart.find("Cell, arc and table"), std::string::npos);
    EXPECT_NE(chart.find(">inv A to Y cell_rise</text>"), std::string::npos);
    EXPECT_NE(chart.find(">3.75</text>"), std::string::npos);
    EXPECT_NE(chart.find(">n/a</text>"), std::string::npos);
    EXPECT_EQ(chart.substr(chart.size() - 7), "</svg>\n");
}

TEST(CompareReport, NotApplicableLabelLiesRightOfTheZeroLine)
{
    std::string chart = comparisonSvg(figures(), "testlib");
    std::smatch zero, label;
    ASSERT_TRUE(std::regex_search(chart, zero, std::regex("<line x1=\"([^\"]*)\"[^>]*stroke=\"#000000\"/>")));
    ASSERT_TRUE(std::regex_search(chart, label, std::regex("<text x=\"([^\"]*)\"[^>]*>n/a</text>")));
    std::printf("  zero line at x %s, n/a label at x %s\n", zero[1].str().c_str(), label[1].str().c_str());
    EXPECT_NEAR(parseNumber(label[1].str(), "n/a x") - parseNumber(zero[1].str(), "zero x"), 4, 0.11);
}

TEST(CompareReport, ZeroTickReadsZero)
{
    const std::vector<std::pair<std::string, LibraryComparison>> charts = {
        {"library figures", figures()},
        {"negative first", medians({-0.3, 0.5})},
        {"positive first", medians({0.5, -0.3})},
        {"negative only", medians({-2.5, -0.7})},
    };
    for (const auto& [label, comparison] : charts) {
        std::vector<Tick> ticks = chartTicks(comparisonSvg(comparison, "testlib"));
        std::string labels;
        for (const Tick& tick : ticks)
            labels += (labels.empty() ? "" : " ") + tick.label + (tick.zero ? "*" : "");
        std::printf("  %s: %s\n", label.c_str(), labels.c_str());
        ASSERT_GE(ticks.size(), 3u) << label;

        // Expect one zero line, labelled 0, and evenly stepped labels around it
        size_t zeros = 0;
        for (const Tick& tick : ticks)
            if (tick.zero) {
                ++zeros;
                EXPECT_EQ(tick.label, "0") << label << ": " << labels;
            }
        EXPECT_EQ(zeros, 1u) << label << ": " << labels;
        double step = parseNumber(ticks[1].label, label) - parseNumber(ticks[0].label, label);
        EXPECT_GT(step, 0) << label;
        for (size_t k = 1; k < ticks.size(); ++k)
            EXPECT_NEAR(parseNumber(ticks[k].label, label) - parseNumber(ticks[k - 1].label, label), step, step * 1e-6)
                << label << ": " << labels;
    }
}

TEST(CompareFailures, MissingItemInEitherFile)
{
    for (bool swapped : {false, true}) {
        auto pair = [&](const std::string& other, const std::vector<std::string>& parts) {
            std::vector<std::string> all = parts;
            all.push_back("base.lib");
            all.push_back(other);
            swapped ? expectPairFails(other, "base.lib", all) : expectPairFails("base.lib", other, all);
        };
        pair("extra_cell.lib", {"cell test__buf is missing"});
        pair("extra_pin.lib", {"cell test__inv pin C is missing"});
        pair("extra_table.lib", {"cell test__inv pin Y arc A to Y table rise_transition is missing"});
    }
}

// An arc that one library left out is listed with the library that lacks it and compared in none, in either order
TEST(CompareLeftOut, ArcOfOneLibraryIsListedAndNotCompared)
{
    for (bool swapped : {false, true}) {
        std::string base = casePath("base.lib"), extra = casePath("extra_arc.lib");
        LibraryComparison comparison = swapped ? compareLibraries(extra, {base}, {"aged"})
                                               : compareLibraries(base, {extra}, {"aged"});
        ASSERT_EQ(comparison.leftOut.size(), 1u) << swapped;
        EXPECT_EQ(comparison.leftOut[0].cell, "test__inv");
        EXPECT_EQ(comparison.leftOut[0].arc, "B to Y");
        EXPECT_EQ(comparison.leftOut[0].missingFrom, base);
        for (const TableComparison& row : comparison.tables)
            EXPECT_EQ(row.arc, "A to Y") << swapped;
        EXPECT_FALSE(comparison.tables.empty());
        std::string text = comparisonMarkdown(comparison, "test", "idle-stress compare", "chart.svg");
        EXPECT_NE(text.find("- test__inv B to Y, not in `" + base + "`"), std::string::npos) << text;
    }
}

TEST(CompareFailures, AxesDiffer)
{
    expectPairFails("base.lib", "axis_slew.lib", {"axis_slew.lib", "base.lib", "arc A to Y cell_rise slew axis differs",
                                                  "point 2: 0.2 against 0.1"});
    expectPairFails("axis_slew.lib", "base.lib", {"axis_slew.lib", "base.lib", "slew axis differs", "point 2: 0.1 against 0.2"});
    expectPairFails("base.lib", "axis_load.lib", {"axis_load.lib", "arc A to Y cell_fall load axis differs",
                                                  "2 points against 3"});
    expectPairFails("axis_load.lib", "base.lib", {"axis_load.lib", "load axis differs", "3 points against 2"});
}

TEST(CompareFailures, ValuesRows)
{
    expectPairFails("base.lib", "short_row.lib", {"short_row.lib:", "arc A to Y cell_fall values row 2 has 2 entries"});
    expectPairFails("short_row.lib", "base.lib", {"short_row.lib:", "values row 2 has 2 entries"});
    expectPairFails("base.lib", "few_rows.lib", {"few_rows.lib:", "cell_fall has 1 values rows, index_1 has 2"});
    expectPairFails("base.lib", "bad_number.lib", {"bad_number.lib:", "cell_fall values row 2", "not a number"});
}

TEST(CompareFailures, UnreadableFiles)
{
    expectPairFails("base.lib", "nofile.lib", {"nofile.lib"});
    expectPairFails("nofile.lib", "base.lib", {"nofile.lib"});
    expectPairFails("base.lib", "garbled.lib", {"garbled.lib", "not closed"});
    expectPairFails("base.lib", "no_time_unit.lib", {"no_time_unit.lib", "no time_unit"});
    expectPairFails("base.lib", "time_ps.lib", {"time_ps.lib", "base.lib", "time_unit or capacitive_load_unit differs"});
    expectPairFails("base.lib", "no_template.lib", {"no_template.lib", "cell_rise uses template 'slew_9x9'"});
    expectPairFails("base.lib", "pin_template.lib", {"pin_template.lib", "input_transition_time"});
    expectPairFails("base.lib", "duplicate_arc.lib", {"duplicate_arc.lib", "arc A to Y is given twice"});
}

TEST(CompareFailures, VoltageAxisIsRefused)
{
    expectPairFails("base.lib", "voltage_template.lib",
                    {"voltage_template.lib", "template volt_2x3", "axes input_net_transition and voltage"});
}

TEST(CompareFailures, AgedNames)
{
    support::expectFailure([] { compareLibraries(casePath("base.lib"), {casePath("base.lib")}, {"random", "sleep"}); },
                           {"1 aged libraries but 2 names"});
    support::expectFailure(
        [] { compareLibraries(casePath("base.lib"), {casePath("base.lib"), casePath("base.lib")}, {"random", "random"}); },
        {"'random' is empty or given twice"});
    support::expectFailure([] { compareLibraries(casePath("base.lib"), {}, {}); }, {"no aged library"});
}

// The committed libraries are the CI sample's: hdll fresh and at the sleep corner
TEST(CompareCommitted, SampleDelaysSlowDown)
{
    std::string folder = std::string(PROJECT_ROOT) + "/lib/sky130_fd_sc_hdll/";
    std::printf("  comparing %sidle_stress__tt_025C_1v80.lib with the sleep corner\n", folder.c_str());
    LibraryComparison comparison = compareLibraries(folder + "idle_stress__tt_025C_1v80.lib",
                                                    {folder + "idle_stress__tt_025C_1v80_sleep_10y.lib"}, {"sleep"});

    size_t checked = 0;
    for (const TableComparison& row : comparison.tables) {
        if (row.table != "cell_rise" && row.table != "cell_fall")
            continue;
        for (size_t k = 0; k < row.corners.size(); ++k) {
            const TableChange& change = row.corners[k];
            std::printf("  %s %s %s %s: median %.2f%% %.2f ps\n", row.cell.c_str(), row.arc.c_str(), row.table.c_str(),
                        comparison.names[k].c_str(), change.medianPercent, change.medianPs);
            ASSERT_TRUE(change.hasPercent) << row.cell << " " << row.arc << " " << row.table;
            EXPECT_GT(change.medianPercent, 0) << row.cell << " " << row.arc << " " << row.table;
            EXPECT_GT(change.medianPs, 0) << row.cell << " " << row.arc << " " << row.table;
            ++checked;
        }
    }
    EXPECT_GT(checked, 0u);
}
