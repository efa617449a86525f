// Cell lists of the sign-off configurations
#include <toml++/toml.hpp>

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

}  // namespace

// The sign-off can't read config/cells.toml, so each library's list stands in signoff/cells/LIB.toml
TEST(CellLists, SignoffListsHoldTheProjectCells)
{
    Project project = loadProject("config/cells.toml");
    for (const LibraryInfo& library : project.libraries) {
        std::string path = "signoff/cells/" + library.name + ".toml";
        std::printf("  %s\n", path.c_str());
        std::vector<std::string> wanted;
        for (const std::string& cell : project.cells)
            wanted.push_back(fullCellName(library.name, cell));
        EXPECT_EQ(signoffCells(path), wanted) << path << " differs from the cells of config/cells.toml";
    }
}

// Every fresh and aged configuration takes its cells from the one include of its library
TEST(CellLists, EveryConfigurationIncludesItsLibraryList)
{
    for (const auto& [config, library] : std::vector<std::pair<std::string, std::string>>{
             {"hdll", "sky130_fd_sc_hdll"}, {"hdll_aged", "sky130_fd_sc_hdll"},
             {"hd", "sky130_fd_sc_hd"}, {"hd_aged", "sky130_fd_sc_hd"}}) {
        std::string path = "signoff/" + config + ".toml";
        toml::table table = toml::parse_file(path);
        EXPECT_EQ(table["include"].value<std::string>().value_or(""), "signoff/cells/" + library + ".toml") << path;
        EXPECT_FALSE(table["library"]["cells"]) << path << " lists cells of its own";
    }
}
