// Cases from the reviews of the plan
#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>

#include "characterise/characterise.h"
#include "common/project.h"
#include "common/text.h"
#include "netlist/netlist.h"
#include "spice/deck.h"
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
                                    {{"models", project.models},
                                     {"section", project.modelSection},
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
