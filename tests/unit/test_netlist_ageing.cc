// Aged netlist tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>

#include "ageing/shifts.h"
#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "netlist/netlist.h"
#include "spice/deck.h"
#include "spice/runs.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

namespace {

const std::string root = PROJECT_ROOT;

CellNetlist hdInverter(const Project& project)
{
    return readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__inv_8");
}

std::map<std::string, double> everyShift(const CellNetlist& cell, double shift)
{
    std::map<std::string, double> shifts;
    for (const Transistor& device : cell.transistors)
        shifts[device.name] = shift;
    return shifts;
}

// Read "name = value" from an ngspice print
double printed(const std::string& log, const std::string& name)
{
    for (const std::string& line : split(log, '\n')) {
        std::vector<std::string> words = splitWords(line);
        if (words.size() == 3 && lower(words[0]) == lower(name) && words[1] == "=")
            return parseNumber(words[2], name);
    }
    throw FlowError("the ngspice log has no value of " + name);
}

// One device card of the kit model with its own nodes
std::string deviceCard(const std::string& name, const Transistor& device, const std::string& drain,
                       const std::string& gate, const std::string& source, const std::string& body)
{
    std::string card = name + " " + drain + " " + gate + " " + source + " " + body + " " + device.model;
    for (const auto& [key, value] : device.parameters)
        card += " " + key + "=" + value;
    return card + "\n";
}

}  // namespace

TEST(NetlistAgeing, SourceSignFollowsPolarity)
{
    Project project = loadProject(root + "/config/cells.toml");
    CellNetlist cell = hdInverter(project);
    std::map<std::string, double> shifts = everyShift(cell, 0.02);
    shifts["X0"] = 0.03;  // nfet
    shifts["X1"] = 0.04;  // pfet

    std::string text = spiceText(cell, shifts);
    EXPECT_NE(text.find("\nVage_X0 age_X0 A -0.03\nX0 VGND age_X0 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("\nVage_X1 age_X1 A 0.04\nX1 VPWR age_X1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("\n.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\n"), std::string::npos);

    // Read back onto the cell's own nets
    std::string folder = scratchFolder("netlist-aged");
    std::map<std::string, double> back;
    CellNetlist aged = readCellNetlist(writeScratch(folder, "aged.sp", text), back);
    EXPECT_EQ(aged.transistor("X0").gate, "A");
    EXPECT_EQ(spiceText(aged), spiceText(cell));
    ASSERT_EQ(back.size(), 16u);
    EXPECT_DOUBLE_EQ(back.at("X0"), 0.03);
    EXPECT_DOUBLE_EQ(back.at("X1"), 0.04);
    EXPECT_DOUBLE_EQ(back.at("X2"), 0.02);

    // A source that speeds a device up is read as a negative shift
    std::string flipped = text;
    flipped.replace(flipped.find("A -0.03"), 7, "A 0.03");
    std::string flippedPath = writeScratch(folder, "flipped.sp", flipped);
    expectFailure([&] { readCellNetlist(flippedPath); }, {"flipped.sp", "Vage_X0"});
    std::filesystem::remove_all(folder);
}

TEST(NetlistAgeing, ShiftLimits)
{
    Project project = loadProject(root + "/config/cells.toml");
    CellNetlist cell = hdInverter(project);
    std::map<std::string, double> shifts = everyShift(cell, 0.0);

    // Zero and the fit's limit are allowed
    shifts["X3"] = 0.1;
    EXPECT_NO_THROW(spiceText(cell, shifts));

    shifts["X3"] = 0.1 + 1e-9;
    expectFailure([&] { spiceText(cell, shifts); }, {"X3", "sky130_fd_sc_hd__inv_8", "limit"});
    shifts["X3"] = -1e-9;
    expectFailure([&] { spiceText(cell, shifts); }, {"X3", "negative"});
    shifts["X3"] = std::nan("");
    expectFailure([&] { spiceText(cell, shifts); }, {"X3"});
    shifts.erase("X3");
    expectFailure([&] { spiceText(cell, shifts); }, {"no shift", "X3"});
    shifts["X3"] = 0.01;
    shifts["X99"] = 0.01;
    expectFailure([&] { spiceText(cell, shifts); }, {"X99"});
}

TEST(NetlistAgeing, WritesTheCornerFromTheShiftTable)
{
    Project project = loadProject(root + "/config/cells.toml");
    CellNetlist cell = hdInverter(project);
    std::string folder = scratchFolder("netlist-aged-corner");

    std::vector<ShiftRow> rows;
    for (const Transistor& device : cell.transistors)
        rows.push_back({cell.name, device.name, device.pfet ? "pfet" : "nfet", "digital", 0.5, device.pfet ? 0.03 : 0.02, {}});
    writeShifts(folder + "/shifts.csv", rows);

    std::vector<std::string> paths =
        writeAgedNetlists(project, folder + "/shifts.csv", "tt_025C_1v80_random_10y", "digital", folder + "/netlists");
    ASSERT_EQ(paths, std::vector<std::string>{folder + "/netlists/tt_025C_1v80_random_10y/sky130_fd_sc_hd__inv_8.sp"});
    std::map<std::string, double> shifts;
    CellNetlist aged = readCellNetlist(paths[0], shifts);
    EXPECT_EQ(aged.name, cell.name);
    EXPECT_EQ(aged.ports, cell.ports);
    EXPECT_DOUBLE_EQ(shifts.at("X0"), 0.02);
    EXPECT_DOUBLE_EQ(shifts.at("X1"), 0.03);

    // Refuse the fresh corner, an absent golden, a missing row and a wrong polarity
    expectFailure([&] { writeAgedNetlists(project, folder + "/shifts.csv", "tt_025C_1v80", "digital", folder + "/n"); },
                  {"tt_025C_1v80"});
    expectFailure([&] { writeAgedNetlists(project, folder + "/shifts.csv", "aged", "analog", folder + "/n"); },
                  {"shifts.csv", "analog"});
    std::vector<ShiftRow> shortRows(rows.begin() + 1, rows.end());
    writeShifts(folder + "/short.csv", shortRows);
    expectFailure([&] { writeAgedNetlists(project, folder + "/short.csv", "aged", "digital", folder + "/n"); },
                  {"short.csv", rows[0].transistor});
    std::vector<ShiftRow> wrong = rows;
    wrong[0].polarity = wrong[0].polarity == "nfet" ? "pfet" : "nfet";
    writeShifts(folder + "/wrong.csv", wrong);
    expectFailure([&] { writeAgedNetlists(project, folder + "/wrong.csv", "aged", "digital", folder + "/n"); },
                  {"wrong.csv", rows[0].transistor});
    std::vector<ShiftRow> foreign = rows;
    for (ShiftRow& row : foreign)
        row.cell = "nokit__inv_8";
    writeShifts(folder + "/foreign.csv", foreign);
    expectFailure([&] { writeAgedNetlists(project, folder + "/foreign.csv", "aged", "digital", folder + "/n"); },
                  {"foreign.csv", "nokit__inv_8"});
    std::filesystem::remove_all(folder);
}

// The aged inverter in ngspice against fresh devices whose gates are moved by hand
TEST(NetlistAgeing, GateSourceSign)
{
    Project project = loadProject(root + "/config/cells.toml");
    CellNetlist cell = hdInverter(project);
    const double shift = 0.05, input = 0.8, output = 0.9, vdd = project.vdd;
    const Transistor& nfet = cell.transistor("X0");
    const Transistor& pfet = cell.transistor("X1");
    ASSERT_FALSE(nfet.pfet);
    ASSERT_TRUE(pfet.pfet);

    std::string header = "* gate source sign of the aged " + cell.name + "\n" +
                         projectModels(project, project.temperature).lines + "\n.option gmin=1e-15 reltol=1e-4\n.temp " +
                         formatNumber(project.temperature) + "\nVdd vdd 0 " + formatNumber(vdd) + "\nVA a 0 " +
                         formatNumber(input) + "\nVY y 0 " + formatNumber(output) + "\n";
    auto control = [](const std::string& prints) {
        return ".control\nset num_threads=1\nset numdgt=12\nop\nprint " + prints + "\nquit\n.endc\n.end\n";
    };

    // Aged cell, every transistor 50 mV
    std::string instance = "Xcell";
    for (const std::string& port : cell.ports)
        instance += " " + std::string(port == "VGND" || port == "VNB" ? "0" : port == "VPWR" || port == "VPB" ? "vdd"
                                                                         : port == "A" ? "a" : "y");
    std::string nfetCurrent = "@m.xcell.x0.m" + nfet.model + "[id]";
    std::string pfetCurrent = "@m.xcell.x1.m" + pfet.model + "[id]";
    std::string agedDeck = header + spiceText(cell, everyShift(cell, shift)) + instance + " " + cell.name + "\n" +
                           control(nfetCurrent + " " + pfetCurrent);

    // Fresh devices with the gate moved by hand, and unmoved
    std::string movedDeck =
        header + "Vgn gn 0 " + formatNumber(input - shift, 9) + "\nVgp gp 0 " + formatNumber(input + shift, 9) + "\n" +
        deviceCard("Xn", nfet, "0", "gn", "y", "0") + deviceCard("Xp", pfet, "vdd", "gp", "y", "vdd") +
        deviceCard("Xnf", nfet, "0", "a", "y", "0") + deviceCard("Xpf", pfet, "vdd", "a", "y", "vdd") +
        control("@m.xn.m" + nfet.model + "[id] @m.xp.m" + pfet.model + "[id] @m.xnf.m" + nfet.model + "[id] @m.xpf.m" +
                pfet.model + "[id]");

    std::string folder = scratchFolder("netlist-gate-sign");
    std::printf("GateSourceSign: ngspice on the aged %s and on fresh devices in %s\n", cell.name.c_str(), folder.c_str());
    std::fflush(stdout);
    std::vector<std::string> logs = runSpiceJobs({{folder + "/aged", agedDeck, "aged inv_8"},
                                                  {folder + "/fresh", movedDeck, "fresh devices"}},
                                                 2);

    double agedN = printed(logs[0], nfetCurrent), agedP = printed(logs[0], pfetCurrent);
    double movedN = printed(logs[1], "@m.xn.m" + nfet.model + "[id]");
    double movedP = printed(logs[1], "@m.xp.m" + pfet.model + "[id]");
    double freshN = printed(logs[1], "@m.xnf.m" + nfet.model + "[id]");
    double freshP = printed(logs[1], "@m.xpf.m" + pfet.model + "[id]");
    std::printf("GateSourceSign: nfet aged %.6e A, moved %.6e A, fresh %.6e A\n", agedN, movedN, freshN);
    std::printf("GateSourceSign: pfet aged %.6e A, moved %.6e A, fresh %.6e A\n", agedP, movedP, freshP);

    EXPECT_NEAR(agedN / movedN, 1.0, 1e-3);
    EXPECT_NEAR(agedP / movedP, 1.0, 1e-3);
    EXPECT_LT(std::abs(agedN), std::abs(freshN));
    EXPECT_LT(std::abs(agedP), std::abs(freshP));
    if (!HasFailure())
        std::filesystem::remove_all(folder);
}
