// liberty and compare subcommand tests
#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <string>
#include <system_error>
#include <vector>

#include "characterise/characterise.h"
#include "commands.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/reader.h"
#include "support.h"

using namespace idle;

namespace {

const std::string corner = "tt_025C_1v80";
const std::string inverter = "sky130_fd_sc_hd__inv_8";

// Work in another folder for one scope, and return even when a check fails
class WorkingFolder {
public:
    explicit WorkingFolder(const std::string& folder) : previous_(std::filesystem::current_path())
    {
        std::filesystem::current_path(folder);
    }
    ~WorkingFolder()
    {
        std::error_code error;
        std::filesystem::current_path(previous_, error);
        if (error)
            ADD_FAILURE() << "cannot return to " << previous_ << ": " << error.message();
    }
    WorkingFolder(const WorkingFolder&) = delete;
    WorkingFolder& operator=(const WorkingFolder&) = delete;

private:
    std::filesystem::path previous_;
};

// Absolute path of a file of the project, taken before any change of folder
std::string projectPath(const std::string& relative)
{
    return std::filesystem::absolute(std::string(PROJECT_ROOT) + "/" + relative).lexically_normal().string();
}

// Measured tables of inv_8 on a 2 by 2 grid; the leakage tells one file from another
CellResult inverterResult(double leakage)
{
    CellResult result;
    result.cell = inverter;
    result.corner = corner;
    result.vdd = 1.8;
    result.slews = {0.01, 0.5};
    result.loads = {0.0005, 0.05};
    GroupResult group{"A", "Y", "negative_unate", "", {}};
    for (bool outputRises : {true, false}) {
        CaseResult edge;
        edge.arcCase.relatedPin = "A";
        edge.arcCase.outputPin = "Y";
        edge.arcCase.inputRises = !outputRises;
        edge.arcCase.outputRises = outputRises;
        edge.arcCase.when = "1";
        double scale = outputRises ? 1.2 : 1.0;
        edge.delay = {{0.012 * scale, 0.090 * scale}, {0.060 * scale, 0.150 * scale}};
        edge.transition = {{0.008 * scale, 0.160 * scale}, {0.090 * scale, 0.200 * scale}};
        edge.restedDelay = edge.delay;
        edge.restedTransition = edge.transition;
        group.cases.push_back(edge);
    }
    result.groups.push_back(group);
    result.capacitance["A"] = {0.0046, 0.0044};
    result.leakage = {{"!A", leakage}, {"A", leakage}};
    return result;
}

// cell_leakage_power of the one cell of a written library
double writtenLeakage(const std::string& path)
{
    LibertyGroup library = readLiberty(path);
    const LibertyGroup* cell = library.group("cell", inverter);
    if (!cell)
        throw FlowError(path + ": no cell " + inverter);
    const LibertySimpleAttribute* leakage = cell->simple("cell_leakage_power");
    if (!leakage)
        throw FlowError(cell->where() + ": no cell_leakage_power");
    return parseNumber(leakage->value, cell->where() + ": cell_leakage_power");
}

std::vector<std::string> libertyWords(const std::string& config, const std::string& out)
{
    return {"liberty", "--config", config, "--library", "sky130_fd_sc_hd", "--corner", corner, "--cells", "inv_8", "--out", out};
}

}  // namespace

TEST(LibertyDriver, GivenArcsFolderWinsOverTheDefault)
{
    std::string folder = support::scratchFolder("liberty-driver-given");
    std::string config = support::writeScratch(folder, "cells.toml", readFile(projectPath("config/cells.toml")));

    // Put different tables in the given folder and in the default one
    writeCellResult(folder + "/given/" + inverter + ".json", inverterResult(3.25));
    writeCellResult(folder + "/build/arcs/" + corner + "/" + inverter + ".json", inverterResult(7.5));

    std::string out = folder + "/given.lib";
    std::vector<std::string> words = libertyWords(config, out);
    words.push_back("--arcs");
    words.push_back(folder + "/given");
    {
        WorkingFolder working(folder);
        std::printf("  liberty --arcs %s/given from %s\n", folder.c_str(), folder.c_str());
        EXPECT_NO_THROW(support::runSubcommand(addLibertyCommand, words));
    }
    ASSERT_TRUE(std::filesystem::exists(out)) << out;
    EXPECT_DOUBLE_EQ(writtenLeakage(out), 3.25);
    std::filesystem::remove_all(folder);
}

TEST(LibertyDriver, DefaultArcsFolderUnderTheWorkingFolder)
{
    std::string folder = support::scratchFolder("liberty-driver-default");
    std::string config = support::writeScratch(folder, "cells.toml", readFile(projectPath("config/cells.toml")));
    writeCellResult(folder + "/build/arcs/" + corner + "/" + inverter + ".json", inverterResult(7.5));

    std::string out = folder + "/default.lib";
    {
        WorkingFolder working(folder);
        std::printf("  liberty without --arcs from %s\n", folder.c_str());
        EXPECT_NO_THROW(support::runSubcommand(addLibertyCommand, libertyWords(config, out)));
    }
    ASSERT_TRUE(std::filesystem::exists(out)) << out;
    EXPECT_DOUBLE_EQ(writtenLeakage(out), 7.5);
    std::filesystem::remove_all(folder);
}

TEST(LibertyDriver, MissingArcsFileFailsAndWritesNothing)
{
    std::string folder = support::scratchFolder("liberty-driver-missing");
    std::string config = support::writeScratch(folder, "cells.toml", readFile(projectPath("config/cells.toml")));
    std::string out = support::writeScratch(folder, "earlier.lib", "earlier library\n");

    // Expect the default folder, which this scratch folder lacks, in the message
    {
        WorkingFolder working(folder);
        support::expectFailure([&] { support::runSubcommand(addLibertyCommand, libertyWords(config, out)); },
                               {"build/arcs/" + corner + "/" + inverter + ".json"});
    }
    EXPECT_EQ(readFile(out), "earlier library\n");
    std::filesystem::remove_all(folder);
}

TEST(CompareDriver, ReportWithNoFolderPart)
{
    std::string folder = support::scratchFolder("compare-driver-bare");
    std::string fresh = projectPath("tests/cases/compare/fresh.lib");
    std::string random = projectPath("tests/cases/compare/random.lib");
    {
        WorkingFolder working(folder);
        std::printf("  compare --out x.md from %s\n", folder.c_str());
        EXPECT_NO_THROW(support::runSubcommand(
            addCompareCommand, {"compare", "--fresh", fresh, "--aged", random, "--names", "random", "--out", "x.md"}));
    }
    EXPECT_TRUE(std::filesystem::exists(folder + "/x.md"));
    EXPECT_TRUE(std::filesystem::exists(folder + "/x.svg"));
    std::filesystem::remove_all(folder);
}

TEST(CompareDriver, ReportInAFolderNotYetMade)
{
    std::string folder = support::scratchFolder("compare-driver-nested");
    std::string out = folder + "/ageing/deeper/testlib.md";
    EXPECT_NO_THROW(support::runSubcommand(
        addCompareCommand, {"compare", "--fresh", projectPath("tests/cases/compare/fresh.lib"), "--aged",
                            projectPath("tests/cases/compare/random.lib"), "--names", "random", "--out", out}));
    std::string report = readFile(out);
    EXPECT_NE(report.find("# Ageing delay change of testlib"), std::string::npos);
    EXPECT_TRUE(std::filesystem::exists(folder + "/ageing/deeper/testlib.svg"));
    std::filesystem::remove_all(folder);
}

TEST(CompareDriver, BadInputLeavesEarlierReport)
{
    std::string folder = support::scratchFolder("compare-driver-bad");
    std::string out = support::writeScratch(folder, "testlib.md", "earlier report\n");
    std::string fresh = projectPath("tests/cases/compare/fresh.lib");

    // Check a garbled aged file and a report name without .md
    support::expectFailure(
        [&] {
            support::runSubcommand(addCompareCommand, {"compare", "--fresh", fresh, "--aged",
                                                       projectPath("tests/cases/compare/garbled.lib"), "--names",
                                                       "random", "--out", out});
        },
        {"garbled.lib"});
    support::expectFailure(
        [&] {
            support::runSubcommand(addCompareCommand, {"compare", "--fresh", fresh, "--aged",
                                                       projectPath("tests/cases/compare/random.lib"), "--names",
                                                       "random", "--out", folder + "/testlib.txt"});
        },
        {"testlib.txt", ".md"});
    EXPECT_EQ(readFile(out), "earlier report\n");
    EXPECT_FALSE(std::filesystem::exists(folder + "/testlib.svg"));
    EXPECT_FALSE(std::filesystem::exists(folder + "/testlib.txt"));
    std::filesystem::remove_all(folder);
}

TEST(CompareDriver, UnwritableReportOrChartWritesNeither)
{
    std::string folder = support::scratchFolder("compare-driver-targets");
    std::string file = support::writeScratch(folder, "afile", "a file, not a folder\n");
    std::filesystem::create_directories(folder + "/f3/x.svg");
    auto compare = [&](const std::string& out) {
        support::runSubcommand(addCompareCommand, {"compare", "--fresh", projectPath("tests/cases/compare/fresh.lib"),
                                                   "--aged", projectPath("tests/cases/compare/random.lib"), "--names",
                                                   "random", "--out", out});
    };

    // Check a report below a file, then a chart whose path is a folder
    std::printf("CompareDriver: --out below a file, and a folder where the chart goes\n");
    support::expectFailure([&] { compare(file + "/x.md"); }, {file + "/x.md", file + " is not a folder"});
    support::expectFailure([&] { compare(folder + "/f3/x.md"); }, {folder + "/f3/x.svg", "is a folder"});
    EXPECT_FALSE(std::filesystem::exists(folder + "/f3/x.md"));
    std::filesystem::remove_all(folder);
}
