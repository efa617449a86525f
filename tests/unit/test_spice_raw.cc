// ngspice raw file reader tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstring>
#include <limits>
#include <string>
#include <vector>

#include "common/error.h"
#include "common/text.h"
#include "spice/raw.h"
#include "spice/runs.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

namespace {

// Append doubles as little-endian bytes
void appendDoubles(std::string& bytes, const std::vector<double>& values)
{
    for (double value : values) {
        uint64_t word;
        std::memcpy(&word, &value, sizeof word);
        for (int index = 0; index < 8; ++index)
            bytes += static_cast<char>((word >> (8 * index)) & 0xff);
    }
}

// Write a plot header the way ngspice 45 does
std::string header(const std::string& title, const std::string& name, const std::string& flags,
                   const std::vector<std::string>& variables, const std::string& points)
{
    std::string text = "Title: " + title + "\nDate: Sun Dec 20 07:32:32  2026\nCommand: ngspice-45\nPlotname: " + name +
                       "\nFlags: " + flags + "\nNo. Variables: " + std::to_string(variables.size()) + "\nNo. Points: " + points +
                       "\nVariables:\n";
    for (size_t index = 0; index < variables.size(); ++index)
        text += "\t" + std::to_string(index) + "\t" + variables[index] + "\t" + (index ? "voltage" : "frequency") + "\n";
    return text + "Binary:\n";
}

// Real sweep, three points of three variables
const std::vector<double> sweepValues = {0.0, 1.8, -2.5e-17, 0.1, 1.7999999999999998, -3.3e-4, 0.25, 1e-300, 6.02e23};

// Complex AC plot, two points of two variables, as (real, imaginary) pairs
const std::vector<double> acValues = {1e6, 0.0, 0.999, -0.0314, 2e6, 0.0, 0.996, -0.0627};

// A real plot whose title puts the body at an odd byte, then a complex plot
std::string sweepPlot(const std::string& points = "3")
{
    std::string bytes = header("* hand built sweep", "DC transfer characteristic", "real", {"v(v-sweep)", "V(Out)", "i(vdd)"}, points);
    appendDoubles(bytes, sweepValues);
    return bytes;
}

std::string acPlot()
{
    std::string bytes = header("* hand built ac", "AC Analysis", "complex", {"frequency", "v(out)"}, "2");
    appendDoubles(bytes, acValues);
    return bytes;
}

std::string twoPlots() { return sweepPlot() + acPlot(); }

// Replace the first FROM, which must be there
std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    if (at == std::string::npos)
        throw FlowError("test text lacks " + from);
    return text.replace(at, from.size(), to);
}

}  // namespace

TEST(SpiceRaw, AppendedRealAndComplexPlotsReadBackExactly)
{
    std::string folder = scratchFolder("idle-stress-raw");
    std::string bytes = twoPlots();
    size_t body = bytes.find("Binary:\n") + 8;
    std::printf("  raw: real body at byte %zu, complex plot at byte %zu\n", body, sweepPlot().size());
    ASSERT_NE(body % 8, 0u) << "the body should start at a misaligned byte";
    std::string path = writeScratch(folder, "two.raw", bytes);

    std::vector<RawPlot> plots = readRawFile(path);
    ASSERT_EQ(plots.size(), 2u);

    // Check the real sweep
    const RawPlot& sweep = plots[0];
    EXPECT_EQ(sweep.title, "* hand built sweep");
    EXPECT_EQ(sweep.name, "DC transfer characteristic");
    EXPECT_FALSE(sweep.complex);
    EXPECT_EQ(sweep.variables, (std::vector<std::string>{"v(v-sweep)", "v(out)", "i(vdd)"}));
    EXPECT_EQ(sweep.points, 3u);
    EXPECT_EQ(sweep.number, 1u);
    EXPECT_EQ(sweep.source, path);
    EXPECT_EQ(sweep.real, sweepValues);
    EXPECT_TRUE(sweep.imaginary.empty());
    EXPECT_EQ(sweep.at(0, 1), 1.8);
    EXPECT_EQ(sweep.at(1, 2), -3.3e-4);
    EXPECT_EQ(sweep.at(2, 0), 0.25);
    EXPECT_EQ(sweep.at(2, 2), 6.02e23);
    std::printf("  raw: sweep %s holds %zu points of %zu variables\n", sweep.name.c_str(), sweep.points, sweep.variables.size());

    // Check the complex AC plot
    const RawPlot& ac = plots[1];
    EXPECT_EQ(ac.title, "* hand built ac");
    EXPECT_EQ(ac.name, "AC Analysis");
    EXPECT_TRUE(ac.complex);
    EXPECT_EQ(ac.variables, (std::vector<std::string>{"frequency", "v(out)"}));
    EXPECT_EQ(ac.points, 2u);
    EXPECT_EQ(ac.number, 2u);
    EXPECT_EQ(ac.real, (std::vector<double>{1e6, 0.999, 2e6, 0.996}));
    EXPECT_EQ(ac.imaginary, (std::vector<double>{0.0, -0.0314, 0.0, -0.0627}));
    EXPECT_EQ(ac.at(1, 1), 0.996);
    std::printf("  raw: ac %s holds %zu complex points\n", ac.name.c_str(), ac.points);

    // Parse the same bytes in memory
    std::vector<RawPlot> again = parseRaw(bytes, "memory");
    ASSERT_EQ(again.size(), 2u);
    EXPECT_EQ(again[0].real, sweep.real);
    EXPECT_EQ(again[1].imaginary, ac.imaginary);
    EXPECT_EQ(again[1].source, "memory");
}

TEST(SpiceRaw, ComplexPlotOfThreePointsAndThreeVariables)
{
    // Write (real, imaginary) pairs whose parts count up, so that each lands in one place only
    std::string bytes = header("* hand built ac", "AC Analysis", "complex", {"frequency", "v(in)", "v(out)"}, "3");
    std::vector<double> pairs, real, imaginary;
    for (int index = 0; index < 9; ++index) {
        pairs.insert(pairs.end(), {1.0 + index, -0.5 - index});
        real.push_back(1.0 + index);
        imaginary.push_back(-0.5 - index);
    }
    appendDoubles(bytes, pairs);

    std::vector<RawPlot> plots = parseRaw(bytes, "ac3.raw");
    ASSERT_EQ(plots.size(), 1u);
    EXPECT_EQ(plots[0].points, 3u);
    EXPECT_EQ(plots[0].real, real);
    EXPECT_EQ(plots[0].imaginary, imaginary);
    std::printf("  raw: ac holds %zu imaginary parts for 3 points of 3 variables\n", plots[0].imaginary.size());
}

TEST(SpiceRaw, PaddedPointCountAndCarriageReturnsAreRead)
{
    // ngspice -r pads the point count with spaces
    std::vector<RawPlot> padded = parseRaw(sweepPlot("3       ") + acPlot(), "padded.raw");
    ASSERT_EQ(padded.size(), 2u);
    EXPECT_EQ(padded[0].points, 3u);
    EXPECT_EQ(padded[0].real, sweepValues);

    std::string crlf = sweepPlot();
    size_t body = crlf.find("Binary:\n") + 8;
    std::string text = crlf.substr(0, body);
    std::string converted;
    for (char character : text)
        converted += character == '\n' ? std::string("\r\n") : std::string(1, character);
    std::vector<RawPlot> plots = parseRaw(converted + crlf.substr(body), "crlf.raw");
    ASSERT_EQ(plots.size(), 1u);
    EXPECT_EQ(plots[0].variables[2], "i(vdd)");
    EXPECT_EQ(plots[0].real, sweepValues);
    std::printf("  raw: padded point count and CR LF header read\n");
}

TEST(SpiceRaw, NgspiceSweepsFollowOhmsLaw)
{
    std::string folder = scratchFolder("idle-stress-raw-ngspice");
    std::string deck =
        "* two resistor sweeps appended to one raw file\n"
        "R1 a 0 1k\n"
        "V1 a 0 0\n"
        ".control\n"
        "set filetype=binary\n"
        "set appendwrite\n"
        "let k = 0\n"
        "while k < 2\n"
        "  dc v1 0 1 0.25\n"
        "  write sweep.raw v(a) i(v1) v1#branch\n"
        "  destroy all\n"
        "  alter R1 = 2k\n"
        "  let k = k + 1\n"
        "end\n"
        "quit\n"
        ".endc\n"
        ".end\n";
    runSpiceJobs({{folder + "/sweep", deck, "raw reader sweeps"}}, 1);
    std::vector<RawPlot> plots = readRawFile(folder + "/sweep/sweep.raw");
    ASSERT_EQ(plots.size(), 2u);

    // ngspice writes v1#branch as i(v1) too, so column finds the first of the two
    const double resistances[] = {1e3, 2e3};
    for (size_t index = 0; index < plots.size(); ++index) {
        const RawPlot& plot = plots[index];
        EXPECT_EQ(plot.name, "DC transfer characteristic");
        EXPECT_FALSE(plot.complex);
        EXPECT_EQ(plot.variables, (std::vector<std::string>{"v(v-sweep)", "v(a)", "i(v1)", "i(v1)"}));
        ASSERT_EQ(plot.points, 5u);
        size_t sweep = plot.column("v(v-sweep)"), node = plot.column("V(A)"), current = plot.column("I(V1)");
        EXPECT_EQ(current, 2u);

        // The current into the source's plus node is positive, so a source driving a resistor reads -V/R
        for (size_t point = 0; point < plot.points; ++point) {
            double volts = 0.25 * point;
            EXPECT_NEAR(plot.at(point, sweep), volts, 1e-12);
            EXPECT_NEAR(plot.at(point, node), volts, 1e-12);
            EXPECT_NEAR(plot.at(point, current), -volts / resistances[index], 1e-15);
            EXPECT_EQ(plot.at(point, 3), plot.at(point, current));
        }
        std::printf("  raw: ngspice plot %zu, R1 = %g ohm, i(v1) at 1 V = %g A\n", index + 1, resistances[index],
                    plot.at(4, current));
    }
}

TEST(SpiceRaw, MissingEmptyAndFolderPathsFail)
{
    std::string folder = scratchFolder("idle-stress-raw-paths");
    std::string absent = folder + "/absent.raw";
    expectFailure([&] { readRawFile(absent); }, {absent, "no such file"});
    expectFailure([&] { readRawFile(folder); }, {folder, "folder"});
    std::string empty = writeScratch(folder, "empty.raw", "");
    expectFailure([&] { readRawFile(empty); }, {empty, "empty"});
    std::printf("  raw: missing, folder and empty paths refused\n");
}

TEST(SpiceRaw, UnreadableHeadersFail)
{
    std::string folder = scratchFolder("idle-stress-raw-header");
    auto refuse = [&](const std::string& name, const std::string& bytes, std::vector<std::string> parts) {
        std::string path = writeScratch(folder, name, bytes);
        parts.push_back(path);
        expectFailure([&] { readRawFile(path); }, parts);
        std::printf("  raw: %s refused: %s\n", name.c_str(), failureText([&] { readRawFile(path); }).c_str());
    };

    // Garbled lines and counts
    refuse("nocolon.raw", replaced(twoPlots(), "Flags: real", "Flags real"), {"plot 1", "header line 5", "Flags real"});
    refuse("points.raw", replaced(twoPlots(), "No. Points: 3", "No. Points: three"), {"plot 1", "header line 7", "No. Points"});
    refuse("negative.raw", replaced(twoPlots(), "No. Points: 3", "No. Points: -3"), {"header line 7", "-3"});
    refuse("count.raw", replaced(twoPlots(), "No. Variables: 3", "No. Variables: 3x"), {"header line 6", "No. Variables"});
    refuse("zero.raw", replaced(twoPlots(), "No. Variables: 3", "No. Variables: 0"), {"header line 6", "0"});
    refuse("noflags.raw", replaced(twoPlots(), "Flags: real\n", ""), {"plot 1", "no Flags:"});
    refuse("bothflags.raw", replaced(twoPlots(), "Flags: real", "Flags: real complex"), {"header line 5", "real and complex"});
    refuse("nopoints.raw", replaced(twoPlots(), "No. Points: 3\n", ""), {"No. Points:"});
    refuse("index.raw", replaced(twoPlots(), "\t1\tV(Out)", "\t2\tV(Out)"), {"header line 10", "index", "1 is due"});
    refuse("variable.raw", replaced(twoPlots(), "\t1\tV(Out)\tvoltage", "\t1 V(Out)"), {"header line 10", "INDEX NAME TYPE"});
    refuse("second.raw", sweepPlot() + replaced(acPlot(), "Plotname: AC Analysis", "Plotname AC Analysis"),
           {"plot 2", "byte " + std::to_string(sweepPlot().size()), "header line 4"});

    // A missing Binary: line
    refuse("nobinary.raw", replaced(twoPlots(), "Binary:\n", ""), {"plot 1", "header line 12", "Binary:"});
    refuse("cut.raw", sweepPlot().substr(0, sweepPlot().find("Binary:")), {"plot 1", "without a Binary: line"});
    refuse("keys.raw", "Title: * only keys\nPlotname: none\n", {"plot 1", "Binary:"});

    // An ASCII raw file
    std::string ascii = replaced(header("* ascii", "DC transfer characteristic", "real", {"v(v-sweep)"}, "1"), "Binary:", "Values:") +
                        " 0\t0.000000000000000e+00\n";
    refuse("ascii.raw", ascii, {"plot 1", "ASCII", "binary"});

    // Variable counts that differ from the list
    refuse("fewer.raw", replaced(twoPlots(), "No. Variables: 3", "No. Variables: 4"), {"plot 1", "is 4", "holds 3"});
    refuse("more.raw", replaced(twoPlots(), "No. Variables: 3", "No. Variables: 2"), {"plot 1", "is 2", "holds 3"});
}

TEST(SpiceRaw, DamagedBodiesFail)
{
    std::string folder = scratchFolder("idle-stress-raw-body");
    auto refuse = [&](const std::string& name, const std::string& bytes, std::vector<std::string> parts) {
        std::string path = writeScratch(folder, name, bytes);
        parts.push_back(path);
        expectFailure([&] { readRawFile(path); }, parts);
        std::printf("  raw: %s refused: %s\n", name.c_str(), failureText([&] { readRawFile(path); }).c_str());
    };
    std::string whole = twoPlots();
    EXPECT_EQ(parseRaw(whole, "whole.raw").size(), 2u);

    // Truncated bodies, one byte short
    refuse("short2.raw", whole.substr(0, whole.size() - 1), {"plot 2", "AC Analysis", "truncated", "63 bytes"});
    refuse("short1.raw", sweepPlot().substr(0, sweepPlot().size() - 1), {"plot 1", "truncated", "71 bytes"});
    refuse("nobody.raw", acPlot().substr(0, acPlot().size() - 32), {"plot 1", "truncated"});

    // Values that are not finite
    std::vector<double> nan = sweepValues;
    nan[5] = std::numeric_limits<double>::quiet_NaN();
    std::string nanBytes = header("* nan", "DC transfer characteristic", "real", {"v(v-sweep)", "v(out)", "i(vdd)"}, "3");
    size_t body = nanBytes.size();
    appendDoubles(nanBytes, nan);
    refuse("nan.raw", nanBytes, {"plot 1", "point 1 of i(vdd)", "byte " + std::to_string(body + 40), "not finite", "nan"});

    std::vector<double> infinite = acValues;
    infinite[7] = -std::numeric_limits<double>::infinity();
    std::string infiniteBytes = header("* inf", "AC Analysis", "complex", {"frequency", "v(out)"}, "2");
    appendDoubles(infiniteBytes, infinite);
    refuse("inf.raw", sweepPlot() + infiniteBytes, {"plot 2", "point 1 of v(out) (imaginary part)", "-inf"});

    // Trailing bytes that are not a whole plot
    refuse("byte.raw", whole + "x", {"1 trailing byte ", "byte " + std::to_string(whole.size()), "after plot 2"});
    refuse("newline.raw", whole + "\n", {"1 trailing byte ", "after plot 2"});
    std::string extraRow;
    appendDoubles(extraRow, {3e6, 0.0, 0.99, -0.09});
    refuse("row.raw", whole + extraRow, {"32 trailing bytes", "after plot 2"});
    refuse("title.raw", whole + "Title: * cut\n", {"plot 3", "Binary:"});
}

TEST(SpiceRaw, ColumnLookupIgnoresCaseAndRefusesAbsentNames)
{
    std::vector<RawPlot> plots = parseRaw(twoPlots(), "lookup.raw");
    const RawPlot& sweep = plots[0];
    EXPECT_EQ(sweep.column("v(out)"), 1u);
    EXPECT_EQ(sweep.column("V(OUT)"), 1u);
    EXPECT_EQ(sweep.column("I(Vdd)"), 2u);
    EXPECT_EQ(plots[1].column("FREQUENCY"), 0u);
    expectFailure([&] { sweep.column("v(nowhere)"); }, {"lookup.raw", "plot 1", "v(nowhere)", "v(v-sweep), v(out), i(vdd)"});
    expectFailure([&] { plots[1].column("i(vdd)"); }, {"lookup.raw", "plot 2", "AC Analysis", "i(vdd)"});

    // Indices just past the last point and variable
    EXPECT_EQ(sweep.at(2, 2), 6.02e23);
    expectFailure([&] { sweep.at(3, 0); }, {"lookup.raw", "plot 1", "point 3"});
    expectFailure([&] { sweep.at(0, 3); }, {"lookup.raw", "variable 3"});
    std::printf("  raw: column lookup and range checks done\n");
}
