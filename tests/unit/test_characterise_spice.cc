// Characterisation against second simulations
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <set>
#include <string>
#include <vector>

#include "cell_bench.h"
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

// Find the timing group of one related pin
const GroupResult& findGroup(const CellResult& result, const std::string& relatedPin)
{
    auto group = std::find_if(result.groups.begin(), result.groups.end(),
                              [&](const GroupResult& entry) { return entry.relatedPin == relatedPin; });
    if (group == result.groups.end())
        throw FlowError(result.cell + " has no timing group of " + relatedPin);
    return *group;
}

// Take the assembled arc of one related pin to Y
TimingArc assembledArc(const CellResult& result, const std::string& library, const std::string& relatedPin)
{
    CellModel model = cellModel(result, kit(library).cell(result.cell), 0);
    for (const PinModel& pin : model.pins)
        for (const TimingArc& arc : pin.arcs)
            if (pin.name == "Y" && arc.relatedPin == relatedPin)
                return arc;
    throw FlowError(result.cell + " has no arc of " + relatedPin + " to Y");
}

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
// low or high, after each history and written between the two, checked at one grid point against a
// simulation of each state and history on its own
TEST(CharacteriseSpice, TableHoldsTheSlowestSideStateBySecondSimulation)
{
    CellBench mux("sky130_fd_sc_hd", "mux2i_1");
    std::printf("characterising hd mux2i_1 on a 2 by 2 grid in %s\n", mux.folder.c_str());
    std::fflush(stdout);
    CellResult result = mux.characterise(mux.root + "/tests/cases/characterise/mux2i_1_grids.toml");

    // Find the kit's A0 group: no condition, and S low with A1 either way for each edge
    const GroupResult& group = findGroup(result, "A0");
    EXPECT_EQ(group.sense, "negative_unate");
    EXPECT_EQ(group.when, "");
    ASSERT_EQ(group.cases.size(), 4u);
    const CaseResult* cases[2][2] = {};  // [A0 rises][A1]
    for (const CaseResult& caseResult : group.cases) {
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
    TimingArc arc = assembledArc(result, "sky130_fd_sc_hd", "A0");

    // Simulate each side state on its own at the slower slew and the lighter load
    const size_t row = 1, column = 0;
    double slew = result.slews[row], load = result.loads[column];
    std::printf("second simulations at slew %g ns and load %g pF\n", slew, load);
    std::fflush(stdout);
    std::vector<ArcCase> hand;
    for (int rises : {0, 1})
        for (int a1 : {0, 1})
            hand.push_back(cases[rises][a1]->arcCase);
    std::vector<double> delays = mux.secondDelays(hand, slew, load);
    std::vector<double> restedDelays = mux.secondDelays(hand, slew, load, true);
    double second[2][2][2];  // [at rest][A0 rises][A1]
    for (int rested : {0, 1})
        for (int k = 0; k < 4; ++k)
            second[rested][k / 2][k % 2] = (rested ? restedDelays : delays)[k];

    for (int rises : {1, 0}) {
        const Table2D& table = rises ? arc.cellFall : arc.cellRise;
        const char* name = rises ? "cell_fall" : "cell_rise";
        double written = table.values[row][column];
        int slow[2];
        double slower[2];
        for (int rested : {0, 1}) {
            slow[rested] = second[rested][rises][1] > second[rested][rises][0] ? 1 : 0;
            slower[rested] = second[rested][rises][slow[rested]];
            std::printf("A0 %s%s: second runs A1=0 %.2f ps, A1=1 %.2f ps; characterised A1=0 %.2f ps, A1=1 %.2f ps\n",
                        rises ? "rising" : "falling", rested ? " at rest" : " after the recent edge",
                        second[rested][rises][0] * 1e3, second[rested][rises][1] * 1e3,
                        (rested ? cases[rises][0]->restedDelay : cases[rises][0]->delay)[row][column] * 1e3,
                        (rested ? cases[rises][1]->restedDelay : cases[rises][1]->delay)[row][column] * 1e3);
        }
        double expected = balanceHistories(slower[0], slower[1]).value;
        double tolerance = 0.01 * expected;
        std::printf("%s %.2f ps against %.2f ps between the slower states' %.2f and %.2f ps, tolerance %.2f ps\n", name,
                    written * 1e3, expected * 1e3, slower[0] * 1e3, slower[1] * 1e3, tolerance * 1e3);

        // Hold the table between the slower states, each case to its own runs, and keep the faster one out of reach
        EXPECT_NEAR(written, expected, tolerance) << name;
        for (int a1 : {0, 1}) {
            EXPECT_NEAR(cases[rises][a1]->delay[row][column], second[0][rises][a1], 0.01 * second[0][rises][a1])
                << name << " A1=" << a1;
            EXPECT_NEAR(cases[rises][a1]->restedDelay[row][column], second[1][rises][a1], 0.01 * second[1][rises][a1])
                << name << " A1=" << a1 << " at rest";
        }
        double faster = second[0][rises][1 - slow[0]];
        EXPECT_GT(slower[0] - faster, tolerance) << name << ": the side states are too close to tell apart";
        EXPECT_GT(std::fabs(cases[rises][1 - slow[0]]->delay[row][column] - slower[0]), tolerance) << name;

        // Pick the slowest with the side states in both orders
        const CaseResult* recent = cases[rises][slow[0]];
        const CaseResult* rested = cases[rises][slow[1]];
        for (bool reversed : {false, true}) {
            GroupResult ordered = group;
            if (reversed)
                std::reverse(ordered.cases.begin(), ordered.cases.end());
            Table2D delay, transition;
            slowestTables(result, ordered, !rises, delay, transition);
            EXPECT_DOUBLE_EQ(delay.values[row][column], written) << name << (reversed ? " reversed" : "");
            EXPECT_DOUBLE_EQ(delay.values[row][column],
                             balanceHistories(recent->delay[row][column], rested->restedDelay[row][column]).value)
                << name;
            EXPECT_DOUBLE_EQ(transition.values[row][column],
                             balanceHistories(recent->transition[row][column], rested->restedTransition[row][column]).value)
                << name;
        }
    }
}

// hd o22ai_1 A1 rising to Y falling: the kit's A1 group has no condition, so A2 stays low and B1, B2 take the three
// states that let Y fall. The table must hold the slowest of them after each history, written between the two, at
// the fastest slew and lightest load and at the slowest slew and heaviest load of the kit's grid, whichever state
// that is.
TEST(CharacteriseSpice, O22aiA1TableHoldsTheSlowestSideStateAtTheGridCorners)
{
    CellBench o22ai("sky130_fd_sc_hd", "o22ai_1");
    KitGrid kitGrid = kit("sky130_fd_sc_hd").cell(o22ai.cell.name).timingGrid();
    auto [fastest, slowest] = std::minmax_element(kitGrid.slews.begin(), kitGrid.slews.end());
    auto [lightest, heaviest] = std::minmax_element(kitGrid.loads.begin(), kitGrid.loads.end());
    IndexGrid corners{{*fastest, *slowest}, {*lightest, *heaviest}};
    std::printf("characterising hd o22ai_1 at slews %g and %g ns and loads %g and %g pF of the kit grid in %s\n",
                *fastest, *slowest, *lightest, *heaviest, o22ai.folder.c_str());
    std::fflush(stdout);
    CellResult result = o22ai.characterise(o22ai.gridFile(corners));
    ASSERT_EQ(result.slews, corners.slews);
    ASSERT_EQ(result.loads, corners.loads);

    // Find the three rising cases of the kit's A1 group
    const GroupResult& group = findGroup(result, "A1");
    EXPECT_EQ(group.sense, "negative_unate");
    EXPECT_EQ(group.when, "");
    std::vector<const CaseResult*> rising;
    std::set<std::pair<bool, bool>> bStates;
    for (const CaseResult& caseResult : group.cases) {
        const ArcCase& arcCase = caseResult.arcCase;
        if (!arcCase.inputRises)
            continue;
        EXPECT_FALSE(arcCase.outputRises) << arcCase.when;
        EXPECT_FALSE(arcCase.sideState.at("A2")) << arcCase.when;
        bStates.insert({arcCase.sideState.at("B1"), arcCase.sideState.at("B2")});
        rising.push_back(&caseResult);
    }
    ASSERT_EQ(rising.size(), 3u);
    EXPECT_EQ(bStates, (std::set<std::pair<bool, bool>>{{false, true}, {true, false}, {true, true}}));

    // Name the slowest side state at each corner and hold the written cell_fall to it
    TimingArc arc = assembledArc(result, "sky130_fd_sc_hd", "A1");
    struct Corner {
        const char* name;
        size_t row, column;
    };
    const Corner points[2] = {{"fastest slew, lightest load", 0, 0}, {"slowest slew, heaviest load", 1, 1}};
    const CaseResult* winners[2][2] = {};  // [corner][at rest]
    for (int k : {0, 1}) {
        const Corner& point = points[k];
        std::printf("A1 rising at the %s (%g ns, %g pF):\n", point.name, result.slews[point.row], result.loads[point.column]);
        double slowestDelay[2] = {};
        for (int rested : {0, 1}) {
            for (const CaseResult* caseResult : rising) {
                double delay = (rested ? caseResult->restedDelay : caseResult->delay)[point.row][point.column];
                std::printf("  when %s%s: %.2f ps\n", caseResult->arcCase.when.c_str(), rested ? " at rest" : "", delay * 1e3);
                if (!winners[k][rested] || delay > slowestDelay[rested]) {
                    winners[k][rested] = caseResult;
                    slowestDelay[rested] = delay;
                }
            }
        }
        double expected = balanceHistories(slowestDelay[0], slowestDelay[1]).value;
        double written = arc.cellFall.values[point.row][point.column];
        std::printf("  slowest when %s at %.2f ps, at rest when %s at %.2f ps; cell_fall %.2f ps\n",
                    winners[k][0]->arcCase.when.c_str(), slowestDelay[0] * 1e3, winners[k][1]->arcCase.when.c_str(),
                    slowestDelay[1] * 1e3, written * 1e3);
        EXPECT_DOUBLE_EQ(written, expected) << point.name;
        EXPECT_DOUBLE_EQ(arc.fallTransition.values[point.row][point.column],
                         balanceHistories(winners[k][0]->transition[point.row][point.column],
                                          winners[k][1]->restedTransition[point.row][point.column])
                             .value)
            << point.name;
    }
    if (winners[0][0] != winners[1][0])
        std::printf("the corners pick different side states: %s at the %s, %s at the %s\n",
                    winners[0][0]->arcCase.when.c_str(), points[0].name, winners[1][0]->arcCase.when.c_str(), points[1].name);
    else
        std::printf("both corners pick the side state %s\n", winners[0][0]->arcCase.when.c_str());

    // Simulate each side state on its own at the fastest slew and lightest load, after each history
    const Corner& point = points[0];
    std::printf("second simulations at the %s\n", point.name);
    std::fflush(stdout);
    std::vector<ArcCase> hand;
    for (const CaseResult* caseResult : rising)
        hand.push_back(caseResult->arcCase);
    double slowestSecond[2] = {};
    for (int rested : {0, 1}) {
        std::vector<double> second = o22ai.secondDelays(hand, result.slews[point.row], result.loads[point.column], rested);
        slowestSecond[rested] = *std::max_element(second.begin(), second.end());
        for (size_t k = 0; k < rising.size(); ++k) {
            double characterised = (rested ? rising[k]->restedDelay : rising[k]->delay)[point.row][point.column];
            double tolerance = std::max(0.01 * second[k], 0.001);
            std::printf("  when %s%s: second run %.2f ps, characterised %.2f ps, tolerance %.2f ps\n",
                        rising[k]->arcCase.when.c_str(), rested ? " at rest" : "", second[k] * 1e3, characterised * 1e3,
                        tolerance * 1e3);
            EXPECT_NEAR(characterised, second[k], tolerance) << rising[k]->arcCase.when << (rested ? " at rest" : "");
        }
    }
    double written = arc.cellFall.values[point.row][point.column];
    double expected = balanceHistories(slowestSecond[0], slowestSecond[1]).value;
    std::printf("  cell_fall %.2f ps against %.2f ps between the slowest second runs %.2f and %.2f ps\n", written * 1e3,
                expected * 1e3, slowestSecond[0] * 1e3, slowestSecond[1] * 1e3);
    EXPECT_NEAR(written, expected, std::max(0.01 * expected, 0.001));
}

// The characterisation log gives the inner nodes that the precondition run found before each measured edge.
// hd a21oi_2 A2 rising with A1 high and B1 low: A2 fell a workload period earlier and Y rose, so the node between
// the A1 and A2 nfets charged through the A1 nfet towards a threshold below Y, and was left floating there. A hand-set
// run of that edge must leave it at the logged level.
TEST(CharacteriseSpice, LoggedStackNodeOfA21oiBySecondSimulation)
{
    CellBench a21oi("sky130_fd_sc_hd", "a21oi_2");
    const std::string net = "a_114_47#";
    KitGrid kitGrid = kit("sky130_fd_sc_hd").cell(a21oi.cell.name).timingGrid();
    std::sort(kitGrid.slews.begin(), kitGrid.slews.end());
    std::sort(kitGrid.loads.begin(), kitGrid.loads.end());
    IndexGrid quick{{kitGrid.slews[0], kitGrid.slews[1]}, {kitGrid.loads[0], kitGrid.loads[1]}};
    std::printf("characterising hd a21oi_2 on the kit grid's two fastest slews and two lightest loads in %s; "
                "its log follows once it ends\n", a21oi.folder.c_str());
    std::fflush(stdout);

    // Keep the characterisation's log and print it afterwards
    testing::internal::CaptureStdout();
    CellResult result;
    try {
        result = a21oi.characterise(a21oi.gridFile(quick));
    } catch (...) {
        std::fputs(testing::internal::GetCapturedStdout().c_str(), stdout);
        throw;
    }
    std::string log = testing::internal::GetCapturedStdout();
    std::fputs(log.c_str(), stdout);

    // Find the case and its line: the cell, the case, then NET=V for every inner net
    const ArcCase* arcCase = nullptr;
    size_t caseCount = 0;
    for (const GroupResult& group : result.groups)
        for (const CaseResult& caseResult : group.cases) {
            const ArcCase& entry = caseResult.arcCase;
            ++caseCount;
            if (entry.relatedPin == "A2" && entry.inputRises && entry.sideState.at("A1") && !entry.sideState.at("B1"))
                arcCase = &entry;
        }
    ASSERT_NE(arcCase, nullptr);
    size_t lineCount = 0;
    double logged = NAN;
    for (const std::string& line : split(log, '\n')) {
        std::vector<std::string> words = splitWords(line);
        if (words.size() < 4 || words[0] != a21oi.cell.name || words[2] != "inner" || words[3] != "nodes")
            continue;
        ++lineCount;
        if (words[1] != caseFolderName(*arcCase))
            continue;
        for (size_t k = 4; k < words.size(); ++k)
            if (startsWith(words[k], net + "="))
                logged = parseNumber(words[k].substr(net.size() + 1), net);
    }
    EXPECT_EQ(lineCount, caseCount) << "one line of inner nodes a case";
    ASSERT_FALSE(std::isnan(logged)) << "no " << net << " of " << caseFolderName(*arcCase) << " in the log";

    // Apply A2's previous edge by hand and read the node where the measured edge would start
    std::printf("second simulation of %s in %s\n", net.c_str(), caseFolderName(*arcCase).c_str());
    std::fflush(stdout);
    double hand = a21oi.innerVoltage(*arcCase, net, quick.loads[0]);
    std::printf("%s before A2 rises with A1 high and B1 low: logged %.3f V, second run %.4f V\n", net.c_str(), logged, hand);
    EXPECT_NEAR(logged, hand, 0.003);

    // Keep the node off both rails, where the previous edge matters
    EXPECT_GT(hand, 0.1);
    EXPECT_LT(hand, a21oi.project.vdd - 0.1);
}
