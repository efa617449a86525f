// Cases from the reviews of the plan
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>

#include "characterise/characterise.h"
#include "common/project.h"
#include "common/text.h"
#include "netlist/netlist.h"
#include "spice/deck.h"
#include "spice/echo.h"
#include "spice/runs.h"
#include "support.h"

using namespace idle;

// Second review, case S1: the stress of a stacked nfet depends on the temperature at which the
// workload is simulated. The digital golden of today assumes the source at ground, so this case
// stands on signoff/pending as spec:stress_conditions until the solver runs at the mission's conditions.
TEST(ReviewCases, StackNodesDrainAtMissionTemperature)
{
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    std::string folder = support::scratchFolder("idle-stress-review");
    CellNetlist cell = readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__nand3_1");
    std::string netlist = support::writeScratch(folder, "nand3_1.sp", spiceText(cell));

    std::string deck = fillTemplate(readFile(std::string(PROJECT_ROOT) + "/tests/cases/review/stack_drift.spice"),
                                    {{"models", projectModels(project, 25).lines},
                                     {"netlist", netlist},
                                     {"options", std::filesystem::absolute("decks/options.spice").string()}});
    auto logs = runSpiceJobs({{folder + "/drift", deck, "nand3_1 stack drift at 25 C and 125 C"}}, 1);

    std::map<std::string, double> stress;
    for (const std::string& line : split(logs[0], '\n')) {
        auto words = splitWords(line);
        if (words.size() >= 15 && words[0] == "stack") {
            stress[words[1]] = parseNumber(words[14], "middle nfet stress");
            std::printf("%s\n", line.c_str());
        }
    }
    ASSERT_EQ(stress.size(), 2u) << "the run printed " << stress.size() << " of 2 temperatures";
    EXPECT_LT(stress["25"], 0.05);
    EXPECT_GT(stress["125"], stress["25"] + 0.2);
    std::filesystem::remove_all(folder);
}

// Device tables, case D1: BSIM4 swaps drain and source where Vds changes sign, so Cgd and Cgs trade
// places there. A table that interpolates across Vd = Vs misses by half the jump.
TEST(ReviewCases, CapacitancesTradePlacesAtVdEqualsVs)
{
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    std::string folder = support::scratchFolder("idle-stress-review");
    std::string deck = "* hd nfet capacitances either side of Vd = Vs\n" + projectModels(project, 125).lines +
                       "\n.include \"" + deckPath(optionsDeck) +
                       "\"\n.temp 125\nVg g 0 1.15\nVd d 0 0.549\nVs s 0 0.55\nVb b 0 0\n"
                       "* one copy excited at the drain, one at the source\n"
                       "Vg1 g1 g 0\nVd1 d1 d 0 ac 1\nVs1 s1 s 0\nX1 d1 g1 s1 b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                       "Vg2 g2 g 0\nVd2 d2 d 0\nVs2 s2 s 0 ac 1\nX2 d2 g2 s2 b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                       ".control\nset num_threads=1\n"
                       "let k = 0\nwhile k < 2\n  alter vd dc = 0.549 + 0.002 * k\n  ac lin 1 1e6 1e6\n"
                       "  let cgd = -imag(i(vg1)) / (2 * pi * 1e6)\n  let cgs = -imag(i(vg2)) / (2 * pi * 1e6)\n"
                       "  echo \"side $&k $&cgd $&cgs\"\n  destroy all\n  let k = k + 1\nend\nquit\n.endc\n.end\n";
    auto logs = runSpiceJobs({{folder + "/swap", deck, "hd nfet at Vds = -1 mV and +1 mV"}}, 1);
    auto lines = readEchoLines(logs[0], "side", 2, 2, folder + "/swap");
    ASSERT_EQ(lines.size(), 2u);
    double below[2] = {lines[0].number(0, "Cgd"), lines[0].number(1, "Cgs")};
    double above[2] = {lines[1].number(0, "Cgd"), lines[1].number(1, "Cgs")};
    std::printf("Vds = -1 mV: Cgd %.4f fF, Cgs %.4f fF\nVds = +1 mV: Cgd %.4f fF, Cgs %.4f fF\n", below[0] * 1e15,
                below[1] * 1e15, above[0] * 1e15, above[1] * 1e15);

    // The pair swaps, and the jump is far beyond the 0.005 fF bound
    EXPECT_GT(std::fabs(above[0] - below[0]), 0.1e-15);
    EXPECT_NEAR(above[0], below[1], 0.01e-15);
    EXPECT_NEAR(above[1], below[0], 0.01e-15);
    std::filesystem::remove_all(folder);
}

// Device tables, case D2: BSIM4's capacitances jump where a junction turns forward, so a table whose
// grid plane does not lie at the body's rail misses by the jump next to it.
TEST(ReviewCases, CapacitanceJumpsWhereAJunctionTurnsForward)
{
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    std::string folder = support::scratchFolder("idle-stress-review");
    std::string deck = "* hd pfet source capacitance either side of the n-well level\n" +
                       projectModels(project, 125).lines + "\n.include \"" + deckPath(optionsDeck) +
                       "\"\n.temp 125\nVg g 0 1.3\nVd d 0 0\nVs s 0 1.799 ac 1\nVb b 0 1.8\n"
                       "X1 d g s b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                       ".control\nset num_threads=1\n"
                       "let k = 0\nwhile k < 2\n  alter vs dc = 1.799 + 0.002 * k\n  ac lin 1 1e6 1e6\n"
                       "  let css = -imag(i(vs)) / (2 * pi * 1e6)\n"
                       "  echo \"side $&k $&css\"\n  destroy all\n  let k = k + 1\nend\nquit\n.endc\n.end\n";
    auto logs = runSpiceJobs({{folder + "/junction", deck, "hd pfet at Vs = 1.799 V and 1.801 V"}}, 1);
    auto lines = readEchoLines(logs[0], "side", 1, 2, folder + "/junction");
    ASSERT_EQ(lines.size(), 2u);
    double reverse = lines[0].number(0, "Css"), forward = lines[1].number(0, "Css");
    std::printf("Vs = 1.799 V: Css %.4f fF\nVs = 1.801 V: Css %.4f fF\n", reverse * 1e15, forward * 1e15);

    // A jump far beyond the 0.005 fF bound within 2 mV
    EXPECT_GT(std::fabs(forward - reverse), 0.05e-15);
    std::filesystem::remove_all(folder);
}
