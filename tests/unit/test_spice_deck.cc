// Deck templates and echoed lines
#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>

#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "spice/deck.h"
#include "spice/echo.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

TEST(SpiceDeck, TemplateNeedsEveryKey)
{
    std::printf("fill two fields, then miss one and leave one open\n");
    EXPECT_EQ(fillTemplate("* {{a}} and {{b}}", {{"a", "1"}, {"b", "2"}}), "* 1 and 2");
    expectFailure([] { fillTemplate("* {{a}} and {{b}}", {{"a", "1"}}); }, {"{{b}}"});
    expectFailure([] { fillTemplate("* {{a", {{"a", "1"}}); }, {"unclosed"});
}

TEST(SpiceDeck, ModelFieldsHoldTheLinesAndAnAbsoluteOptionsDeck)
{
    auto fields = modelFields({".include \"models/fet.spice\"", "decks/options.spice", 125});
    std::printf("models %s, options %s, temperature %s\n", fields["models"].c_str(), fields["options"].c_str(),
                fields["temperature"].c_str());
    EXPECT_EQ(fields["models"], ".include \"models/fet.spice\"");
    EXPECT_EQ(fields["options"].front(), '/');
    EXPECT_TRUE(endsWith(fields["options"], "/decks/options.spice"));
    EXPECT_EQ(fields.count("section"), 0u);
    EXPECT_EQ(fields["temperature"], "125");
    EXPECT_EQ(deckNumber(1.0 / 3.0), "0.333333333");
}

// ngspice 45 reads a double-quoted path up to its next double quote, and a line feed or carriage return ends the line
TEST(SpiceDeck, PathsTheDeckCannotQuoteAreRefused)
{
    std::string odd = deckPath("build/it's a run;here/cell.sp");
    std::printf("deck path %s\n", odd.c_str());
    EXPECT_EQ(odd.front(), '/');
    EXPECT_TRUE(endsWith(odd, "/build/it's a run;here/cell.sp"));
    expectFailure([] { deckPath("build/say \"cell\"/cell.sp"); }, {"build/say \"cell\"/cell.sp", "double quote"});
    expectFailure([] { deckPath("build/two\nlines/cell.sp"); }, {"build/two\nlines/cell.sp", "line feed"});
    expectFailure([] { deckPath("build/two\rlines/cell.sp"); }, {"carriage return"});
}

namespace {

const std::string testLibrary = std::string(PROJECT_ROOT) + "/tests/cases/spice/models.lib";
const std::vector<std::string> fetFiles = {"continuous/parameters_*.spice", "continuous/models_fet.spice"};

}  // namespace

TEST(ModelLines, KeepTheParametersAndListedIncludesInTheSectionsOrder)
{
    std::string folder = deckPath(std::string(PROJECT_ROOT) + "/tests/cases/spice");
    std::string lines = modelLines(testLibrary, "tt", fetFiles);
    std::printf("section tt:\n%s\n", lines.c_str());
    EXPECT_EQ(lines, ".param MC_MM_SWITCH=0\n.param corner_factor=1\n"
                     ".include \"" + folder + "/continuous/parameters_fet_tt.spice\"\n"
                     ".include \"" + folder + "/continuous/parameters_res_nom.spice\"\n"
                     ".include \"" + folder + "/continuous/models_fet.spice\"");

    // Another section takes its own parameter file, by the same patterns
    std::string slow = modelLines(testLibrary, "SS", fetFiles);
    std::printf("section ss:\n%s\n", slow.c_str());
    EXPECT_EQ(slow, ".param MC_MM_SWITCH=0\n.include \"" + folder + "/continuous/parameters_fet_ss.spice\"\n"
                    ".include \"" + folder + "/continuous/models_fet.spice\"");
}

TEST(ModelLines, BadLibrarySectionOrPatternFails)
{
    std::printf("a missing library, a missing section, a pattern that matches nothing, a nested .lib, no .endl\n");
    expectFailure([] { modelLines("tests/cases/spice/none.lib", "tt", fetFiles); }, {"tests/cases/spice/none.lib"});
    expectFailure([] { modelLines(testLibrary, "ff", fetFiles); }, {"models.lib", "no section ff"});
    expectFailure([] { modelLines(testLibrary, "tt", {"continuous/models_fet.spice", "continuous/models_diodes.spice"}); },
                  {"models.lib", "continuous/models_diodes.spice"});
    expectFailure([] { modelLines(testLibrary, "nested", fetFiles); }, {"models.lib:24", ".lib other.spice tt"});
    expectFailure([] { modelLines(testLibrary, "unended", fetFiles); }, {"models.lib", "no .endl"});
}

TEST(ModelLines, LibraryInAFolderTheDeckCannotQuoteFails)
{
    std::string folder = scratchFolder("idle-stress-quoted") + "/kit \"tt\"";
    std::string library = writeScratch(folder, "models.lib", readFile(testLibrary));
    std::printf("model library %s\n", library.c_str());
    expectFailure([&] { modelLines(library, "tt", fetFiles); }, {folder, "double quote"});
    std::filesystem::remove_all(std::filesystem::path(folder).parent_path());
}

TEST(ModelLines, TheProjectLoadsTheKitsFetModelsAlone)
{
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    SpiceModels models = projectModels(project, 125);
    std::printf("%s\n", models.lines.c_str());
    std::vector<std::string> includes, parameters;
    for (const std::string& line : split(models.lines, '\n')) {
        auto words = splitWords(line);
        ASSERT_FALSE(words.empty());
        if (words[0] == ".include")
            includes.push_back(std::filesystem::path(words[1].substr(1, words[1].size() - 2)).filename().string());
        else if (words[0] == ".param")
            parameters.push_back(line);
        else
            ADD_FAILURE() << "unexpected line " << line;
    }
    EXPECT_EQ(parameters.size(), 5u);
    EXPECT_EQ(includes, (std::vector<std::string>{"parameters_fet_tt.spice", "parameters_res_nom.spice",
                                                  "parameters_cap_nom.spice", "models_global.spice", "models_fet.spice"}));
    EXPECT_EQ(models.temperature, 125);
    EXPECT_TRUE(endsWith(models.options, "decks/options.spice"));
}

TEST(SpiceEcho, ReadsTaggedLinesAndLeavesOthers)
{
    std::string log = "Circuit: x\npoint 1 2.5 3\nnode 0 n1 0.2\npoint 0 -1e-12 4\npointer 7\n";
    auto lines = readEchoLines(log, "point", 2, 2, "runs/a");
    std::printf("%zu point lines\n", lines.size());
    ASSERT_EQ(lines.size(), 2u);
    EXPECT_EQ(lines[0].index, 1u);
    EXPECT_EQ(lines[1].index, 0u);
    EXPECT_DOUBLE_EQ(lines[1].number(0, "delay"), -1e-12);
    EXPECT_EQ(lines[0].log, "runs/a/run.log");
    EXPECT_TRUE(readEchoLines(log, "state", 1, 4, "runs/a").empty());
}

TEST(SpiceEcho, BadLinesFailAndNameTheLog)
{
    std::printf("a short line, a long line, an index past the count, a fractional and a negative index, garbage\n");
    expectFailure([] { readEchoLines("point 0 1\n", "point", 2, 1, "runs/a"); }, {"unreadable", "runs/a/run.log"});
    expectFailure([] { readEchoLines("point 0 1 2 3\n", "point", 2, 1, "runs/a"); }, {"unreadable"});
    expectFailure([] { readEchoLines("point 1 1 2\n", "point", 2, 1, "runs/a"); }, {"out of range", "'1'"});
    EXPECT_NO_THROW(readEchoLines("point 0 1 2\n", "point", 2, 1, "runs/a"));
    expectFailure([] { readEchoLines("point 0.5 1 2\n", "point", 2, 4, "runs/a"); }, {"out of range"});
    expectFailure([] { readEchoLines("point -1 1 2\n", "point", 2, 4, "runs/a"); }, {"out of range"});
    expectFailure([] { readEchoLines("point x 1 2\n", "point", 2, 4, "runs/a"); }, {"runs/a/run.log"});
    auto lines = readEchoLines("point 0 1 2x\n", "point", 2, 1, "runs/a");
    expectFailure([&] { lines[0].number(1, "point 0 upper"); }, {"runs/a/run.log point 0 upper"});
}
