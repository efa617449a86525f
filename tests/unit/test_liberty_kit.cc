// Kit Liberty facts tests
#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <iostream>
#include <map>
#include <memory>
#include <set>

#include "characterise/arcs.h"
#include "common/error.h"
#include "common/logic.h"
#include "common/project.h"
#include "common/text.h"
#include "liberty/kit.h"
#include "kit_cache.h"

using idle::support::kit;
using idle::support::project;

namespace {

std::string casePath(const std::string& name)
{
    return std::string(PROJECT_ROOT) + "/tests/cases/liberty/" + name;
}

std::vector<double> rawIndex(const idle::LibertyGroup& group, const std::string& index)
{
    const idle::LibertyComplexAttribute* attribute = group.complex(index);
    if (!attribute)
        throw idle::FlowError(group.where() + " has no " + index);
    return idle::parseNumberList(attribute->values.front(), index);
}

const std::vector<std::string> libraries = {"sky130_fd_sc_hdll", "sky130_fd_sc_hd"};

}  // namespace

TEST(LibertyKit, LoadAxisIsEachCellsOwn)
{
    for (const std::string& library : libraries) {
        SCOPED_TRACE(library);
        const idle::KitLibrary& liberty = kit(library);
        std::string invName = idle::fullCellName(library, "inv_8");
        std::string nandName = idle::fullCellName(library, "nand3_1");
        idle::KitGrid inv = liberty.cell(invName).timingGrid();
        idle::KitGrid nand = liberty.cell(nandName).timingGrid();

        // Compare with the kit cell's own first table, read straight from the tree
        const idle::LibertyGroup* cell = liberty.tree().group("cell", invName);
        ASSERT_NE(cell, nullptr);
        const idle::LibertyGroup* timing = cell->group("pin", "Y")->groups("timing").front();
        const idle::LibertyGroup* table = timing->groups("cell_rise").front();
        EXPECT_EQ(inv.loads, rawIndex(*table, "index_2"));
        EXPECT_EQ(inv.slews, rawIndex(*table, "index_1"));

        // The template named by the table holds placeholders, never the grid
        const idle::LibertyGroup* pattern = liberty.tree().group("lu_table_template", table->name());
        ASSERT_NE(pattern, nullptr);
        EXPECT_NE(inv.loads, rawIndex(*pattern, "index_2"));
        EXPECT_NE(inv.slews, rawIndex(*pattern, "index_1"));

        EXPECT_NE(inv.loads, nand.loads);
        EXPECT_GT(inv.loads.back(), 2 * nand.loads.back());
        std::cout << "  " << library << ": last load inv_8 " << inv.loads.back() << " pF, nand3_1 "
                  << nand.loads.back() << " pF\n";

        // Loads lie below the stated max_capacitance within the kit's rounding, in pF
        const idle::KitPin& output = liberty.cell(invName).pin("Y");
        ASSERT_TRUE(output.maxCapacitance.has_value());
        EXPECT_NEAR(inv.loads.back(), *output.maxCapacitance, 1e-5 * *output.maxCapacitance);
        EXPECT_LT(inv.loads.back(), 10.0);
        EXPECT_LT(inv.slews.back(), 10.0);
    }
}

TEST(LibertyKit, SlewDerateAndHeader)
{
    EXPECT_EQ(kit("sky130_fd_sc_hdll").header().slewDerate, 0.75);
    EXPECT_EQ(kit("sky130_fd_sc_hd").header().slewDerate, 1.0);

    for (const std::string& library : libraries) {
        SCOPED_TRACE(library);
        const idle::LibraryHeader& header = kit(library).header();
        EXPECT_EQ(header.operatingConditionsName, project().corner);
        EXPECT_EQ(header.nomVoltage, project().vdd);
        EXPECT_EQ(header.nomTemperature, project().temperature);
        EXPECT_EQ(header.timeUnit, "1ns");
        EXPECT_EQ(header.capacitanceUnit, "1pf");
        EXPECT_EQ(header.leakageUnit, "1nW");
        EXPECT_EQ(header.slewLowerRise, 20);
        EXPECT_EQ(header.slewUpperFall, 80);
        EXPECT_EQ(header.inputThresholdRise, 50);

        // Groups stay out of the attribute lists, and the voltage maps keep kit order
        std::set<std::string> names;
        std::vector<std::string> supplies;
        for (const auto& [name, value] : header.simpleAttributes)
            names.insert(name);
        for (const auto& [name, text] : header.complexAttributes) {
            names.insert(name);
            if (name == "voltage_map")
                supplies.push_back(idle::split(text, ',').front());
        }
        for (const char* group : {"operating_conditions", "lu_table_template", "wire_load", "cell", "type"})
            EXPECT_EQ(names.count(group), 0u) << group;
        for (const char* attribute : {"delay_model", "time_unit", "capacitive_load_unit", "slew_derate_from_library",
                                      "nom_voltage", "default_max_transition", "default_operating_conditions"})
            EXPECT_EQ(names.count(attribute), 1u) << attribute;
        EXPECT_EQ(supplies.front(), library == "sky130_fd_sc_hdll" ? "\"VPWR\"" : "\"VSS\"");

        bool voltageFound = false;
        for (const auto& [name, value] : header.operatingConditions)
            if (name == "voltage")
                voltageFound = idle::parseNumber(value, "voltage") == project().vdd;
        EXPECT_TRUE(voltageFound);
    }
}

TEST(LibertyKit, EveryProjectCellHasArcsOnOneGrid)
{
    std::vector<std::string> cells = project().cells;
    cells.insert(cells.end(), project().laterCells.begin(), project().laterCells.end());
    for (const std::string& library : libraries) {
        for (const std::string& shortName : cells) {
            std::string name = idle::fullCellName(library, shortName);
            SCOPED_TRACE(name);
            idle::KitCell cell = kit(library).cell(name);
            EXPECT_NO_THROW(cell.timingGrid());

            std::vector<std::string> inputs = cell.inputs();
            ASSERT_EQ(cell.outputs().size(), 1u);
            const idle::KitPin& output = cell.pin(cell.outputs().front());
            EXPECT_FALSE(output.function.empty());
            std::set<std::string> related;
            for (const idle::KitArc& arc : output.arcs) {
                related.insert(arc.relatedPin);
                EXPECT_TRUE(arc.sense == "positive_unate" || arc.sense == "negative_unate" ||
                            arc.sense == "non_unate")
                    << arc.sense;
            }
            EXPECT_EQ(related, std::set<std::string>(inputs.begin(), inputs.end()));
            for (const std::string& input : inputs)
                EXPECT_TRUE(cell.pin(input).maxTransition.has_value()) << input;
            std::cout << "  " << name << ": " << output.arcs.size() << " arcs, " << inputs.size() << " inputs\n";
        }
    }
}

TEST(LibertyKit, WrongCellNameFails)
{
    try {
        kit("sky130_fd_sc_hdll").cell("nokit__nand3_1");
        ADD_FAILURE() << "nokit__nand3_1 was found";
    } catch (const idle::FlowError& error) {
        EXPECT_NE(std::string(error.what()).find("nokit__nand3_1"), std::string::npos) << error.what();
    }
    EXPECT_THROW(kit("sky130_fd_sc_hdll").cell("nand3_1"), idle::FlowError);
}

TEST(LibertyKit, SmallKitGridsComeFromTheTables)
{
    idle::KitLibrary liberty(casePath("small_kit.lib"));
    idle::KitCell inv = liberty.cell("small_kit__inv_2");
    idle::KitCell nand = liberty.cell("small_kit__nand2_1");
    EXPECT_EQ(inv.timingGrid().slews, (std::vector<double>{0.02, 0.15, 1.25}));
    EXPECT_EQ(inv.timingGrid().loads, (std::vector<double>{0.001, 0.03, 0.25}));
    EXPECT_EQ(nand.timingGrid().loads, (std::vector<double>{0.001, 0.02, 0.1}));

    // Check pins, stated limits and arcs
    EXPECT_EQ(inv.inputs(), (std::vector<std::string>{"A"}));
    EXPECT_EQ(*inv.pin("A").maxTransition, 1.25);
    EXPECT_FALSE(inv.pin("A").maxCapacitance.has_value());
    EXPECT_EQ(*inv.pin("Y").maxCapacitance, 0.25);
    EXPECT_EQ(inv.pin("Y").function, "(!A)");
    ASSERT_EQ(nand.pin("Y").arcs.size(), 2u);
    EXPECT_EQ(nand.pin("Y").arcs[0].when, "B");
    EXPECT_EQ(nand.pin("Y").arcs[1].when, "");
    EXPECT_EQ(nand.pin("Y").arcs[1].type, "");
    EXPECT_EQ(inv.pin("Y").arcs[0].type, "combinational");
    EXPECT_THROW(inv.pin("Z"), idle::FlowError);

    // Check the header, with the default among two operating conditions
    const idle::LibraryHeader& header = liberty.header();
    EXPECT_EQ(header.slewDerate, 0.6);
    EXPECT_EQ(header.operatingConditionsName, "tt_025C_1v80");
    EXPECT_EQ(header.operatingConditions.size(), 4u);
    EXPECT_EQ(header.operatingConditions.back(), (std::pair<std::string, std::string>{"tree_type", "\"balanced_tree\""}));
    EXPECT_EQ(header.simpleAttributes.front(), (std::pair<std::string, std::string>{"delay_model", "\"table_lookup\""}));
    EXPECT_EQ(header.complexAttributes.front(), (std::pair<std::string, std::string>{"define", "default_arc_mode, library, string"}));
}

TEST(LibertyKit, TableWithoutIndexFailsNamingTheCell)
{
    idle::KitLibrary liberty(casePath("small_kit.lib"));
    try {
        liberty.cell("small_kit__buf_1");
        ADD_FAILURE() << "a table without index_2 was read";
    } catch (const idle::FlowError& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("small_kit__buf_1"), std::string::npos) << message;
        EXPECT_NE(message.find("index_2"), std::string::npos) << message;
    }
}

TEST(LibertyKit, MissingHeaderFactsFail)
{
    std::string text = idle::readFile(casePath("small_kit.lib"));
    auto header = [&](const std::string& from, const std::string& to) {
        std::string changed = text;
        size_t at = changed.find(from);
        if (at == std::string::npos)
            throw std::logic_error("no '" + from + "' in small_kit.lib");
        changed.replace(at, from.size(), to);
        return idle::readLibraryHeader(idle::parseLiberty(changed, "changed.lib"));
    };

    EXPECT_NO_THROW(header("slew_derate_from_library : 0.6000 ;", "slew_derate_from_library : 0.6000 ;"));
    EXPECT_THROW(header("slew_derate_from_library : 0.6000 ;", ""), idle::FlowError);
    EXPECT_THROW(header("slew_derate_from_library : 0.6000 ;", "slew_derate_from_library : fast ;"), idle::FlowError);
    EXPECT_THROW(header("nom_voltage : 1.8000 ;", ""), idle::FlowError);
    EXPECT_THROW(header("slew_upper_threshold_pct_rise : 80.000 ;", ""), idle::FlowError);
    EXPECT_THROW(header("capacitive_load_unit (1.0000, \"pf\") ;", ""), idle::FlowError);
    EXPECT_THROW(header("default_operating_conditions : \"tt_025C_1v80\" ;", "default_operating_conditions : \"nokit\" ;"),
                 idle::FlowError);

    // Without a default, two operating conditions leave the choice open
    EXPECT_THROW(header("default_operating_conditions : \"tt_025C_1v80\" ;", ""), idle::FlowError);
    EXPECT_THROW(header("library (\"small_kit__tt_025C_1v80\")", "cell (\"small_kit__tt_025C_1v80\")"), idle::FlowError);
}

TEST(LibertyKit, MissingCellFactsFail)
{
    std::string text = idle::readFile(casePath("small_kit.lib"));
    std::filesystem::path path = std::filesystem::temp_directory_path() /
                                 ("idle_liberty_kit_" + std::to_string(::getpid()) + "_changed.lib");

    // Change the first occurrence, which lies in small_kit__inv_2, and read that cell
    auto inverter = [&](const std::string& from, const std::string& to) {
        std::string changed = text;
        size_t at = changed.find(from);
        if (at == std::string::npos)
            throw std::logic_error("no '" + from + "' in small_kit.lib");
        changed.replace(at, from.size(), to);
        idle::writeFile(path.string(), changed);
        return idle::KitLibrary(path.string()).cell("small_kit__inv_2");
    };
    auto expectFailure = [&](const std::string& from, const std::string& to, const std::string& words) {
        try {
            inverter(from, to).timingGrid();
            ADD_FAILURE() << "read despite '" << from << "' changed to '" << to << "'";
        } catch (const idle::FlowError& error) {
            std::string message = error.what();
            EXPECT_NE(message.find("small_kit__inv_2"), std::string::npos) << message;
            EXPECT_NE(message.find(words), std::string::npos) << message;
        }
    };

    EXPECT_NO_THROW(inverter("area : 3.7500 ;", "area : 3.7500 ;").timingGrid());
    expectFailure("timing_sense : \"negative_unate\" ;", "", "has no timing_sense");
    expectFailure("related_pin : \"A\" ;", "", "has no related_pin");
    expectFailure("direction : \"output\" ;", "", "pin Y of cell small_kit__inv_2 has no direction");
    expectFailure("rise_transition (\"del_1_3_3\")", "rise_power (\"del_1_3_3\")", "has no rise_transition");
    expectFailure("index_1 (\"0.0200, 0.1500, 1.2500\") ;", "index_1 (\"0.0200, x, 1.2500\") ;", "is not a number");
    expectFailure("index_2 (\"0.0010, 0.0300, 0.2500\") ;", "index_2 (\"0.0010, 0.0300, 0.2400\") ;", "another grid");
    EXPECT_THROW(idle::KitLibrary(casePath("no_such_kit.lib")), idle::FlowError);
    std::filesystem::remove(path);
}

// The arc groups that characterisation builds are the kit's timing groups: the same related pins, senses
// and conditions, in the kit's order, for every cell of the flow in both kits, and a conditional group
// holds exactly its one side state (both edges)
TEST(LibertyKit, ArcGroupsFollowTheKitsTimingGroups)
{
    for (const std::string& library : libraries) {
        for (const std::string& cell : project().cells) {
            std::string fullName = idle::fullCellName(library, cell);
            idle::KitCell facts = kit(library).cell(fullName);
            const idle::KitPin& output = facts.pin(facts.outputs().front());
            std::vector<idle::TimingGroupKey> keys;
            for (const idle::KitArc& arc : output.arcs)
                keys.push_back({arc.relatedPin, arc.sense, arc.when});
            std::vector<idle::ArcGroup> groups = idle::followTimingGroups(
                idle::arcsOf(output.name, idle::Function::parse(output.function), facts.inputs()), keys, fullName);
            std::cout << "  " << fullName << ": " << groups.size() << " arc groups, kit " << output.arcs.size() << "\n";
            ASSERT_EQ(groups.size(), output.arcs.size()) << fullName;
            for (size_t k = 0; k < groups.size(); ++k) {
                EXPECT_EQ(groups[k].relatedPin, output.arcs[k].relatedPin) << fullName << " group " << k;
                EXPECT_EQ(groups[k].sense, output.arcs[k].sense) << fullName << " group " << k;
                EXPECT_EQ(groups[k].when, output.arcs[k].when) << fullName << " group " << k;
                EXPECT_EQ(groups[k].cases.size(), output.arcs[k].when.empty() ? groups[k].cases.size() : 2u) << fullName;
            }
        }
    }
}
