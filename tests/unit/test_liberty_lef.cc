// LEF area tests
#include <gtest/gtest.h>

#include <iostream>

#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "liberty/lef.h"
#include "liberty/reader.h"

namespace {

std::string casePath(const std::string& name)
{
    return std::string(PROJECT_ROOT) + "/tests/cases/liberty/" + name;
}

void expectFailure(const std::string& macro, const std::string& words)
{
    try {
        idle::macroArea(casePath("small.lef"), macro);
        ADD_FAILURE() << macro << " was read without an error";
    } catch (const idle::FlowError& error) {
        std::string message = error.what();
        EXPECT_NE(message.find(macro), std::string::npos) << message;
        EXPECT_NE(message.find(words), std::string::npos) << message;
    }
}

}  // namespace

TEST(LibertyLef, SizeOfSmallMacros)
{
    // 1.38 x 2.72 and 1.84 x 2.0, with the SITE size ahead of them ignored
    std::map<std::string, double> areas = idle::macroAreas(casePath("small.lef"), {"small__inv_2", "small__nand2_1"});
    EXPECT_NEAR(areas.at("small__inv_2"), 3.7536, 1e-12);
    EXPECT_NEAR(areas.at("small__nand2_1"), 3.68, 1e-12);
}

TEST(LibertyLef, GarbledMacrosFailNamingTheMacro)
{
    expectFailure("nokit__inv_2", "no MACRO");
    expectFailure("small__nosize_1", "has no SIZE");
    expectFailure("small__badsize_1", "is not 'SIZE width BY height ;'");
    expectFailure("small__twice_1", "defined twice");
    expectFailure("small__unclosed_1", "has no END");
    EXPECT_THROW(idle::macroArea(casePath("no_such.lef"), "small__inv_2"), idle::FlowError);
}

TEST(LibertyLef, ZeroWidthIsRefused)
{
    expectFailure("small__zerowidth_1", "SIZE of small__zerowidth_1 is not positive");
}

// The kit LEF and the kit Liberty are separate views of the same cell, so their areas must agree.
TEST(LibertyLef, KitAreasAgreeWithKitLiberty)
{
    idle::Project project = idle::loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    for (const idle::LibraryInfo& library : project.libraries) {
        std::vector<std::string> names;
        for (const std::string& cell : project.cells)
            names.push_back(idle::fullCellName(library.name, cell));
        for (const std::string& cell : project.laterCells)
            names.push_back(idle::fullCellName(library.name, cell));

        std::cout << "  reading " << library.lef << " and " << library.liberty << std::endl;
        std::map<std::string, double> areas = idle::macroAreas(library.lef, names);
        idle::LibertyGroup liberty = idle::readLiberty(library.liberty);
        for (const std::string& name : names) {
            const idle::LibertyGroup* cell = liberty.group("cell", name);
            ASSERT_NE(cell, nullptr) << name;
            double stated = idle::parseNumber(cell->simple("area")->value, name);
            EXPECT_NEAR(areas.at(name), stated, 1e-6 * stated) << name;
            std::cout << "  " << name << ": " << areas.at(name) << " um2\n";
        }

        EXPECT_THROW(idle::macroArea(library.lef, "nokit__inv_8"), idle::FlowError);
    }
}
