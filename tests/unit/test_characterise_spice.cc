// Characterisation against second simulations
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>

#include "characterise/characterise.h"
#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "kit_cache.h"
#include "liberty/assemble.h"
#include "netlist/netlist.h"
#include "spice/deck.h"
#include "spice/echo.h"
#include "spice/runs.h"
#include "support.h"
#include "workload/vectors.h"

using namespace idle;
using namespace idle::support;

namespace {

// hd nand3_1 on a one-point grid, in a folder of its own
struct Nand3 {
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    std::string folder = scratchFolder("idle-stress-characterise");
    CharacteriseSetup setup;

    Nand3()
    {
        CellNetlist cell = readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__nand3_1");
        setup.cell = cell.name;
        setup.corner = project.corner;
        setup.netlist = writeScratch(folder, "nand3_1.sp", spiceText(cell));
        setup.ports = cell.ports;
        setup.inputs = {"A", "B", "C"};
        setup.outputs.emplace("Y", Function::parse("(!A) | (!B) | (!C)"));
        setup.vdd = project.vdd;
        setup.temperature = project.temperature;
        setup.slews = {0.05};
        setup.loads = {0.002};
        setup.models = projectModels(project, project.temperature).lines;
        setup.options = std::string(PROJECT_ROOT) + "/decks/options.spice";
        setup.runFolder = folder + "/runs";
    }

    // Second simulation: a 0 V meter in series with the pin, integrated by ngspice's own measure
    std::pair<double, double> meteredCharges() const
    {
        double ramp = rampTime(setup.slews[0], setup.thresholds, true) * 1e-9;
        std::string deck = "* metered pin charge of nand3_1 A with B and C high\n" + setup.models +
                           "\n.include \"" + setup.netlist + "\"\n.option gmin=1e-15 reltol=1e-4\n.temp 25\n" +
                           "Xdut A B C 0 0 vdd vdd Y sky130_fd_sc_hd__nand3_1\nVdd vdd 0 1.8\nVB B 0 1.8\nVC C 0 1.8\n" +
                           "Vmeter drive A 0\nCload Y 0 2f\n" +
                           "Vdrive drive 0 pwl(0 0 20p 0 " + formatNumber(20e-12 + ramp, 9) + " 1.8 2n 1.8 " +
                           formatNumber(2e-9 + ramp, 9) + " 0)\n.control\nset num_threads=1\ntran 1p 4n\n" +
                           "meas tran rise integ i(Vmeter) from=0 to=1.9n\nmeas tran fall integ i(Vmeter) from=1.95n to=4n\n" +
                           "echo \"metered $&rise $&fall\"\nquit\n.endc\n.end\n";
        auto logs = runSpiceJobs({{folder + "/metered", deck, "metered pin charge"}}, 1);
        for (const std::string& line : split(logs[0], '\n'))
            if (startsWith(line, "metered ")) {
                auto words = splitWords(line);
                return {std::fabs(parseNumber(words[1], "rise")) / 1.8 * 1e12, std::fabs(parseNumber(words[2], "fall")) / 1.8 * 1e12};
            }
        throw FlowError("no metered charge in " + folder + "/metered/run.log");
    }

    // Second simulation: the operating point of one state, summed from the supplies and inputs by hand
    double statePower(bool a, bool b, bool c) const
    {
        auto level = [](bool high) { return high ? std::string("1.8") : std::string("0"); };
        std::string deck = "* leakage of nand3_1 in one state\n" + setup.models + "\n.include \"" +
                           setup.netlist + "\"\n.option gmin=1e-15 reltol=1e-4\n.temp 25\n" +
                           "Xdut A B C 0 0 vpb vdd Y sky130_fd_sc_hd__nand3_1\nVdd vdd 0 1.8\nVpb vpb 0 1.8\n" +
                           "VA A 0 " + level(a) + "\nVB B 0 " + level(b) + "\nVC C 0 " + level(c) + "\n" +
                           ".control\nset num_threads=1\nop\nprint i(Vdd) i(Vpb) i(VA) i(VB) i(VC)\nquit\n.endc\n.end\n";
        auto logs = runSpiceJobs({{folder + "/state", deck, "state leakage"}}, 1);
        double power = 0;
        int found = 0;
        for (const std::string& line : split(logs[0], '\n')) {
            auto words = splitWords(line);
            if (words.size() == 3 && words[1] == "=" && startsWith(words[0], "i(")) {
                double current = parseNumber(words[2], words[0]);
                bool high = words[0] == "i(vdd)" || words[0] == "i(vpb)" || (words[0] == "i(va)" && a) ||
                            (words[0] == "i(vb)" && b) || (words[0] == "i(vc)" && c);
                power += high ? -1.8 * current : 0;
                ++found;
            }
        }
        if (found != 5)
            throw FlowError("the state run printed " + std::to_string(found) + " of 5 currents");
        return power * 1e9;
    }
};

// hd mux2i_1 through the characterise command, on the 2 by 2 grid of tests/cases/characterise
struct Mux2i {
    const std::string root = PROJECT_ROOT;
    Project project = loadProject(root + "/config/cells.toml");
    std::string folder = scratchFolder("idle-stress-side-states");
    CellNetlist cell = readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__mux2i_1");
    std::string netlist = folder + "/netlists/" + cell.name + ".sp";

    Mux2i() { writeFile(netlist, spiceText(cell)); }
    ~Mux2i() { std::filesystem::remove_all(folder); }

    CellResult characterise() const
    {
        std::string out = folder + "/arcs";
        runSubcommand(addCharacteriseCommand, {"characterise", "--library", "sky130_fd_sc_hd", "--cells", "mux2i_1",
                                               "--netlists", folder + "/netlists", "--grids",
                                               root + "/tests/cases/characterise/mux2i_1_grids.toml", "--out", out,
                                               "--runs", folder + "/runs", "--jobs", "2"});
        return readCellResult(out + "/" + cell.name + ".json");
    }

    // Second simulation of A0 to Y with S low and A1 held: A0's previous edge, a workload period at rest,
    // then the measured edge. Returns the 50% delay in ns, [A0 rises][A1].
    std::array<std::array<double, 2>, 2> sideStateDelays(double slew, double load) const
    {
        const LibraryHeader& header = kit("sky130_fd_sc_hd").header();
        Thresholds limits;
        limits.lowerRise = header.slewLowerRise;
        limits.lowerFall = header.slewLowerFall;
        limits.upperRise = header.slewUpperRise;
        limits.upperFall = header.slewUpperFall;
        limits.slewDerate = header.slewDerate;
        WorkloadConfig workload = loadWorkloads(root + "/config/workloads.toml");
        SpiceModels models = projectModels(project, project.temperature);
        double vdd = project.vdd;

        std::string ports;
        for (const std::string& port : cell.ports)
            ports += " " + port;

        // Write one deck a side state and edge
        std::vector<SpiceJob> jobs;
        for (bool rises : {false, true}) {
            for (bool a1 : {false, true}) {
                double ramp = rampTime(slew, limits, rises) * 1e-9;
                double start = rises ? 0 : vdd, end = vdd - start;
                double inputLevel = vdd * (rises ? header.inputThresholdRise : header.inputThresholdFall) / 100;
                double outputLevel = vdd * (rises ? header.outputThresholdFall : header.outputThresholdRise) / 100;

                // Lay the edges out as characterisation does: the previous one from 10 ps, a workload period at
                // rest, where the precondition run takes the inner nodes, then the measured one 10 ps later
                double previousEnd = 10e-12 + workload.ramp;
                double edge = previousEnd + workload.period + 10e-12;
                std::string pwl = "pwl(0 " + deckNumber(end) + " 10p " + deckNumber(end) + " " + deckNumber(previousEnd) +
                                  " " + deckNumber(start) + " " + deckNumber(edge) + " " + deckNumber(start) + " " +
                                  deckNumber(edge + ramp) + " " + deckNumber(end) + ")";
                std::string name = std::string("A0_") + (rises ? "rise" : "fall") + "_A1_" + (a1 ? "1" : "0");
                std::string deck = "* " + name + " of " + cell.name + " with S low\n" + models.lines + "\n.include \"" +
                                   deckPath(netlist) + "\"\n.include \"" + deckPath(models.options) + "\"\n.temp " +
                                   deckNumber(project.temperature) + "\n";
                deck += "Xdut" + ports + " " + cell.name + "\nVvpwr VPWR 0 " + deckNumber(vdd) + "\nVvgnd VGND 0 0\nVvpb VPB 0 " +
                        deckNumber(vdd) + "\nVvnb VNB 0 0\n";
                deck += "VS S 0 0\nVA1 A1 0 " + deckNumber(a1 ? vdd : 0) + "\nVA0 A0 0 " + pwl + "\nCload Y 0 " +
                        deckNumber(load * 1e-12) + "\n";
                deck += ".control\nset num_threads=1\ntran 1p " + deckNumber(edge + ramp + 2e-9) + " 0 1p\n" +
                        "meas tran delay trig v(A0) val=" + deckNumber(inputLevel) + (rises ? " rise=1" : " fall=1") +
                        " targ v(Y) val=" + deckNumber(outputLevel) + (rises ? " fall=1" : " rise=1") + "\n" +
                        "echo \"side 0 $&delay\"\nquit\n.endc\n.end\n";
                jobs.push_back({folder + "/second/" + name, deck, cell.name + " " + name});
            }
        }

        // Run them and read each delay
        std::vector<std::string> logs = runSpiceJobs(jobs, 2);
        std::array<std::array<double, 2>, 2> delays{};
        for (size_t k = 0; k < jobs.size(); ++k) {
            std::vector<EchoLine> lines = readEchoLines(logs[k], "side", 1, 1, jobs[k].folder);
            if (lines.size() != 1)
                throw FlowError("no delay in " + jobs[k].folder + "/run.log");
            delays[k / 2][k % 2] = lines[0].number(0, "delay") * 1e9;
        }
        return delays;
    }
};

}  // namespace

TEST(CharacteriseSpice, PinChargeAndLeakageAgainstSecondSimulations)
{
    Nand3 nand3;
    std::printf("characterising hd nand3_1 on one grid point in %s\n", nand3.folder.c_str());
    CellResult result = characteriseCell(nand3.setup, defaultWorkers());

    // Pin capacitance of A, rising and falling, against a metered run
    auto [rise, fall] = nand3.meteredCharges();
    std::printf("A rise %.5f pF (metered %.5f), fall %.5f pF (metered %.5f)\n", result.capacitance["A"].rise, rise,
                result.capacitance["A"].fall, fall);
    EXPECT_NEAR(result.capacitance["A"].rise, rise, 0.01 * rise);
    EXPECT_NEAR(result.capacitance["A"].fall, fall, 0.01 * fall);

    // Both edges move the cell between the same two DC states, so their charges agree and a swapped edge leaves the figure as it is
    EXPECT_NEAR(rise, fall, 0.01 * rise);

    // Leakage of the state A=1, B=0, C=1 against a plain operating point
    double hand = nand3.statePower(true, false, true);
    double measured = NAN;
    for (const auto& [when, power] : result.leakage)
        if (when == "A&!B&C")
            measured = power;
    std::printf("A&!B&C leakage %.6g nW (second run %.6g nW)\n", measured, hand);
    EXPECT_NEAR(measured, hand, 0.01 * hand);

    // A state that leaks several times as much sets the scale a swap would show
    double other = nand3.statePower(false, false, false);
    EXPECT_GT(std::fabs(other - hand), 0.5 * hand);

    std::filesystem::remove_all(nand3.folder);
}

// The A0 to Y tables hold the slower of the two side states that the kit's group allows, S low with A1
// low or high, checked at one grid point against a simulation of each state on its own
TEST(CharacteriseSpice, TableHoldsTheSlowestSideStateBySecondSimulation)
{
    Mux2i mux;
    std::printf("characterising hd mux2i_1 on a 2 by 2 grid in %s\n", mux.folder.c_str());
    std::fflush(stdout);
    CellResult result = mux.characterise();

    // Find the kit's A0 group: no condition, and S low with A1 either way for each edge
    auto group = std::find_if(result.groups.begin(), result.groups.end(),
                              [](const GroupResult& entry) { return entry.relatedPin == "A0"; });
    ASSERT_NE(group, result.groups.end());
    EXPECT_EQ(group->sense, "negative_unate");
    EXPECT_EQ(group->when, "");
    ASSERT_EQ(group->cases.size(), 4u);
    const CaseResult* cases[2][2] = {};  // [A0 rises][A1]
    for (const CaseResult& caseResult : group->cases) {
        const ArcCase& arcCase = caseResult.arcCase;
        ASSERT_EQ(arcCase.sideState.size(), 2u) << arcCase.when;
        ASSERT_FALSE(arcCase.sideState.at("S")) << arcCase.when;
        EXPECT_NE(arcCase.inputRises, arcCase.outputRises) << arcCase.when;
        cases[arcCase.inputRises][arcCase.sideState.at("A1")] = &caseResult;
    }
    for (int rises : {0, 1})
        for (int a1 : {0, 1})
            ASSERT_NE(cases[rises][a1], nullptr) << "A0 " << (rises ? "rising" : "falling") << " with A1=" << a1;

    // Take the assembled A0 arc of Y
    CellModel model = cellModel(result, kit("sky130_fd_sc_hd").cell(mux.cell.name), 0);
    const TimingArc* arc = nullptr;
    for (const PinModel& pin : model.pins)
        for (const TimingArc& entry : pin.arcs)
            if (pin.name == "Y" && entry.relatedPin == "A0")
                arc = &entry;
    ASSERT_NE(arc, nullptr);

    // Simulate each side state on its own at the slower slew and the lighter load
    const size_t row = 1, column = 0;
    double slew = result.slews[row], load = result.loads[column];
    std::printf("second simulations at slew %g ns and load %g pF\n", slew, load);
    std::fflush(stdout);
    auto second = mux.sideStateDelays(slew, load);

    for (int rises : {1, 0}) {
        const Table2D& table = rises ? arc->cellFall : arc->cellRise;
        const char* name = rises ? "cell_fall" : "cell_rise";
        double written = table.values[row][column];
        int slow = second[rises][1] > second[rises][0] ? 1 : 0;
        double slower = second[rises][slow], faster = second[rises][1 - slow];
        double tolerance = 0.01 * slower;
        std::printf("A0 %s: second runs A1=0 %.2f ps, A1=1 %.2f ps; characterised A1=0 %.2f ps, A1=1 %.2f ps; "
                    "%s %.2f ps against the slower %.2f ps, tolerance %.2f ps\n",
                    rises ? "rising" : "falling", second[rises][0] * 1e3, second[rises][1] * 1e3,
                    cases[rises][0]->delay[row][column] * 1e3, cases[rises][1]->delay[row][column] * 1e3, name,
                    written * 1e3, slower * 1e3, tolerance * 1e3);

        // Hold the table to the slower state, each case to its own run, and keep the faster one out of reach
        EXPECT_NEAR(written, slower, tolerance) << name;
        for (int a1 : {0, 1})
            EXPECT_NEAR(cases[rises][a1]->delay[row][column], second[rises][a1], tolerance) << name << " A1=" << a1;
        EXPECT_GT(slower - faster, tolerance) << name << ": the side states are too close to tell apart";
        EXPECT_GT(std::fabs(cases[rises][1 - slow]->delay[row][column] - slower), tolerance) << name;

        // Pick the slowest with the side states in both orders
        for (bool reversed : {false, true}) {
            GroupResult ordered = *group;
            if (reversed)
                std::reverse(ordered.cases.begin(), ordered.cases.end());
            Table2D delay, transition;
            slowestTables(result, ordered, !rises, delay, transition);
            EXPECT_DOUBLE_EQ(delay.values[row][column], written) << name << (reversed ? " reversed" : "");
            EXPECT_DOUBLE_EQ(delay.values[row][column], cases[rises][slow]->delay[row][column]) << name;
            EXPECT_DOUBLE_EQ(transition.values[row][column], cases[rises][slow]->transition[row][column]) << name;
        }
    }
}
