// Cell lists and parts of the sign-off configurations
#include <toml++/toml.hpp>

#include <algorithm>
#include <filesystem>
#include <set>

#include "common/project.h"
#include "support.h"

using namespace idle;

namespace {

// Full cell names under [library] cells of a sign-off include
std::vector<std::string> signoffCells(const std::string& path)
{
    toml::table table = toml::parse_file(path);
    std::vector<std::string> cells;
    const toml::array* list = table["library"]["cells"].as_array();
    if (!list)
        throw FlowError(path + ": no [library] cells list");
    for (const auto& item : *list)
        cells.push_back(item.value<std::string>().value_or("?"));
    return cells;
}

// The files that a configuration includes
std::set<std::string> includes(const std::string& path)
{
    toml::table table = toml::parse_file(path);
    std::set<std::string> found;
    const toml::array* list = table["include"].as_array();
    if (!list)
        throw FlowError(path + ": include is no list");
    for (const auto& item : *list)
        found.insert(item.value<std::string>().value_or("?"));
    return found;
}

std::vector<std::string> fullNames(const std::string& library, const std::vector<std::string>& cells)
{
    std::vector<std::string> names;
    for (const std::string& cell : cells)
        names.push_back(fullCellName(library, cell));
    return names;
}

}  // namespace

// The sign-off can't read config/cells.toml, so each library's list stands in signoff/cells/LIB.toml, and the
// CI sample's in signoff/cells/ci_LIB.toml
TEST(CellLists, SignoffListsHoldTheProjectCells)
{
    Project project = loadProject("config/cells.toml");
    for (const LibraryInfo& library : project.libraries) {
        std::string path = "signoff/cells/" + library.name + ".toml";
        std::printf("  %s\n", path.c_str());
        EXPECT_EQ(signoffCells(path), fullNames(library.name, project.cells))
            << path << " differs from the cells of config/cells.toml";

        std::string sample = "signoff/cells/ci_" + library.name + ".toml";
        std::printf("  %s\n", sample.c_str());
        EXPECT_EQ(signoffCells(sample), fullNames(library.name, project.sampleCells))
            << sample << " differs from the sample_cells of config/cells.toml";
    }
}

// Every configuration takes its cells from the one list of its library and run
TEST(CellLists, EveryConfigurationIncludesItsLibraryList)
{
    for (const auto& [config, cells] : std::vector<std::pair<std::string, std::string>>{
             {"hdll", "sky130_fd_sc_hdll"}, {"hdll_aged", "sky130_fd_sc_hdll"}, {"hd", "sky130_fd_sc_hd"},
             {"hd_aged", "sky130_fd_sc_hd"}, {"ci_hdll", "ci_sky130_fd_sc_hdll"}, {"ci_hdll_aged", "ci_sky130_fd_sc_hdll"},
             {"ci_hd", "ci_sky130_fd_sc_hd"}}) {
        std::string path = "signoff/" + config + ".toml";
        std::printf("  %s takes signoff/cells/%s.toml\n", path.c_str(), cells.c_str());
        EXPECT_EQ(includes(path).count("signoff/cells/" + cells + ".toml"), 1u) << path;
        toml::table table = toml::parse_file(path);
        EXPECT_FALSE(table["library"]["cells"]) << path << " lists cells of its own";
    }
}

// A sample configuration includes only parts that its full configuration includes too, and no top-level
// configuration holds a limit, fault or bench of its own, so the sample is judged by the full one's rules
TEST(SignoffParts, TheSampleTakesTheFullConfigurationsParts)
{
    Project project = loadProject("config/cells.toml");
    std::string analog = project.sampleAnalogLibrary.substr(project.sampleAnalogLibrary.rfind('_') + 1);
    for (const auto& [sample, full] : std::vector<std::pair<std::string, std::string>>{
             {"ci_hdll", "hdll"}, {"ci_hd", "hd"}, {"ci_" + analog + "_aged", analog + "_aged"},
             {"ci_device_tables", "device_tables"}}) {
        std::string path = "signoff/" + sample + ".toml";
        std::set<std::string> parts = includes(path), fullParts = includes("signoff/" + full + ".toml");
        for (const std::string& part : parts)
            if (part.find("signoff/cells/") != 0) {
                std::printf("  %s: %s\n", path.c_str(), part.c_str());
                EXPECT_EQ(fullParts.count(part), 1u) << part << " of " << path << " is not in signoff/" << full << ".toml";
            }
        EXPECT_GT(parts.size(), 1u) << path;
    }

    // Faults, benches and spec rows stand in the parts alone
    for (const auto& entry : std::filesystem::directory_iterator("signoff")) {
        if (entry.path().extension() != ".toml")
            continue;
        toml::table table = toml::parse_file(entry.path().string());
        for (const char* key : {"fault", "bench", "spec", "limits"})
            EXPECT_FALSE(table[key]) << entry.path() << " holds " << key << " of its own";
    }
}

// The sample's aged corner and device tables follow sample_analog_library and sample_workload
TEST(SignoffParts, TheSampleFollowsTheProjectsAnalogLibraryAndWorkload)
{
    Project project = loadProject("config/cells.toml");
    std::string analog = project.sampleAnalogLibrary.substr(project.sampleAnalogLibrary.rfind('_') + 1);
    std::string aged = "signoff/ci_" + analog + "_aged.toml";
    std::printf("  %s takes the %s workload; the faults run there\n", aged.c_str(), project.sampleWorkload.c_str());
    std::set<std::string> parts = includes(aged);
    EXPECT_EQ(parts.count("signoff/parts/" + project.sampleWorkload + "_10y.toml"), 1u);
    EXPECT_EQ(parts.count("signoff/parts/faults.toml"), 1u);
    EXPECT_EQ(parts.count("signoff/parts/" + project.sampleAnalogLibrary + ".toml"), 1u);

    // Only the analog library has an aged sample
    for (const LibraryInfo& library : project.libraries) {
        std::string name = library.name.substr(library.name.rfind('_') + 1);
        EXPECT_EQ(std::filesystem::exists("signoff/ci_" + name + "_aged.toml"), library.name == project.sampleAnalogLibrary)
            << library.name;
    }

    toml::table devices = toml::parse_file("signoff/ci_device_tables.toml");
    std::printf("  signoff/ci_device_tables.toml plays back %s\n",
                devices["vars"]["libraries"].value<std::string>().value_or("?").c_str());
    EXPECT_EQ(devices["vars"]["libraries"].value<std::string>().value_or(""), project.sampleAnalogLibrary);
    EXPECT_EQ(devices["vars"]["build"].value<std::string>().value_or(""), "build/ci");
    EXPECT_EQ(includes("signoff/ci_device_tables.toml").count("signoff/parts/device_tables_" + analog + ".toml"), 1u);
}
