// Liberty writer tests
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <map>
#include <iostream>
#include <memory>
#include <set>
#include <sstream>

#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "liberty/kit.h"
#include "liberty/lef.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "kit_cache.h"
#include "support.h"

using idle::support::kit;
using idle::support::project;
using idle::support::runCommand;
using idle::support::ToolRun;

namespace {

const std::string hdll = "sky130_fd_sc_hdll";
const std::string hd = "sky130_fd_sc_hd";

// A table on the kit cell's grid whose values follow a made-up plane, so that no kit value is copied.
idle::Table2D planeTable(const idle::KitGrid& grid, double offset, double perSlew, double perLoad)
{
    idle::Table2D table;
    table.slews = grid.slews;
    table.loads = grid.loads;
    for (double slew : grid.slews) {
        std::vector<double> row;
        for (double load : grid.loads)
            row.push_back(offset + perSlew * slew + perLoad * load + 1e-3 * slew * load);
        table.values.push_back(row);
    }
    return table;
}

idle::CellModel cellModel(const std::string& library, const std::string& shortName, const std::vector<std::string>& inputs,
                          const std::string& function, const std::vector<std::string>& whens)
{
    const std::string name = idle::fullCellName(library, shortName);
    idle::KitGrid grid = kit(library).cell(name).timingGrid();

    idle::CellModel cell;
    cell.name = name;
    cell.area = idle::macroArea(project().library(library).lef, name);
    for (size_t i = 0; i < inputs.size(); ++i) {
        idle::PinModel pin;
        pin.name = inputs[i];
        pin.direction = "input";
        pin.riseCapacitance = 0.0021 + 0.0001 * i;
        pin.fallCapacitance = 0.0019 + 0.0001 * i;
        pin.capacitance = (pin.riseCapacitance + pin.fallCapacitance) / 2;
        pin.maxTransition = 1.5;
        cell.pins.push_back(pin);
    }

    idle::PinModel output;
    output.name = "Y";
    output.direction = "output";
    output.function = function;
    output.maxCapacitance = grid.loads.back();
    output.maxTransition = 1.45;
    for (size_t i = 0; i < inputs.size(); ++i) {
        idle::TimingArc arc;
        arc.relatedPin = inputs[i];
        arc.sense = "negative_unate";
        arc.when = whens[i];
        arc.cellRise = planeTable(grid, 0.011 + 0.001 * i, 0.31, 4.1);
        arc.cellFall = planeTable(grid, 0.009 + 0.001 * i, 0.27, 3.3);
        arc.riseTransition = planeTable(grid, 0.021 + 0.001 * i, 0.19, 8.7);
        arc.fallTransition = planeTable(grid, 0.017 + 0.001 * i, 0.17, 6.2);
        output.arcs.push_back(arc);
    }
    cell.pins.push_back(output);

    cell.leakage = {{"!" + inputs[0], 0.0123456789}, {inputs[0], 0.0045678912}};
    cell.cellLeakage = (0.0123456789 + 0.0045678912) / 2;
    return cell;
}

// Two cells on the kit grids of a library, with its header; built once for each library.
idle::LibraryModel smallLibrary(const std::string& library = hdll)
{
    static std::map<std::string, idle::LibraryModel> cache;
    auto found = cache.find(library);
    if (found != cache.end())
        return found->second;

    idle::LibraryModel model;
    model.name = "idle_stress__tt_025C_1v80_unit";
    model.generator = "idle-stress liberty unit test";
    model.header = kit(library).header();
    model.cells.push_back(cellModel(library, "inv_8", {"A"}, "(!A)", {""}));
    model.cells.push_back(cellModel(library, "nand3_1", {"A", "B", "C"}, "(!A) | (!B) | (!C)", {"1", "A&C", "A&B"}));
    cache[library] = model;
    return model;
}

std::vector<std::string> complaints(const std::string& output)
{
    std::vector<std::string> lines;
    for (const std::string& line : idle::split(output, '\n'))
        if (line.find("Warning") != std::string::npos || line.find("WARNING") != std::string::npos ||
            line.find("Error") != std::string::npos || line.find("ERROR") != std::string::npos)
            lines.push_back(line);
    return lines;
}

class Scratch {
public:
    Scratch()
    {
        folder_ = std::filesystem::temp_directory_path() /
                  ("idle_liberty_writer_" + std::to_string(::getpid()) + "_" +
                   ::testing::UnitTest::GetInstance()->current_test_info()->name());
        std::filesystem::create_directories(folder_);
    }
    ~Scratch() { std::filesystem::remove_all(folder_); }
    std::string path(const std::string& name) const { return (folder_ / name).string(); }

private:
    std::filesystem::path folder_;
};

ToolRun runSta(const Scratch& scratch, const std::string& libertyPath, const std::string& libraryName)
{
    std::string script = scratch.path("read.tcl");
    idle::writeFile(script, "read_liberty " + libertyPath + "\nputs \"cells [llength [get_lib_cells " +
                                libraryName + "/*]]\"\n");
    return runCommand("sta -no_init -no_splash -exit " + script);
}

ToolRun runYosys(const std::string& libertyPath)
{
    return runCommand("yosys -p 'read_liberty -lib " + libertyPath + "'");
}

}  // namespace

TEST(LibertyWriter, HeaderReadsBackAsTheKits)
{
    idle::LibraryModel library = smallLibrary();
    std::string text = idle::libertyText(library);
    EXPECT_TRUE(idle::startsWith(text, "/* idle-stress liberty unit test */\n"));

    idle::LibertyGroup written = idle::parseLiberty(text, "written.lib");
    const idle::LibertyGroup& kitTree = kit(hdll).tree();
    EXPECT_EQ(written.name(), library.name);

    // Compare each repeated simple attribute with the kit's own text
    const std::vector<std::string> simpleNames = {
        "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
        "nom_voltage", "nom_temperature", "nom_process", "default_max_transition", "default_input_pin_cap",
        "default_operating_conditions"};
    for (const std::string& name : simpleNames) {
        ASSERT_NE(kitTree.simple(name), nullptr) << name;
        ASSERT_NE(written.simple(name), nullptr) << name;
        EXPECT_EQ(written.simple(name)->written(), kitTree.simple(name)->written()) << name;
    }
    EXPECT_EQ(idle::parseNumber(written.simple("slew_derate_from_library")->value, "derate"), 0.75);

    // Compare units, technology and every voltage map in kit order
    for (const char* name : {"capacitive_load_unit", "technology"})
        EXPECT_EQ(written.complex(name)->values, kitTree.complex(name)->values) << name;
    std::vector<std::vector<std::string>> kitMaps, writtenMaps;
    for (const idle::LibertyComplexAttribute& attribute : kitTree.complexAttributes)
        if (attribute.name == "voltage_map")
            kitMaps.push_back(attribute.values);
    for (const idle::LibertyComplexAttribute& attribute : written.complexAttributes)
        if (attribute.name == "voltage_map")
            writtenMaps.push_back(attribute.values);
    EXPECT_EQ(writtenMaps, kitMaps);
    EXPECT_EQ(writtenMaps.size(), 4u);

    // Compare the operating conditions group
    const idle::LibertyGroup* kitConditions = kitTree.group("operating_conditions", project().corner);
    const idle::LibertyGroup* writtenConditions = written.group("operating_conditions", project().corner);
    ASSERT_NE(kitConditions, nullptr);
    ASSERT_NE(writtenConditions, nullptr);
    ASSERT_EQ(writtenConditions->simpleAttributes.size(), kitConditions->simpleAttributes.size());
    for (size_t i = 0; i < kitConditions->simpleAttributes.size(); ++i) {
        EXPECT_EQ(writtenConditions->simpleAttributes[i].name, kitConditions->simpleAttributes[i].name);
        EXPECT_EQ(writtenConditions->simpleAttributes[i].written(), kitConditions->simpleAttributes[i].written());
    }

    // Read the written header as a kit header and compare the numbers
    idle::LibraryHeader reread = idle::readLibraryHeader(written);
    const idle::LibraryHeader& original = kit(hdll).header();
    EXPECT_EQ(reread.slewDerate, original.slewDerate);
    EXPECT_EQ(reread.nomVoltage, original.nomVoltage);
    EXPECT_EQ(reread.nomTemperature, original.nomTemperature);
    EXPECT_EQ(reread.nomProcess, original.nomProcess);
    EXPECT_EQ(reread.inputThresholdRise, original.inputThresholdRise);
    EXPECT_EQ(reread.inputThresholdFall, original.inputThresholdFall);
    EXPECT_EQ(reread.outputThresholdRise, original.outputThresholdRise);
    EXPECT_EQ(reread.outputThresholdFall, original.outputThresholdFall);
    EXPECT_EQ(reread.slewLowerRise, original.slewLowerRise);
    EXPECT_EQ(reread.slewLowerFall, original.slewLowerFall);
    EXPECT_EQ(reread.slewUpperRise, original.slewUpperRise);
    EXPECT_EQ(reread.slewUpperFall, original.slewUpperFall);
    EXPECT_EQ(reread.timeUnit, original.timeUnit);
    EXPECT_EQ(reread.capacitanceUnit, original.capacitanceUnit);
    EXPECT_EQ(reread.leakageUnit, original.leakageUnit);
    EXPECT_EQ(reread.operatingConditionsName, original.operatingConditionsName);
    EXPECT_EQ(reread.operatingConditions, original.operatingConditions);

    // Kit-tool attributes and wire-load defaults stay out
    for (const char* name : {"default_arc_mode", "default_constraint_arc_mode", "default_wire_load",
                                    "default_wire_load_mode", "driver_model", "simulation"})
        EXPECT_EQ(written.simple(name), nullptr) << name;
    EXPECT_EQ(written.complex("define"), nullptr);
}

TEST(LibertyWriter, CellsReadBack)
{
    idle::LibraryModel library = smallLibrary();
    idle::LibertyGroup written = idle::parseLiberty(idle::libertyText(library), "written.lib");

    // Two cells share a size but not a grid, so two templates hold their own indexes
    std::vector<const idle::LibertyGroup*> templates = written.groups("lu_table_template");
    ASSERT_EQ(templates.size(), 2u);
    EXPECT_EQ(templates[0]->name(), "delay_7x7");
    EXPECT_EQ(templates[1]->name(), "delay_7x7_2");

    const idle::CellModel& model = library.cells[1];
    const idle::LibertyGroup* cell = written.group("cell", model.name);
    ASSERT_NE(cell, nullptr);
    EXPECT_NEAR(idle::parseNumber(cell->simple("area")->value, "area"), model.area, 1e-9);
    EXPECT_EQ(cell->groups("leakage_power").size(), 2u);
    EXPECT_EQ(cell->groups("leakage_power")[0]->simple("when")->value, "!A");
    EXPECT_NEAR(idle::parseNumber(cell->groups("leakage_power")[0]->simple("value")->value, "leakage"),
                0.0123456789, 1e-7 * 0.0123456789);
    EXPECT_EQ(cell->group("pg_pin", "VPB")->simple("pg_type")->value, "nwell");
    EXPECT_EQ(cell->group("pg_pin", "VGND")->simple("voltage_name")->value, "VGND");

    const idle::LibertyGroup* input = cell->group("pin", "B");
    ASSERT_NE(input, nullptr);
    EXPECT_NEAR(idle::parseNumber(input->simple("rise_capacitance")->value, "cap"), 0.0022, 1e-12);
    EXPECT_EQ(input->simple("related_power_pin")->value, "VPWR");

    const idle::LibertyGroup* output = cell->group("pin", "Y");
    ASSERT_NE(output, nullptr);
    std::vector<const idle::LibertyGroup*> timings = output->groups("timing");
    ASSERT_EQ(timings.size(), 3u);
    EXPECT_EQ(timings[0]->simple("when"), nullptr);
    EXPECT_EQ(timings[1]->simple("when")->value, "A&C");
    EXPECT_EQ(timings[2]->simple("timing_type")->value, "combinational");

    // Every value of one table within the 8 digits written
    const idle::Table2D& expected = model.pins.back().arcs[1].fallTransition;
    const idle::LibertyGroup* table = timings[1]->groups("fall_transition").front();
    EXPECT_EQ(table->name(), "delay_7x7_2");
    EXPECT_EQ(idle::parseNumberList(table->complex("index_2")->values.front(), "index_2"), expected.loads);
    const std::vector<std::string>& rows = table->complex("values")->values;
    ASSERT_EQ(rows.size(), expected.slews.size());
    for (size_t i = 0; i < rows.size(); ++i) {
        std::vector<double> row = idle::parseNumberList(rows[i], "values");
        ASSERT_EQ(row.size(), expected.loads.size());
        for (size_t j = 0; j < row.size(); ++j)
            EXPECT_NEAR(row[j], expected.values[i][j], 1e-7 * std::fabs(expected.values[i][j]));
    }
}

TEST(LibertyWriter, OpenStaAndYosysReadItSilently)
{
    for (const std::string& kitName : {hdll, hd}) {
        SCOPED_TRACE(kitName);
        Scratch scratch;
        idle::LibraryModel library = smallLibrary(kitName);
        std::string path = scratch.path(library.name + ".lib");
        idle::writeLiberty(path, library);

        std::cout << "  running OpenSTA on " << path << " with the " << kitName << " header" << std::endl;
        ToolRun sta = runSta(scratch, path, library.name);
        std::cout << sta.output;
        EXPECT_EQ(sta.status, 0);
        EXPECT_NE(sta.output.find("cells 2"), std::string::npos) << sta.output;
        EXPECT_TRUE(complaints(sta.output).empty()) << sta.output;

        std::cout << "  running Yosys on " << path << std::endl;
        ToolRun yosys = runYosys(path);
        EXPECT_EQ(yosys.status, 0) << yosys.output;
        EXPECT_NE(yosys.output.find("Imported 2 cell types"), std::string::npos) << yosys.output;
        EXPECT_TRUE(complaints(yosys.output).empty()) << yosys.output;
    }
}

// A control for the check above: each tool must complain about a broken file.
TEST(LibertyWriter, ToolsComplainAboutABrokenFile)
{
    Scratch scratch;
    idle::LibraryModel library = smallLibrary();
    std::string text = idle::libertyText(library);

    // Name a pin that the cell lacks, which OpenSTA reports
    std::string unknownPin = text;
    unknownPin.replace(unknownPin.find("related_pin : \"A\""), 17, "related_pin : \"Q\"");
    std::string pinPath = scratch.path("unknown_pin.lib");
    idle::writeFile(pinPath, unknownPin);
    ToolRun sta = runSta(scratch, pinPath, library.name);
    std::cout << sta.output;
    EXPECT_FALSE(complaints(sta.output).empty()) << sta.output;

    // Drop the closing brace, which Yosys reports
    std::string truncated = text.substr(0, text.rfind('}'));
    std::string truncatedPath = scratch.path("truncated.lib");
    idle::writeFile(truncatedPath, truncated);
    ToolRun yosys = runYosys(truncatedPath);
    std::cout << yosys.output.substr(yosys.output.size() > 300 ? yosys.output.size() - 300 : 0);
    EXPECT_NE(yosys.status, 0);
    EXPECT_FALSE(complaints(yosys.output).empty()) << yosys.output;
}

TEST(LibertyWriter, ModelsThatCannotBeWrittenFail)
{
    using Change = std::function<void(idle::LibraryModel&)>;
    const std::vector<std::pair<std::string, Change>> changes = {
        {"no name", [](idle::LibraryModel& m) { m.name.clear(); }},
        {"generator", [](idle::LibraryModel& m) { m.generator = "closes */ early"; }},
        {"no cell", [](idle::LibraryModel& m) { m.cells.clear(); }},
        {"twice", [](idle::LibraryModel& m) { m.cells[1].name = m.cells[0].name; }},
        {"time_unit", [](idle::LibraryModel& m) { m.header.timeUnit = "1ps"; }},
        {"capacitive_load_unit", [](idle::LibraryModel& m) { m.header.capacitanceUnit = "1ff"; }},
        {"leakage_power_unit", [](idle::LibraryModel& m) { m.header.leakageUnit = "1pW"; }},
        {"voltage_map for VPB",
         [](idle::LibraryModel& m) {
             auto& list = m.header.complexAttributes;
             for (auto it = list.begin(); it != list.end();)
                 it = it->first == "voltage_map" && it->second.find("VPB") != std::string::npos ? list.erase(it)
                                                                                               : it + 1;
         }},
        {"operating conditions", [](idle::LibraryModel& m) { m.header.operatingConditions.clear(); }},
        {"no area", [](idle::LibraryModel& m) { m.cells[0].area = 0; }},
        {"lacks a capacitance", [](idle::LibraryModel& m) { m.cells[1].pins[2].fallCapacitance = 0; }},
        {"max_transition", [](idle::LibraryModel& m) { m.cells[1].pins[0].maxTransition = 0; }},
        {"max_capacitance", [](idle::LibraryModel& m) { m.cells[1].pins[3].maxCapacitance = 0; }},
        {"no function", [](idle::LibraryModel& m) { m.cells[1].pins[3].function.clear(); }},
        {"direction", [](idle::LibraryModel& m) { m.cells[1].pins[3].direction = "inout"; }},
        {"no timing arc", [](idle::LibraryModel& m) { m.cells[0].pins[1].arcs.clear(); }},
        {"input with timing arcs", [](idle::LibraryModel& m) { m.cells[0].pins[0].arcs = m.cells[0].pins[1].arcs; }},
        {"not an input", [](idle::LibraryModel& m) { m.cells[1].pins[3].arcs[2].relatedPin = "D"; }},
        {"timing_sense", [](idle::LibraryModel& m) { m.cells[1].pins[3].arcs[0].sense = "negative"; }},
        {"rows", [](idle::LibraryModel& m) { m.cells[1].pins[3].arcs[1].cellFall.values.pop_back(); }},
        {"values for",
         [](idle::LibraryModel& m) { m.cells[1].pins[3].arcs[1].riseTransition.values.back().pop_back(); }},
        {"does not rise",
         [](idle::LibraryModel& m) {
             auto& loads = m.cells[0].pins[1].arcs[0].cellRise.loads;
             std::swap(loads[5], loads[6]);
         }},
        {"leakage state", [](idle::LibraryModel& m) { m.cells[0].leakage[1].when.clear(); }},
    };

    EXPECT_NO_THROW(idle::libertyText(smallLibrary()));
    for (const auto& [words, change] : changes) {
        idle::LibraryModel library = smallLibrary();
        change(library);
        try {
            idle::libertyText(library);
            ADD_FAILURE() << "written despite: " << words;
        } catch (const idle::FlowError& error) {
            EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
        }
    }
}
