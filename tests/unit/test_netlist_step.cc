// Netlist step tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <map>

#include "ageing/shifts.h"
#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "netlist/netlist.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

namespace {

const std::string root = PROJECT_ROOT;
const std::string agedCorner = "tt_025C_1v80_random_10y";

// Every file below a folder, with its text
std::map<std::string, std::string> folderState(const std::string& folder)
{
    std::map<std::string, std::string> files;
    for (const auto& entry : std::filesystem::recursive_directory_iterator(folder))
        if (entry.is_regular_file())
            files[std::filesystem::relative(entry.path(), folder).string()] = readFile(entry.path().string());
    return files;
}

// Paths added, removed or changed between two states of a folder
std::vector<std::string> changedFiles(const std::map<std::string, std::string>& before,
                                      const std::map<std::string, std::string>& after)
{
    std::vector<std::string> changed;
    for (const auto& [path, text] : after) {
        auto found = before.find(path);
        if (found == before.end() || found->second != text)
            changed.push_back(path);
    }
    for (const auto& entry : before)
        if (!after.count(entry.first))
            changed.push_back(entry.first);
    return changed;
}

// Replace the one place of `from` in `text`
std::string replaceOnce(const std::string& text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
        throw FlowError("the project configuration holds '" + from + "' other than once");
    return text.substr(0, at) + to + text.substr(at + from.size());
}

// Copy config/cells.toml into the scratch folder with one edit
std::string editedConfig(const std::string& folder, const std::string& from, const std::string& to)
{
    return writeScratch(folder, "cells.toml", replaceOnce(readFile(root + "/config/cells.toml"), from, to));
}

// Put sentinels where the fresh netlist step writes
void placeSentinels(const std::string& folder)
{
    for (const std::string name : {"netlists/tt_025C_1v80/sky130_fd_sc_hdll__nand3_1.sp",
                                   "netlists/tt_025C_1v80/sky130_fd_sc_hd__inv_8.sp", "netlists/devices.toml", "twins.md"}) {
        std::filesystem::create_directories(std::filesystem::path(folder + "/" + name).parent_path());
        writeScratch(folder, name, "sentinel " + name + "\n");
    }
}

std::vector<std::string> freshRun(const std::string& folder, const std::string& config)
{
    return {"netlist", "--config", config, "--out", folder + "/netlists", "--twins", folder + "/twins.md"};
}

std::vector<std::string> agedRun(const std::string& folder, const std::string& table)
{
    return {"netlist", "--aged",  "--config", root + "/config/cells.toml", "--shifts", table,
            "--corner", agedCorner, "--golden", "digital", "--out", folder + "/netlists"};
}

// Rows of one kit cell, every pfet at one shift and every nfet at another
std::vector<ShiftRow> cellRows(const CellNetlist& cell, double pfetShift, double nfetShift)
{
    std::vector<ShiftRow> rows;
    for (const Transistor& device : cell.transistors)
        rows.push_back({cell.name, device.name, device.pfet ? "pfet" : "nfet", "digital", 0.5,
                        device.pfet ? pfetShift : nfetShift, {}});
    return rows;
}

}  // namespace

TEST(NetlistStep, CellInNoKitFailsBeforeWriting)
{
    Project project = loadProject(root + "/config/cells.toml");
    struct Case {
        std::string label, from, to;
    };
    std::vector<Case> cases = {
        {"built now", "\ncells = [\"nand3_1\", \"inv_8\",", "\ncells = [\"nand3_1\", \"nokit_cell_1\", \"inv_8\","},
        {"built later", "later_cells = []", "later_cells = [\"nokit_cell_1\"]"},
    };
    for (const Case& item : cases) {
        std::printf("CellInNoKitFailsBeforeWriting: nokit_cell_1 %s\n", item.label.c_str());
        std::string folder = scratchFolder("netlist-no-kit-cell");
        std::string config = editedConfig(folder, item.from, item.to);
        placeSentinels(folder);
        auto before = folderState(folder);

        expectFailure([&] { runSubcommand(addNetlistCommand, freshRun(folder, config)); },
                      {"nokit_cell_1", project.library("sky130_fd_sc_hdll").netlist,
                       project.library("sky130_fd_sc_hd").netlist});
        EXPECT_EQ(changedFiles(before, folderState(folder)), std::vector<std::string>{}) << item.label;
        std::filesystem::remove_all(folder);
    }
}

TEST(NetlistStep, TwinTablePathOnAFolderFailsBeforeWriting)
{
    std::string folder = scratchFolder("netlist-twins-on-folder");
    placeSentinels(folder);
    std::filesystem::remove(folder + "/twins.md");
    std::filesystem::create_directories(folder + "/twins.md");
    auto before = folderState(folder);

    expectFailure([&] { runSubcommand(addNetlistCommand, freshRun(folder, root + "/config/cells.toml")); },
                  {folder + "/twins.md", "folder"});
    EXPECT_EQ(changedFiles(before, folderState(folder)), std::vector<std::string>{});
    std::filesystem::remove_all(folder);
}

TEST(NetlistStep, LibraryOfNoKitFailsBeforeWriting)
{
    Project project = loadProject(root + "/config/cells.toml");
    for (const std::string library : {"sky130_fd_sc_hdll", "sky130_fd_sc_hd"}) {
        std::printf("LibraryOfNoKitFailsBeforeWriting: %s renamed nokit\n", library.c_str());
        std::string folder = scratchFolder("netlist-no-kit-library");
        std::string config = editedConfig(folder, "name = \"" + library + "\"\n", "name = \"nokit\"\n");

        // Keep the sample's analog library among the libraries of the file
        std::string other = library == "sky130_fd_sc_hd" ? "sky130_fd_sc_hdll" : "sky130_fd_sc_hd";
        writeFile(config, replaceOnce(readFile(config), "sample_analog_library = \"" + project.sampleAnalogLibrary + "\"",
                                      "sample_analog_library = \"" + other + "\""));
        placeSentinels(folder);
        auto before = folderState(folder);

        expectFailure([&] { runSubcommand(addNetlistCommand, freshRun(folder, config)); },
                      {"nokit", "nokit__*", project.library(library).netlist});
        EXPECT_EQ(changedFiles(before, folderState(folder)), std::vector<std::string>{}) << library;
        std::filesystem::remove_all(folder);
    }
}

// A selection of the project's cells, as the CI sample takes, without the later cells
TEST(NetlistStep, SelectedCellsAlone)
{
    std::string folder = scratchFolder("netlist-selected-cells");
    std::vector<std::string> run = freshRun(folder, root + "/config/cells.toml");
    run.insert(run.end(), {"--cells", "inv_8"});
    std::printf("SelectedCellsAlone: inv_8 of both libraries\n");
    runSubcommand(addNetlistCommand, run);

    std::vector<std::string> written;
    for (const auto& entry : std::filesystem::directory_iterator(folder + "/netlists/tt_025C_1v80"))
        written.push_back(entry.path().filename().string());
    std::sort(written.begin(), written.end());
    EXPECT_EQ(written, (std::vector<std::string>{"sky130_fd_sc_hd__inv_8.sp", "sky130_fd_sc_hdll__inv_8.sp"}));
    for (const DeviceType& type : readDeviceList(folder + "/netlists/devices.toml"))
        for (const auto& [cell, transistors] : type.users)
            EXPECT_TRUE(endsWith(cell, "__inv_8")) << type.key << " " << cell;
    std::string twins = readFile(folder + "/twins.md");
    EXPECT_NE(twins.find("| inv_8 | now |"), std::string::npos) << twins;
    EXPECT_EQ(twins.find("nand3_1"), std::string::npos) << twins;
    EXPECT_EQ(twins.find("o22ai_1"), std::string::npos) << twins;

    // A later cell, an unknown cell and a selection of aged netlists are refused before anything is written
    std::string withLater = editedConfig(folder, "later_cells = []", "later_cells = [\"a21o_6\"]");
    placeSentinels(folder);
    auto before = folderState(folder);
    for (const std::string cell : {"a21o_6", "nokit_cell_1"}) {
        std::printf("SelectedCellsAlone: --cells %s\n", cell.c_str());
        std::vector<std::string> refused = freshRun(folder, withLater);
        refused.insert(refused.end(), {"--cells", "inv_8," + cell});
        expectFailure([&] { runSubcommand(addNetlistCommand, refused); }, {"--cells", cell, withLater});
    }
    std::vector<std::string> aged = agedRun(folder, folder + "/absent.csv");
    aged.insert(aged.end(), {"--cells", "inv_8"});
    expectFailure([&] { runSubcommand(addNetlistCommand, aged); }, {"--cells", "--aged"});
    EXPECT_EQ(changedFiles(before, folderState(folder)), std::vector<std::string>{});
    std::filesystem::remove_all(folder);
}

// Real cells of one kit only: a21o_6 is hdll's alone, a2111oi_0 hd's alone
TEST(NetlistStep, CellInOneKitStaysAListedTwin)
{
    std::string folder = scratchFolder("netlist-one-kit-cell");
    std::string config =
        editedConfig(folder, "later_cells = []", "later_cells = [\"a21o_6\", \"a2111oi_0\"]");
    placeSentinels(folder);
    runSubcommand(addNetlistCommand, freshRun(folder, config));

    std::string corner = folder + "/netlists/tt_025C_1v80/";
    EXPECT_TRUE(std::filesystem::exists(corner + "sky130_fd_sc_hdll__a21o_6.sp"));
    EXPECT_FALSE(std::filesystem::exists(corner + "sky130_fd_sc_hd__a21o_6.sp"));
    EXPECT_TRUE(std::filesystem::exists(corner + "sky130_fd_sc_hd__a2111oi_0.sp"));
    EXPECT_FALSE(std::filesystem::exists(corner + "sky130_fd_sc_hdll__a2111oi_0.sp"));
    EXPECT_EQ(readCellNetlist(corner + "sky130_fd_sc_hd__inv_8.sp").transistors.size(), 16u);

    std::string twins = readFile(folder + "/twins.md");
    EXPECT_NE(twins.find("| a21o_6 | later | present | missing | missing in sky130_fd_sc_hd |"), std::string::npos) << twins;
    EXPECT_NE(twins.find("| a2111oi_0 | later | missing | present | missing in sky130_fd_sc_hdll |"), std::string::npos)
        << twins;
    EXPECT_NE(twins.find("\n2 cell netlists are missing.\n"), std::string::npos) << twins;
    std::filesystem::remove_all(folder);
}

TEST(NetlistStep, BadRowOfTheLastCellLeavesTheCornerAsItWas)
{
    Project project = loadProject(root + "/config/cells.toml");
    CellNetlist inverter = readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__inv_8");
    CellNetlist nand = readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__nand3_1");
    std::string folder = scratchFolder("netlist-aged-bad-row");

    // Write the corner once from a good table
    std::vector<ShiftRow> good = cellRows(inverter, 0.03, 0.02);
    std::vector<ShiftRow> nandRows = cellRows(nand, 0.03, 0.02);
    good.insert(good.end(), nandRows.begin(), nandRows.end());
    writeShifts(folder + "/good.csv", good);
    runSubcommand(addNetlistCommand, agedRun(folder, folder + "/good.csv"));
    std::string written = folder + "/netlists/" + agedCorner + "/sky130_fd_sc_hd__inv_8.sp";
    ASSERT_TRUE(std::filesystem::exists(written));
    auto before = folderState(folder + "/netlists");

    // Give inv_8 new shifts and spoil the last cell
    std::vector<ShiftRow> newer = cellRows(inverter, 0.04, 0.03);
    struct Case {
        std::string label;
        std::vector<ShiftRow> last;
        std::vector<std::string> expected;
    };
    std::vector<Case> cases;
    std::vector<ShiftRow> rows = nandRows;
    rows.back().polarity = rows.back().polarity == "pfet" ? "nfet" : "pfet";
    cases.push_back({"wrong polarity", rows, {"nand3_1", rows.back().transistor, "listed as"}});
    rows = nandRows;
    rows.back().transistor = "X99";
    cases.push_back({"unknown transistor", rows, {"nand3_1", "X99"}});
    rows = nandRows;
    std::string dropped = rows.back().transistor;
    rows.pop_back();
    cases.push_back({"missing transistor", rows, {"nand3_1", dropped}});
    rows = nandRows;
    for (ShiftRow& row : rows)
        row.cell = "sky130_fd_sc_hd__nokit_cell_1";
    cases.push_back({"cell not in the kit", rows, {"sky130_fd_sc_hd__nokit_cell_1", project.library("sky130_fd_sc_hd").netlist}});
    for (ShiftRow& row : rows)
        row.cell = "nokit__nokit_cell_1";
    cases.push_back({"cell of no library", rows, {"nokit__nokit_cell_1"}});
    std::string blocked = folder + "/netlists/" + agedCorner + "/sky130_fd_sc_hd__nand3_1.sp";
    cases.push_back({"last netlist path on a folder", nandRows, {blocked, "folder"}});

    for (const Case& item : cases) {
        std::printf("BadRowOfTheLastCellLeavesTheCornerAsItWas: %s\n", item.label.c_str());
        std::vector<ShiftRow> table = newer;
        table.insert(table.end(), item.last.begin(), item.last.end());
        std::string path = folder + "/bad.csv";
        writeShifts(path, table);
        std::vector<std::string> expected = item.expected;
        if (item.label == "last netlist path on a folder") {
            std::filesystem::remove(blocked);
            std::filesystem::create_directories(blocked);
            before = folderState(folder + "/netlists");
        } else {
            expected.push_back(path);
        }
        expectFailure([&] { runSubcommand(addNetlistCommand, agedRun(folder, path)); }, expected);
        EXPECT_EQ(changedFiles(before, folderState(folder + "/netlists")), std::vector<std::string>{}) << item.label;
    }
    std::filesystem::remove_all(folder);
}

// A stray source in an aged netlist is named by its card, not by its node
TEST(NetlistAgedReader, StraySourceNamesItsCard)
{
    Project project = loadProject(root + "/config/cells.toml");
    CellNetlist cell = readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__inv_8");
    std::map<std::string, double> shifts;
    for (const Transistor& device : cell.transistors)
        shifts[device.name] = 0.02;
    std::string text = spiceText(cell, shifts);
    std::string card = "Vage_X0 age_X0 A -0.02\n";
    size_t at = text.find(card);
    ASSERT_NE(at, std::string::npos) << text;
    std::string line = ":" + std::to_string(split(text.substr(0, at), '\n').size()) + ":";

    std::string folder = scratchFolder("netlist-stray-source");
    struct Case {
        std::string name, card, named, node;
    };
    std::vector<Case> cases = {
        {"renamed.sp", "Vbias_X0 age_X0 A -0.02\n", "Vbias_X0", "age_X0"},
        {"off_gate.sp", "Vage_X0 bias_X0 A -0.02\n", "Vage_X0", "bias_X0"},
    };
    for (const Case& item : cases) {
        std::string path = writeScratch(folder, item.name, text.substr(0, at) + item.card + text.substr(at + card.size()));
        std::string message = failureText([&] { readCellNetlist(path); });
        EXPECT_NE(message.find(path + line + " source " + item.named + " is no gate shift source"), std::string::npos)
            << message;
        EXPECT_EQ(message.find(item.node), std::string::npos) << message;
    }
    std::filesystem::remove_all(folder);
}
