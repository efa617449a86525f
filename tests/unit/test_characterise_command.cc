// characterise and grid drivers
#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>

#include "characterise/grid.h"
#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "netlist/netlist.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

namespace {

const std::string library = "sky130_fd_sc_hd";
const std::string inverter = "sky130_fd_sc_hd__inv_8";
const std::string nand = "sky130_fd_sc_hd__nand3_1";
const std::string oldResult = "{\"result\": \"of an earlier run\"}\n";

// A scratch project: kit netlists of inv_8 and nand3_1, a 2 by 2 grid of each, and an earlier result of each
struct Scratch {
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    std::string folder = scratchFolder("idle-stress-characterise-command");
    std::string netlists = folder + "/netlists";
    std::string grids = folder + "/grids.toml";
    std::string out = folder + "/arcs";
    std::string runs = folder + "/runs";

    Scratch()
    {
        for (const std::string& cell : {inverter, nand})
            writeNetlist(cell, spiceText(readKitCell(project.library(library), cell)));
        writeFile(grids, "[" + inverter + "]\nslews = [0.01, 0.1]\nloads = [0.0005, 0.005]\n\n[" + nand +
                             "]\nslews = [0.01, 0.1]\nloads = [0.0005, 0.005]\n");
        writeFile(resultPath(inverter), oldResult);
        writeFile(resultPath(nand), oldResult);
    }

    ~Scratch() { std::filesystem::remove_all(folder); }

    void writeNetlist(const std::string& cell, const std::string& text) const
    {
        writeFile(netlists + "/" + cell + ".sp", text);
    }

    std::string resultPath(const std::string& cell) const { return out + "/" + cell + ".json"; }

    bool keepsOldResult(const std::string& cell) const
    {
        return std::filesystem::exists(resultPath(cell)) && readFile(resultPath(cell)) == oldResult;
    }

    void characterise(const std::string& cells, const std::string& jobs = "1") const
    {
        runSubcommand(addCharacteriseCommand, {"characterise", "--library", library, "--cells", cells, "--netlists", netlists,
                                               "--grids", grids, "--out", out, "--runs", runs, "--jobs", jobs});
    }
};

// Expect a command-line refusal whose text holds every part
template <typename Call>
void expectRefusal(Call call, const std::vector<std::string>& parts)
{
    try {
        call();
        ADD_FAILURE() << "no CLI::ParseError";
    } catch (const CLI::ParseError& error) {
        for (const std::string& part : parts)
            EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what() << " lacks " << part;
    }
}

}  // namespace

TEST(CharacteriseCommand, RunCountBelowOneIsRefused)
{
    Scratch scratch;
    for (const char* jobs : {"0", "-1", ""}) {
        expectRefusal([&] { scratch.characterise("inv_8", jobs); }, {"--jobs", jobs});
        expectRefusal([&] { runSubcommand(addGridCommand, {"grid", "--library", library, "--grids", scratch.grids,
                                                           "--runs", scratch.runs, "--jobs", jobs}); },
                      {"--jobs", jobs});
    }
    EXPECT_TRUE(scratch.keepsOldResult(inverter));
    EXPECT_NE(readFile(scratch.grids).find(inverter), std::string::npos);
    EXPECT_FALSE(std::filesystem::exists(scratch.runs));

    // One run passes the command line and stops at the absent configuration
    std::string absent = scratch.folder + "/absent.toml";
    expectFailure([&] { runSubcommand(addCharacteriseCommand, {"characterise", "--config", absent, "--library", library, "--jobs", "1"}); },
                  {absent});
    expectFailure([&] { runSubcommand(addGridCommand, {"grid", "--config", absent, "--library", library, "--jobs", "1"}); },
                  {absent});
}

TEST(CharacteriseCommand, InputErrorKeepsEveryOldResult)
{
    // A netlist that holds another cell
    {
        Scratch scratch;
        std::string path = scratch.netlists + "/" + inverter + ".sp";
        scratch.writeNetlist(inverter, readFile(scratch.netlists + "/" + nand + ".sp"));
        expectFailure([&] { scratch.characterise("nand3_1,inv_8"); }, {path, nand, inverter});
        EXPECT_TRUE(scratch.keepsOldResult(inverter));
        EXPECT_TRUE(scratch.keepsOldResult(nand));
        EXPECT_FALSE(std::filesystem::exists(scratch.runs));
    }

    // A garbled netlist
    {
        Scratch scratch;
        std::string path = scratch.netlists + "/" + nand + ".sp";
        scratch.writeNetlist(nand, "* " + nand + ", written by idle-stress netlist\n.subckt " + nand + " A B\n");
        expectFailure([&] { scratch.characterise("inv_8,nand3_1"); }, {path});
        EXPECT_TRUE(scratch.keepsOldResult(inverter));
        EXPECT_TRUE(scratch.keepsOldResult(nand));
        EXPECT_FALSE(std::filesystem::exists(scratch.runs));
    }

    // A result path on a folder
    {
        Scratch scratch;
        std::filesystem::remove(scratch.resultPath(nand));
        std::filesystem::create_directories(scratch.resultPath(nand));
        expectFailure([&] { scratch.characterise("inv_8,nand3_1"); }, {scratch.resultPath(nand)});
        EXPECT_TRUE(scratch.keepsOldResult(inverter));
        EXPECT_FALSE(std::filesystem::exists(scratch.runs));
    }

    // A grid file without the second cell
    {
        Scratch scratch;
        writeFile(scratch.grids, "[" + inverter + "]\nslews = [0.01, 0.1]\nloads = [0.0005, 0.005]\n");
        expectFailure([&] { scratch.characterise("inv_8,nand3_1"); }, {scratch.grids, nand});
        EXPECT_TRUE(scratch.keepsOldResult(inverter));
        EXPECT_TRUE(scratch.keepsOldResult(nand));
        EXPECT_FALSE(std::filesystem::exists(scratch.runs));
    }
}

TEST(CharacteriseCommand, FailedSimulationLeavesNoOldResult)
{
    // The netlist reads as a cell, but ngspice knows no such nfet
    Scratch scratch;
    std::string netlist = readFile(scratch.netlists + "/" + inverter + ".sp");
    size_t model = netlist.find("sky130_fd_pr__nfet_01v8 ");
    ASSERT_NE(model, std::string::npos);
    scratch.writeNetlist(inverter, netlist.replace(model, std::string("sky130_fd_pr__nfet_01v8").size(), "sky130_fd_pr__nfet_nokit"));

    std::printf("characterising inv_8 on a netlist that ngspice refuses, in %s\n", scratch.folder.c_str());
    std::fflush(stdout);
    expectFailure([&] { scratch.characterise("inv_8"); }, {scratch.runs + "/" + scratch.project.corner + "/" + inverter});
    EXPECT_FALSE(std::filesystem::exists(scratch.resultPath(inverter)));
    EXPECT_TRUE(scratch.keepsOldResult(nand));

    // A later cell of the same run loses its old result too, though its own runs never start
    writeFile(scratch.resultPath(inverter), oldResult);
    std::printf("characterising inv_8 and nand3_1, the first of which fails\n");
    std::fflush(stdout);
    expectFailure([&] { scratch.characterise("inv_8,nand3_1"); }, {scratch.runs + "/" + scratch.project.corner + "/" + inverter});
    EXPECT_FALSE(std::filesystem::exists(scratch.resultPath(inverter)));
    EXPECT_FALSE(std::filesystem::exists(scratch.resultPath(nand)));
}

TEST(GridCommand, GridPathBelowAFileIsRefusedBeforeAnyProbe)
{
    Scratch scratch;
    std::string file = scratch.folder + "/afile";
    writeFile(file, "a file, not a folder\n");
    std::string grids = file + "/g.toml";
    std::printf("grid --grids %s\n", grids.c_str());
    expectFailure([&] { runSubcommand(addGridCommand, {"grid", "--library", library, "--cells", "inv_8", "--netlists",
                                                       scratch.netlists, "--grids", grids, "--runs", scratch.runs,
                                                       "--jobs", "1"}); },
                  {grids, file + " is not a folder"});
    EXPECT_FALSE(std::filesystem::exists(scratch.runs));
}

TEST(CharacteriseCommand, GridSettlesFromASmallKitGrid)
{
    // Point the hd library at a kit Liberty whose inv_8 tables lie on 2 by 2 points
    Scratch scratch;
    std::string config = readFile(std::string(PROJECT_ROOT) + "/config/cells.toml");
    std::string kitLiberty = "liberty = \"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/";
    size_t line = config.find(kitLiberty);
    ASSERT_NE(line, std::string::npos);
    config.replace(line, config.find('\n', line) - line,
                   "liberty = \"" + std::string(PROJECT_ROOT) + "/tests/cases/characterise/grid_kit.lib\"");
    std::string configPath = writeScratch(scratch.folder, "cells.toml", config);

    std::printf("grid of inv_8 from a 2 by 2 kit grid, in %s\n", scratch.folder.c_str());
    std::fflush(stdout);
    EXPECT_EQ(failureText([&] {
                  runSubcommand(addGridCommand, {"grid", "--config", configPath, "--library", library, "--cells", "inv_8",
                                                 "--netlists", scratch.netlists, "--grids", scratch.grids, "--runs",
                                                 scratch.runs, "--jobs", "1"});
              }),
              "");

    // Expect the kit's ends for inv_8, and the other cell's grid kept
    auto grids = readGrids(scratch.grids);
    ASSERT_EQ(grids.count(inverter), 1u);
    EXPECT_EQ(grids[inverter].slews.front(), 0.01);
    EXPECT_EQ(grids[inverter].slews.back(), 0.0231);
    EXPECT_EQ(grids[inverter].loads.front(), 0.0005);
    EXPECT_EQ(grids[inverter].loads.back(), 0.0018);
    EXPECT_EQ(grids[nand].slews, (std::vector<double>{0.01, 0.1}));
}
