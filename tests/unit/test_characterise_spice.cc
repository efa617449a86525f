// Characterisation against second simulations
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>

#include "characterise/characterise.h"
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
