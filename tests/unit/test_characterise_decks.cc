// Characterisation decks against committed text
#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>

#include "characterise/characterise.h"
#include "common/text.h"
#include "spice/deck.h"
#include "support.h"

using namespace idle;

namespace {

// A three-input nand with two inner nets, on a two-by-two grid
CharacteriseSetup nandSetup()
{
    CharacteriseSetup setup;
    setup.cell = "nokit__nand3_1";
    setup.corner = "tt_025C_1v80";
    setup.netlist = "tests/cases/decks/nokit__nand3_1.sp";
    setup.ports = {"A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"};
    setup.inputs = {"A", "B", "C"};
    setup.outputs.emplace("Y", Function::parse("(!A) | (!B) | (!C)"));
    setup.vdd = 1.8;
    setup.temperature = 25;
    setup.thresholds.slewDerate = 0.75;
    setup.slews = {0.01, 0.5};
    setup.loads = {0.0005, 0.02};
    setup.models = modelLines("tests/cases/spice/models.lib", "tt", {"continuous/parameters_*", "continuous/models_fet.spice"});
    setup.options = "decks/options.spice";
    setup.runFolder = "build/runs/decks";
    setup.innerNets = {"n1", "n2"};
    setup.settle = 10e-9;
    setup.previousRamp = 100e-12;
    return setup;
}

// Every deck of the setup, by the file name that holds its committed text
std::map<std::string, std::string> decks()
{
    CharacteriseSetup setup = nandSetup();
    std::vector<ArcCase> cases;
    for (const ArcGroup& group : arcGroups(setup))
        cases.insert(cases.end(), group.cases.begin(), group.cases.end());
    std::vector<GridPoint> points;
    for (double slew : setup.slews)
        for (double load : setup.loads)
            points.push_back({slew, load});

    std::map<std::string, std::string> texts;
    texts["delay.sp"] = delayDeck(setup, cases.back(), points, {{"n1", 0.61}, {"n2", 0.23}});
    texts["precondition.sp"] = preconditionDeck(setup, cases);
    texts["capacitance.sp"] = capacitanceDeck(setup, cases, setup.slews.front(), setup.loads.front());
    texts["leakage.sp"] = leakageDeck(setup);

    // Keep the checkout's own folder out of the text
    std::string root = std::filesystem::current_path().string() + "/";
    for (auto& [name, text] : texts) {
        std::string relative;
        size_t position = 0, found;
        while ((found = text.find(root, position)) != std::string::npos) {
            relative += text.substr(position, found - position) + "{root}/";
            position = found + root.size();
        }
        texts[name] = relative + text.substr(position);
    }
    return texts;
}

}  // namespace

// The decks must stay byte for byte as committed. IDLE_STRESS_WRITE_DECKS=1 rewrites the committed
// files, which is how they were made; do that only for a change that is meant to alter a deck.
TEST(CharacteriseDecks, TextEqualsTheCommittedDecks)
{
    std::string folder = std::string(PROJECT_ROOT) + "/tests/cases/decks/";
    bool rewrite = std::getenv("IDLE_STRESS_WRITE_DECKS") != nullptr;
    for (const auto& [name, text] : decks()) {
        std::printf("deck %s: %zu bytes\n", name.c_str(), text.size());
        if (rewrite)
            writeFile(folder + name, text);
        EXPECT_EQ(text, readFile(folder + name)) << name << " differs from " << folder << name;
    }
}
