// FET-only model loads against the whole model section
#include <gtest/gtest.h>

#include <chrono>
#include <cstdio>
#include <filesystem>

#include "characterise/characterise.h"
#include "common/project.h"
#include "common/text.h"
#include "devices/playback.h"
#include "netlist/netlist.h"
#include "spice/deck.h"
#include "spice/runs.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

namespace {

Project kitProject()
{
    return loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
}

// The whole section, as the decks loaded it before
std::string wholeSection(const Project& project)
{
    return ".lib \"" + deckPath(project.models) + "\" " + project.modelSection;
}

// Every echoed line of a log that starts with one of the tags
std::string echoed(const std::string& log, const std::vector<std::string>& tags)
{
    std::string kept;
    for (const std::string& line : split(log, '\n'))
        for (const std::string& tag : tags)
            if (startsWith(line, tag + " "))
                kept += line + "\n";
    return kept;
}

}  // namespace

// hdll inv_8 (m=8) on one grid point: every run of the cell, once with the whole section and once with
// the FET models alone, must give the same result file byte for byte
TEST(ModelLoad, CharacterisationEqualsTheWholeSection)
{
    Project project = kitProject();
    std::string folder = scratchFolder("idle-stress-model-load");
    CellNetlist cell = readKitCell(project.library("sky130_fd_sc_hdll"), "sky130_fd_sc_hdll__inv_8");

    CharacteriseSetup setup;
    setup.cell = cell.name;
    setup.corner = project.corner;
    setup.netlist = writeScratch(folder, "inv_8.sp", spiceText(cell));
    setup.ports = cell.ports;
    setup.inputs = {"A"};
    setup.outputs.emplace("Y", Function::parse("!A"));
    setup.vdd = project.vdd;
    setup.temperature = project.temperature;
    setup.slews = {0.1};
    setup.loads = {0.01};
    setup.options = std::string(PROJECT_ROOT) + "/" + optionsDeck;
    setup.runFolder = folder + "/runs";
    setup.settle = 10e-9;
    setup.previousRamp = 100e-12;

    // Characterise with each form into the same run folders, so that the files may be compared whole
    std::map<std::string, std::string> results;
    for (const auto& [form, lines] : {std::pair<std::string, std::string>{"whole section", wholeSection(project)},
                                      {"FET models", projectModels(project, setup.temperature).lines}}) {
        setup.models = lines;
        auto start = std::chrono::steady_clock::now();
        CellResult result = characteriseCell(setup, defaultWorkers());
        writeCellResult(folder + "/result.json", result);
        results[form] = readFile(folder + "/result.json");
        std::printf("hdll inv_8 with the %s: %zu bytes of results in %.1f s\n", form.c_str(), results[form].size(),
                    std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    }
    EXPECT_FALSE(results["FET models"].empty());
    EXPECT_EQ(results["FET models"], results["whole section"]);
    std::filesystem::remove_all(folder);
}

// One bias point of each of the four device types, in the playback deck at the stress condition
TEST(ModelLoad, PlaybackPointEqualsTheWholeSection)
{
    Project project = kitProject();
    std::string folder = scratchFolder("idle-stress-model-load");

    // The device types of inv_8 in both kits are the project's four
    std::vector<CellNetlist> cells;
    for (const LibraryInfo& library : project.libraries)
        cells.push_back(readKitCell(library, fullCellName(library.name, "inv_8")));
    std::vector<DeviceType> types = collectDeviceTypes(cells);
    ASSERT_EQ(types.size(), 4u);

    std::vector<SpiceJob> jobs;
    for (const DeviceType& type : types) {
        DeviceTable table;
        table.device = type.key;
        table.model = type.model;
        table.polarity = type.pfet ? "pfet" : "nfet";
        for (const auto& [key, value] : type.parameters)
            table.parameters += (table.parameters.empty() ? "" : " ") + key + "=" + value;
        table.condition = "stress_125C_1v80";
        table.temperature = 125;
        table.vdd = 1.8;
        table.body = type.pfet ? 1.8 : 0;

        // An on device in its linear region, where every capacitance counts
        BiasPoint point = type.pfet ? BiasPoint{0.3, 0.4, 1.6, false} : BiasPoint{1.5, 1.4, 0.2, false};
        for (const auto& [form, lines] : {std::pair<std::string, std::string>{"whole", wholeSection(project)},
                                          {"fet", projectModels(project, 125).lines}}) {
            PlaybackModels models;
            models.lines = lines;
            models.options = std::string(PROJECT_ROOT) + "/" + optionsDeck;
            jobs.push_back({folder + "/" + type.key + "." + form, playbackDeck(table, {point}, models),
                            "playback point of " + type.key + " with the " + form + " models"});
        }
    }
    std::printf("eight playback runs, four with the whole section, in %s\n", folder.c_str());
    std::vector<std::string> logs = runSpiceJobs(jobs, defaultWorkers());

    for (size_t k = 0; k < types.size(); ++k) {
        std::string whole = echoed(logs[2 * k], {"current", "capacitance"});
        std::string fet = echoed(logs[2 * k + 1], {"current", "capacitance"});
        std::printf("%s:\n%s", types[k].key.c_str(), fet.c_str());
        EXPECT_EQ(split(fet, '\n').size(), 3u) << types[k].key << " echoed " << fet;
        EXPECT_EQ(fet, whole) << types[k].key;
    }
    std::filesystem::remove_all(folder);
}
