// Digital golden tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>

#include "ageing/occupancy.h"
#include "commands.h"
#include "common/error.h"
#include "common/logic.h"
#include "common/project.h"
#include "netlist/netlist.h"
#include "support.h"
#include "workload/monitor.h"
#include "workload/stress.h"
#include "workload/vectors.h"

using namespace idle;
using namespace idle::support;

namespace {

const std::string root = PROJECT_ROOT;

Transistor device(const std::string& name, bool pfet, const std::string& drain, const std::string& gate,
                  const std::string& source)
{
    Transistor transistor;
    transistor.name = name;
    transistor.pfet = pfet;
    transistor.drain = drain;
    transistor.gate = gate;
    transistor.source = source;
    transistor.body = pfet ? "VPB" : "VNB";
    transistor.model = pfet ? "sky130_fd_pr__pfet_01v8_hvt" : "sky130_fd_pr__nfet_01v8";
    transistor.width = pfet ? 1.0 : 0.65;
    transistor.length = 0.15;
    return transistor;
}

CellNetlist handCell(const std::string& name, const std::vector<std::string>& ports, const std::vector<Transistor>& devices)
{
    CellNetlist cell;
    cell.name = name;
    cell.ports = ports;
    cell.transistors = devices;
    return cell;
}

VectorStream stream(const std::vector<std::string>& pins, const std::vector<std::vector<bool>>& vectors)
{
    VectorStream result;
    result.pins = pins;
    result.period = 10e-9;
    result.ramp = 100e-12;
    result.vectors = vectors;
    return result;
}

// The committed stream of inv_8, cut or lengthened to `count` vectors, as FOLDER/NAME
std::string inv8Vectors(const std::string& folder, const std::string& workload, const std::string& name, size_t count)
{
    std::vector<std::string> lines =
        split(readFile(root + "/tests/cases/workloads/sky130_fd_sc_hd__inv_8." + workload + ".vec"), '\n');
    std::string text = lines.at(0) + "\n";
    for (size_t k = 0; k < count; ++k)
        text += (k + 1 < lines.size() && !lines[k + 1].empty() ? lines[k + 1] : "0") + "\n";
    return writeScratch(folder, name, text);
}

// The fresh inv_8 netlist, written as the netlist step writes it
std::string inv8Netlist(const std::string& folder)
{
    Project project = loadProject(root + "/config/cells.toml");
    return writeScratch(folder, "sky130_fd_sc_hd__inv_8.sp",
                        spiceText(readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__inv_8")));
}

void monitor(const std::string& netlist, const std::string& vectors, const std::string& out, const std::string& workloads)
{
    runSubcommand(addMonitorCommand, {"monitor", "--config", root + "/config/cells.toml", "--workloads-config", workloads,
                                      "--netlist", netlist, "--vectors", vectors, "--out", out});
}

}  // namespace

TEST(Monitor, StressVoltageTakesTheWorstTerminal)
{
    // nfet: the lower of drain and source, in both orders
    EXPECT_DOUBLE_EQ(stressVoltage(false, 1.8, 0.3, 0.1), 1.7);
    EXPECT_DOUBLE_EQ(stressVoltage(false, 1.8, 0.1, 0.3), 1.7);
    // pfet: the higher of drain and source, in both orders
    EXPECT_DOUBLE_EQ(stressVoltage(true, 0.2, 1.5, 1.7), 1.5);
    EXPECT_DOUBLE_EQ(stressVoltage(true, 0.2, 1.7, 1.5), 1.5);
    // Off devices see no stress, or a negative one
    EXPECT_DOUBLE_EQ(stressVoltage(false, 0.0, 0.0, 0.0), 0.0);
    EXPECT_DOUBLE_EQ(stressVoltage(true, 1.8, 1.8, 1.8), 0.0);
    EXPECT_DOUBLE_EQ(stressVoltage(true, 1.8, 0.0, 0.0), -1.8);
}

TEST(Monitor, SquareWavesOfTheInverter)
{
    Project project = loadProject(root + "/config/cells.toml");
    CellNetlist cell = readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__inv_8");
    CellStress stress = digitalStress(cell, stream({"A"}, {{false}, {false}, {true}, {false}}), 1.8, "hand");
    EXPECT_EQ(stress.golden, "digital");
    EXPECT_EQ(stress.workload, "hand");
    EXPECT_EQ(stress.cell, cell.name);
    ASSERT_EQ(stress.transistors.size(), 16u);

    const TransistorStress& nfet = stress.transistors[0];
    const TransistorStress& pfet = stress.transistors[1];
    ASSERT_EQ(nfet.transistor, "X0");
    ASSERT_EQ(pfet.transistor, "X1");
    EXPECT_DOUBLE_EQ(pfet.gateArea, 0.15);
    ASSERT_EQ(nfet.intervals.size(), 3u);
    ASSERT_EQ(pfet.intervals.size(), 3u);
    EXPECT_DOUBLE_EQ(nfet.intervals[0].duration, 20e-9);
    EXPECT_DOUBLE_EQ(nfet.intervals[0].voltage, 0.0);
    EXPECT_DOUBLE_EQ(nfet.intervals[1].duration, 10e-9);
    EXPECT_DOUBLE_EQ(nfet.intervals[1].voltage, 1.8);
    EXPECT_DOUBLE_EQ(pfet.intervals[0].voltage, 1.8);
    EXPECT_DOUBLE_EQ(pfet.intervals[1].voltage, 0.0);
    EXPECT_DOUBLE_EQ(pfet.intervals[2].duration, 10e-9);
    EXPECT_DOUBLE_EQ(pfet.intervals[2].voltage, 1.8);
    EXPECT_DOUBLE_EQ(pfet.dutyCycle(1.8), 0.75);
}

TEST(Monitor, InnerGatesFollowTheFirstStage)
{
    Project project = loadProject(root + "/config/cells.toml");
    CellNetlist hdMux = readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__mux2i_1");
    CellNetlist hdllMux = readKitCell(project.library("sky130_fd_sc_hdll"), "sky130_fd_sc_hdll__mux2i_1");
    CellNetlist hdXnor = readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__xnor2_1");
    CellNetlist hdllXnor = readKitCell(project.library("sky130_fd_sc_hdll"), "sky130_fd_sc_hdll__xnor2_1");
    for (bool select : {false, true}) {
        std::map<std::string, bool> inputs = {{"A0", true}, {"A1", false}, {"S", select}};
        EXPECT_EQ(switchLevels(hdMux, inputs).at("a_283_205#"), !select);
        EXPECT_EQ(switchLevels(hdllMux, inputs).at("Sb"), !select);
    }
    for (bool a : {false, true}) {
        for (bool b : {false, true}) {
            EXPECT_EQ(switchLevels(hdXnor, {{"A", a}, {"B", b}}).at("a_47_47#"), !(a && b));
            EXPECT_EQ(switchLevels(hdllXnor, {{"A", a}, {"B", b}}).at("inand"), !(a && b));
        }
    }

    // A gate on an inner node takes that node's square wave
    CellStress stress = digitalStress(hdMux, stream({"S", "A0", "A1"}, {{true, false, false}, {false, false, false}}), 1.8,
                                      "hand");
    for (const TransistorStress& transistor : stress.transistors) {
        if (transistor.transistor != "X5")
            continue;
        ASSERT_EQ(transistor.intervals.size(), 2u);
        EXPECT_DOUBLE_EQ(transistor.intervals[0].voltage, 0.0);
        EXPECT_DOUBLE_EQ(transistor.intervals[1].voltage, 1.8);
    }
}

// buf_4 of both kits on a hand stream: the first stage's gates take A, the second stage's the inner node
TEST(Monitor, Buf4SecondStageFollowsTheInnerNode)
{
    Project project = loadProject(root + "/config/cells.toml");
    VectorStream hand = readVectors(root + "/tests/cases/monitor/buf_4.hand.vec");
    ASSERT_EQ(hand.pins, std::vector<std::string>{"A"});
    ASSERT_EQ(hand.vectors.size(), 5u);
    ASSERT_DOUBLE_EQ(hand.period, 10e-9);

    // Count by hand: A is 1 1 1 0 1, so the inner node is 0 0 0 1 0. An nfet is stressed with its gate
    // high, a pfet with its gate low; a stressed period is marked 1.
    struct Count {
        std::string library, transistor, periods;
        double stressed;  // ns
    };
    std::vector<Count> counts = {
        {"sky130_fd_sc_hdll", "MMIN1", "11101", 40}, {"sky130_fd_sc_hdll", "MMIP1", "00010", 10},
        {"sky130_fd_sc_hdll", "MMIN2", "00010", 10}, {"sky130_fd_sc_hdll", "MMIP2", "11101", 40},
        {"sky130_fd_sc_hd", "X5", "11101", 40},      {"sky130_fd_sc_hd", "X7", "00010", 10},
        {"sky130_fd_sc_hd", "X0", "00010", 10},      {"sky130_fd_sc_hd", "X1", "00010", 10},
        {"sky130_fd_sc_hd", "X2", "00010", 10},      {"sky130_fd_sc_hd", "X3", "00010", 10},
        {"sky130_fd_sc_hd", "X4", "11101", 40},      {"sky130_fd_sc_hd", "X6", "11101", 40},
        {"sky130_fd_sc_hd", "X8", "11101", 40},      {"sky130_fd_sc_hd", "X9", "11101", 40}};

    size_t checked = 0;
    for (const LibraryInfo& library : project.libraries) {
        CellNetlist cell = readKitCell(library, fullCellName(library.name, "buf_4"));
        CellStress stress = digitalStress(cell, hand, project.vdd, "hand");
        size_t counted = 0;
        for (const Count& count : counts) {
            if (count.library != library.name)
                continue;
            ++counted;
            const Transistor& device = cell.transistor(count.transistor);
            auto found = std::find_if(stress.transistors.begin(), stress.transistors.end(),
                                      [&](const TransistorStress& entry) { return entry.transistor == count.transistor; });
            ASSERT_NE(found, stress.transistors.end()) << cell.name << " " << count.transistor;

            // Spell the square wave out period by period
            std::string periods;
            double stressed = 0;
            for (const StressInterval& interval : found->intervals) {
                bool high = interval.voltage > project.vdd / 2;
                periods += std::string(static_cast<size_t>(std::lround(interval.duration / hand.period)), high ? '1' : '0');
                stressed += high ? interval.duration : 0;
            }
            std::printf("Monitor: %s %s (%s, gate %s): stressed %g ns of %g ns, periods %s (hand %g ns, %s), duty %.2f\n",
                        cell.name.c_str(), count.transistor.c_str(), device.pfet ? "pfet" : "nfet", device.gate.c_str(),
                        stressed * 1e9, found->length() * 1e9, periods.c_str(), count.stressed, count.periods.c_str(),
                        found->dutyCycle(project.vdd));
            EXPECT_EQ(periods, count.periods) << cell.name << " " << count.transistor;
            EXPECT_NEAR(stressed * 1e9, count.stressed, 1e-9) << cell.name << " " << count.transistor;
            EXPECT_NEAR(found->dutyCycle(project.vdd), count.stressed / 50, 1e-12) << cell.name << " " << count.transistor;
        }
        EXPECT_EQ(counted, stress.transistors.size()) << cell.name << " has a transistor that the hand count lacks";
        checked += counted;
    }
    EXPECT_EQ(checked, counts.size()) << "a library of the hand count is not in the project";
}

// Switch-level outputs of every cell against its function, over every input vector
TEST(Monitor, OutputsFollowTheCellFunctions)
{
    Project project = loadProject(root + "/config/cells.toml");
    std::map<std::string, std::string> functions = {
        {"nand3_1", "!(A&B&C)"},        {"o22ai_1", "!((A1|A2)&(B1|B2))"}, {"mux2i_1", "(!A0&!S)|(!A1&S)"},
        {"xnor2_1", "!(A^B)"},          {"a21oi_2", "!((A1&A2)|B1)"},      {"inv_8", "!A"}};
    for (const LibraryInfo& library : project.libraries) {
        for (const auto& [name, text] : functions) {
            CellNetlist cell = readKitCell(library, fullCellName(library.name, name));
            Function function = Function::parse(text);
            std::vector<std::string> pins = cell.inputPins();
            ASSERT_EQ(cell.outputPins(), std::vector<std::string>{"Y"}) << cell.name;
            for (unsigned code = 0; code < (1u << pins.size()); ++code) {
                std::map<std::string, bool> inputs;
                for (size_t p = 0; p < pins.size(); ++p)
                    inputs[pins[p]] = (code >> p) & 1u;
                std::map<std::string, bool> levels = switchLevels(cell, inputs);
                ASSERT_TRUE(levels.count("Y")) << cell.name << " vector " << code;
                EXPECT_EQ(levels.at("Y"), function.evaluate(inputs)) << cell.name << " vector " << code;
            }
            std::printf("Monitor: %s matches %s\n", cell.name.c_str(), text.c_str());
        }
    }
}

TEST(Monitor, BrokenNetsFailNamingTheNet)
{
    std::vector<std::string> ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};

    // Both rails on one net
    CellNetlist shorted = handCell("hand_short", ports,
                                   {device("N1", false, "Y", "A", "VGND"), device("P1", true, "Y", "VGND", "VPWR"),
                                    device("P2", true, "Y", "A", "VPWR")});
    expectFailure([&] { switchLevels(shorted, {{"A", true}}); }, {"hand_short", "net Y", "both"});
    EXPECT_TRUE(switchLevels(shorted, {{"A", false}}).at("Y"));

    // An inner gate net that only an off device reaches
    CellNetlist floating = handCell("hand_float", ports,
                                    {device("N1", false, "inner", "A", "VGND"), device("N2", false, "Y", "inner", "VGND"),
                                     device("P2", true, "Y", "A", "VPWR")});
    EXPECT_FALSE(switchLevels(floating, {{"A", true}}).at("inner"));
    expectFailure([&] { switchLevels(floating, {{"A", false}}); }, {"hand_float", "net inner", "floats", "N2"});

    // Two inner nets that drive each other's gates settle nowhere
    CellNetlist loop = handCell("hand_loop", ports,
                                {device("N1", false, "p", "q", "VGND"), device("P1", true, "p", "q", "VPWR"),
                                 device("N2", false, "q", "p", "VGND"), device("P2", true, "q", "p", "VPWR"),
                                 device("N3", false, "Y", "A", "p"), device("P3", true, "Y", "A", "VPWR")});
    expectFailure([&] { switchLevels(loop, {{"A", true}}); }, {"hand_loop", "settle"});

    // Inputs must be given exactly
    expectFailure([&] { switchLevels(floating, {}); }, {"hand_float", "A"});
    expectFailure([&] { switchLevels(floating, {{"A", true}, {"B", true}}); }, {"hand_float", "B"});
}

TEST(Monitor, StreamMustMatchTheCell)
{
    Project project = loadProject(root + "/config/cells.toml");
    CellNetlist cell = readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__nand3_1");
    expectFailure([&] { digitalStress(cell, stream({"A", "B"}, {{true, true}}), 1.8, "hand"); },
                  {"sky130_fd_sc_hd__nand3_1", "pin C"});
    expectFailure([&] { digitalStress(cell, stream({"A", "B", "C", "D"}, {{true, true, true, true}}), 1.8, "hand"); },
                  {"sky130_fd_sc_hd__nand3_1", "4 pins"});
    expectFailure([&] { digitalStress(cell, stream({"A", "B", "C"}, {{true, true, true}, {true}}), 1.8, "hand"); },
                  {"sky130_fd_sc_hd__nand3_1", "vector 1"});
    expectFailure([&] { digitalStress(cell, stream({"A", "B", "C"}, {}), 1.8, "hand"); }, {"empty"});
    expectFailure([&] { digitalStress(cell, stream({"A", "B", "C"}, {{true, true, true}}), 0.0, "hand"); }, {"VDD"});
}

// inv_8 with its input low for one random-workload period: the pfets see DC stress, the nfets none
TEST(MonitorPolarity, Inv8HeldLow)
{
    Project project = loadProject(root + "/config/cells.toml");
    WorkloadConfig workloads = loadWorkloads(root + "/config/workloads.toml");
    PdoConfig pdo = loadPdoConfig(root + "/config/pdo_assumed.toml");
    CellNetlist cell = readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__inv_8");

    VectorStream held = stream({"A"}, std::vector<std::vector<bool>>(workloads.randomVectors, {false}));
    held.period = workloads.period;
    held.ramp = workloads.ramp;
    CellStress stress = digitalStress(cell, held, project.vdd, "held_low");

    double pfetShift = dcShift(pdo, true, 1.8, pdo.lifetime);
    std::printf("MonitorPolarity: hand DC shift of a pfet at 1.8 V for %.4g s is %.6g mV\n", pdo.lifetime, pfetShift * 1e3);
    ASSERT_GT(pfetShift, 0);
    int pfets = 0, nfets = 0;
    for (const TransistorStress& transistor : stress.transistors) {
        ASSERT_EQ(transistor.intervals.size(), 1u) << transistor.transistor;
        EXPECT_DOUBLE_EQ(transistor.length(), workloads.randomVectors * workloads.period);
        double shift = meanShift(pdo, transistor, pdo.lifetime);
        if (transistor.pfet) {
            ++pfets;
            EXPECT_NEAR(shift / pfetShift, 1.0, 1e-6) << transistor.transistor;
        } else {
            ++nfets;
            EXPECT_EQ(transistor.intervals[0].voltage, 0.0) << transistor.transistor;
            EXPECT_EQ(shift, 0.0) << transistor.transistor;
        }
    }
    EXPECT_EQ(pfets, 8);
    EXPECT_EQ(nfets, 8);
}

// The vector count of a stream against config/workloads.toml, through the monitor driver
TEST(MonitorCommand, VectorCountFollowsTheWorkloadConfig)
{
    std::string folder = scratchFolder("monitor-count");
    std::string netlist = inv8Netlist(folder);
    std::string out = writeScratch(folder, "stress/inv_8.digital.json", "sentinel\n");
    std::string workloads = root + "/config/workloads.toml";
    ASSERT_EQ(loadWorkloads(workloads).randomVectors, 1000);

    // Random: one vector short and one long fail, naming the file and both counts
    for (size_t count : {999u, 1001u}) {
        std::string vectors = inv8Vectors(folder, "random", "cut" + std::to_string(count) + "/sky130_fd_sc_hd__inv_8.random.vec", count);
        expectFailure([&] { monitor(netlist, vectors, out, workloads); }, {vectors, std::to_string(count), "1000", workloads});
        EXPECT_EQ(readFile(out), "sentinel\n") << count << " vectors";
    }
    std::printf("MonitorCommand: random streams of 999 and 1001 vectors refused\n");

    // Sleep: active_vectors plus sleep_vectors, made unlike the random count
    std::string text = readFile(workloads);
    size_t line = text.find("\nsleep_vectors = 200");
    ASSERT_NE(line, std::string::npos);
    std::string shorter = writeScratch(folder, "workloads.toml", text.replace(line, 20, "\nsleep_vectors = 199"));
    for (size_t count : {998u, 1000u}) {
        std::string vectors = inv8Vectors(folder, "sleep", "cut" + std::to_string(count) + "/sky130_fd_sc_hd__inv_8.sleep.vec", count);
        expectFailure([&] { monitor(netlist, vectors, out, shorter); }, {vectors, std::to_string(count), "999", shorter});
        EXPECT_EQ(readFile(out), "sentinel\n") << count << " vectors";
    }
    std::printf("MonitorCommand: sleep streams of 998 and 1000 vectors refused\n");

    // A workload that the configuration does not define
    std::string hand = inv8Vectors(folder, "random", "sky130_fd_sc_hd__inv_8.hand.vec", 1000);
    expectFailure([&] { monitor(netlist, hand, out, workloads); }, {workloads, "hand"});
    EXPECT_EQ(readFile(out), "sentinel\n");

    // Exact counts are read
    monitor(netlist, inv8Vectors(folder, "sleep", "exact/sky130_fd_sc_hd__inv_8.sleep.vec", 999), out, shorter);
    CellStress sleep = readStress(out);
    EXPECT_EQ(sleep.workload, "sleep");
    EXPECT_EQ(sleep.cell, "sky130_fd_sc_hd__inv_8");
    monitor(netlist, inv8Vectors(folder, "random", "exact/sky130_fd_sc_hd__inv_8.random.vec", 1000), out, workloads);
    CellStress random = readStress(out);
    EXPECT_EQ(random.workload, "random");
    ASSERT_FALSE(random.transistors.empty());
    EXPECT_NEAR(random.transistors[0].length(), 1000 * 10e-9, 1e-15);
    std::filesystem::remove_all(folder);
}

// An --out that names a folder, or lies below a file
TEST(MonitorCommand, OutMustBeAFilePath)
{
    std::string folder = scratchFolder("monitor-out");
    std::string netlist = inv8Netlist(folder);
    std::string vectors = inv8Vectors(folder, "random", "sky130_fd_sc_hd__inv_8.random.vec", 1000);
    std::string workloads = root + "/config/workloads.toml";
    std::string file = writeScratch(folder, "README.md", "kept\n");
    std::string stress = folder + "/stress";
    writeScratch(folder, "stress/kept.json", "kept\n");

    for (const std::string& out : {file + "/x.json", stress}) {
        expectFailure([&] { monitor(netlist, vectors, out, workloads); }, {out});
        EXPECT_FALSE(std::filesystem::exists(out + ".partial")) << out;
    }
    EXPECT_EQ(readFile(file), "kept\n");
    EXPECT_EQ(readFile(stress + "/kept.json"), "kept\n");
    EXPECT_FALSE(std::filesystem::exists(folder + "/stress.partial"));
    std::filesystem::remove_all(folder);
}

// With --all, a stream of the wrong length in either cell leaves every stress file as it was
TEST(MonitorCommand, AllChecksEveryCellBeforeWriting)
{
    Project project = loadProject(root + "/config/cells.toml");
    const LibraryInfo& library = project.library("sky130_fd_sc_hd");
    for (std::string cut : {"nand3_1", "inv_8"}) {
        std::string folder = scratchFolder("monitor-all");
        std::vector<std::string> outs;
        for (std::string cell : {"nand3_1", "inv_8"}) {
            std::string full = fullCellName(library.name, cell);
            writeScratch(folder, "netlists/" + project.corner + "/" + full + ".sp", spiceText(readKitCell(library, full)));
            std::string text = readFile(root + "/tests/cases/workloads/" + full + ".random.vec");
            if (cell == cut)
                text.erase(text.rfind('\n', text.size() - 2) + 1);
            writeScratch(folder, "vectors/" + full + ".random.vec", text);
            outs.push_back(writeScratch(folder, "stress/" + library.name + "/random/" + full + ".digital.json", "sentinel\n"));
        }
        std::string message = failureText([&] {
            runSubcommand(addMonitorCommand, {"monitor", "--config", root + "/config/cells.toml", "--workloads-config",
                                              root + "/config/workloads.toml", "--all", "random", "--netlists", folder + "/netlists",
                                              "--workloads", folder + "/vectors", "--stress", folder + "/stress"});
        });
        EXPECT_NE(message.find(cut + ".random.vec"), std::string::npos) << message;
        EXPECT_NE(message.find("999"), std::string::npos) << message;
        for (const std::string& out : outs)
            EXPECT_EQ(readFile(out), "sentinel\n") << out << " with " << cut << " cut";
        std::filesystem::remove_all(folder);
    }
}

// The workload driver reads every netlist before it writes the first stream
TEST(WorkloadCommand, BadNetlistWritesNoStream)
{
    std::string folder = scratchFolder("workload-command");
    std::string netlist = inv8Netlist(folder);
    std::string out = folder + "/workloads";
    std::string missing = folder + "/sky130_fd_sc_hd__nokit_cell_1.sp";

    expectFailure([&] { runSubcommand(addWorkloadCommand, {"workload", "--netlist", netlist, "--netlist", missing, "--out", out,
                                                           "--config", root + "/config/workloads.toml"}); },
                  {missing});
    EXPECT_FALSE(std::filesystem::exists(out)) << "a stream was written before every netlist was read";

    std::string file = writeScratch(folder, "README.md", "kept\n");
    expectFailure([&] { runSubcommand(addWorkloadCommand, {"workload", "--netlist", netlist, "--out", file,
                                                           "--config", root + "/config/workloads.toml"}); },
                  {file, "not a folder"});
    EXPECT_EQ(readFile(file), "kept\n");

    // Both streams of a good netlist
    runSubcommand(addWorkloadCommand, {"workload", "--netlist", netlist, "--out", out, "--config", root + "/config/workloads.toml"});
    EXPECT_EQ(readVectors(out + "/sky130_fd_sc_hd__inv_8.random.vec").vectors.size(), 1000u);
    EXPECT_EQ(readVectors(out + "/sky130_fd_sc_hd__inv_8.sleep.vec").vectors.size(), 1000u);
    std::filesystem::remove_all(folder);
}
