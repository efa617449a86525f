// Mapping step tests
#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>
#include <regex>
#include <string>
#include <vector>

#include "common/text.h"
#include "support.h"

using idle::support::runCommand;
using idle::support::ToolRun;

namespace {

const std::string root = PROJECT_ROOT;
const std::string cases = root + "/tests/cases/mapping";

// Read a variable of the Makefile, so that the tests map the design that the flow maps
std::string makefileValue(const std::string& name)
{
    std::smatch match;
    std::string text = idle::readFile(root + "/Makefile");
    if (!std::regex_search(text, match, std::regex("\\n" + name + " *:= *(\\S+)")))
        throw idle::FlowError("the Makefile sets no " + name);
    return match[1];
}

// Run synth/map_library.sh as the mapping step does, with the Makefile's design
ToolRun mapLibrary(const std::string& liberty, const std::string& prefix)
{
    std::string command = root + "/synth/map_library.sh " + root + "/" + makefileValue("MAPPING_DESIGN") + " " +
                          makefileValue("MAPPING_TOP") + " " + liberty + " " + prefix;
    std::cout << "  running " << command << std::endl;
    ToolRun run = runCommand(command);
    std::cout << run.output;
    return run;
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

class Scratch {
public:
    Scratch() : folder_(idle::support::scratchFolder("idle-stress-mapping")) {}
    ~Scratch() { std::filesystem::remove_all(folder_); }
    const std::string& folder() const { return folder_; }
    std::string path(const std::string& name) const { return folder_ + "/" + name; }

private:
    std::string folder_;
};

}  // namespace

TEST(Mapping, SmallLibraryMapsAndTimes)
{
    Scratch scratch;
    const std::string prefix = scratch.path("mapping/mapping_small/tt_025C_1v80");

    // Map and time
    ToolRun run = mapLibrary(cases + "/small.lib", prefix);
    ASSERT_EQ(run.status, 0) << run.output;
    EXPECT_TRUE(contains(run.output, "mapping mapping_small tt_025C_1v80: ")) << run.output;
    EXPECT_TRUE(contains(run.output, "worst path arrives at ")) << run.output;

    // Check the netlist, the cell counts and the path
    ASSERT_TRUE(std::filesystem::exists(prefix + ".v"));
    EXPECT_TRUE(contains(idle::readFile(prefix + ".v"), "test__nand2 ")) << "no 2-input nand in " << prefix << ".v";
    EXPECT_TRUE(contains(idle::readFile(prefix + ".cells"), " test__nand2\n"));
    std::string timing = idle::readFile(prefix + ".sta.log");
    EXPECT_TRUE(contains(timing, "data arrival time")) << timing;
    EXPECT_TRUE(contains(timing, "slack (MET)")) << timing;

    // Write the summary
    const std::string report = scratch.path("reports/mapping.md");
    ToolRun summary = runCommand(root + "/synth/mapping_report.sh " + report + " " + prefix);
    std::cout << summary.output;
    ASSERT_EQ(summary.status, 0) << summary.output;
    std::string text = idle::readFile(report);
    std::cout << text;
    EXPECT_TRUE(contains(text, "| mapping_small | tt_025C_1v80 | ")) << text;
    EXPECT_TRUE(contains(text, "test__nand2 ")) << text;
    EXPECT_TRUE(contains(text, "`synth/map_library.sh ")) << text;
}

// ABC refuses a library without a 2-input NAND, and the step must stop with the log's name
TEST(Mapping, LibraryWithoutTwoInputNandFails)
{
    Scratch scratch;
    const std::string prefix = scratch.path("mapping/mapping_inverter_only/tt_025C_1v80");

    ToolRun run = mapLibrary(cases + "/inverter_only.lib", prefix);
    EXPECT_NE(run.status, 0);
    EXPECT_TRUE(contains(run.output, "mapping mapping_inverter_only tt_025C_1v80: FAILED")) << run.output;
    EXPECT_TRUE(contains(run.output, "Yosys exited with status 1, see " + prefix + ".yosys.log")) << run.output;
    EXPECT_TRUE(contains(run.output, "cannot be used")) << run.output;
    EXPECT_FALSE(std::filesystem::exists(prefix + ".cells"));

    // Refuse to summarise the failed run
    ToolRun summary = runCommand(root + "/synth/mapping_report.sh " + scratch.path("mapping.md") + " " + prefix);
    std::cout << summary.output;
    EXPECT_NE(summary.status, 0);
    EXPECT_TRUE(contains(summary.output, "FAILED")) << summary.output;
    EXPECT_FALSE(std::filesystem::exists(scratch.path("mapping.md")));
}

// A warning fails the step although every tool exits with 0
TEST(Mapping, WarningFailsTheStep)
{
    Scratch scratch;

    // Name a pin that the buffer lacks, which OpenSTA reports with a warning
    std::string text = idle::readFile(cases + "/small.lib");
    size_t buffer = text.find("cell (\"test__buf\")");
    ASSERT_NE(buffer, std::string::npos);
    size_t pin = text.find("related_pin : \"A\"", buffer);
    ASSERT_NE(pin, std::string::npos);
    text.replace(pin, 17, "related_pin : \"Q\"");
    std::string liberty = idle::support::writeScratch(scratch.folder(), "unknown_pin.lib", text);

    const std::string prefix = scratch.path("mapping/unknown_pin/tt_025C_1v80");
    ToolRun run = mapLibrary(liberty, prefix);
    EXPECT_NE(run.status, 0);
    EXPECT_TRUE(contains(run.output, "Warning")) << run.output;
    EXPECT_TRUE(contains(run.output, "OpenSTA printed a warning or error, see " + prefix + ".sta.log")) << run.output;
    EXPECT_FALSE(std::filesystem::exists(prefix + ".cells"));
    EXPECT_FALSE(std::filesystem::exists(prefix + ".cells.partial"));
}

TEST(Mapping, MissingLibraryFails)
{
    Scratch scratch;
    const std::string liberty = scratch.path("nokit.lib");
    ToolRun run = mapLibrary(liberty, scratch.path("mapping/nokit/tt_025C_1v80"));
    EXPECT_NE(run.status, 0);
    EXPECT_TRUE(contains(run.output, liberty + " does not exist")) << run.output;
}

// A run that stops on bad input removes what the last run of its prefix left, and the report refuses it
TEST(Mapping, FailedRunLeavesNothingOfTheLastRun)
{
    Scratch scratch;
    const std::string prefix = scratch.path("mapping/mapping_small/tt_025C_1v80");
    const std::string report = scratch.path("mapping.md");
    const std::vector<std::string> outputs = {".v", ".cells", ".sta.log", ".yosys.log", ".cells.partial"};

    // Map once
    ToolRun good = mapLibrary(cases + "/small.lib", prefix);
    ASSERT_EQ(good.status, 0) << good.output;
    ASSERT_TRUE(std::filesystem::exists(prefix + ".cells"));

    // Map again with a missing Liberty, then with a missing design
    for (const std::string& input : {std::string("liberty"), std::string("design")}) {
        std::cout << "  missing " << input << std::endl;
        ToolRun run = input == "liberty"
                          ? mapLibrary(scratch.path("nokit.lib"), prefix)
                          : runCommand(root + "/synth/map_library.sh " + scratch.path("nokit.v") + " " +
                                       makefileValue("MAPPING_TOP") + " " + cases + "/small.lib " + prefix);
        std::cout << run.output;
        EXPECT_NE(run.status, 0);
        EXPECT_TRUE(contains(run.output, "nokit." + std::string(input == "liberty" ? "lib" : "v") + " does not exist"))
            << run.output;
        for (const std::string& extension : outputs)
            EXPECT_FALSE(std::filesystem::exists(prefix + extension)) << prefix + extension << " outlived the run";

        // Refuse to report the prefix
        ToolRun summary = runCommand(root + "/synth/mapping_report.sh " + report + " " + prefix);
        std::cout << summary.output;
        EXPECT_NE(summary.status, 0);
        EXPECT_TRUE(contains(summary.output, "the last mapping of " + prefix + " failed")) << summary.output;
        EXPECT_FALSE(std::filesystem::exists(report));
        EXPECT_FALSE(std::filesystem::exists(report + ".partial"));
    }
}

// A report path that is a folder is refused before anything is written into it
TEST(Mapping, ReportThatIsAFolderIsRefused)
{
    Scratch scratch;
    const std::string prefix = scratch.path("mapping/mapping_small/tt_025C_1v80");
    ToolRun good = mapLibrary(cases + "/small.lib", prefix);
    ASSERT_EQ(good.status, 0) << good.output;

    const std::string report = scratch.path("reports");
    std::filesystem::create_directories(report);
    ToolRun summary = runCommand(root + "/synth/mapping_report.sh " + report + " " + prefix);
    std::cout << summary.output;
    EXPECT_NE(summary.status, 0);
    EXPECT_TRUE(contains(summary.output, report + " is a folder")) << summary.output;
    EXPECT_FALSE(contains(summary.output, "wrote")) << summary.output;
    EXPECT_TRUE(std::filesystem::is_empty(report)) << "the report step wrote into " << report;
}
