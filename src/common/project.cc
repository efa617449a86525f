// Project configuration
#include "common/project.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "common/config.h"
#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

std::vector<std::string> names(const toml::table& table, const std::string& key, const std::string& where)
{
    std::vector<std::string> found;
    const toml::array* list = table[key].as_array();
    if (!list)
        throw FlowError(where + ": missing list '" + key + "'");
    for (const auto& item : *list) {
        auto name = item.value<std::string>();
        if (!name)
            throw FlowError(where + ": '" + key + "' holds a value that is not text");
        found.push_back(*name);
    }
    return found;
}

}  // namespace

const LibraryInfo& Project::library(const std::string& name) const
{
    for (const LibraryInfo& info : libraries)
        if (info.name == name)
            return info;
    throw FlowError("no library " + name + " in the project configuration");
}

Project loadProject(const std::string& path)
{
    toml::table table = parseConfig(path);

    Project project;
    project.corner = requiredText(table, "corner", path);
    project.vdd = requiredNumber(table, "vdd", path);
    project.temperature = requiredNumber(table, "temperature", path);
    project.models = expandEnvironment(requiredText(table, "models", path));
    project.modelSection = requiredText(table, "model_section", path);
    project.modelFiles = names(table, "model_files", path);
    if (project.modelFiles.empty())
        throw FlowError(path + ": 'model_files' names no file");
    project.cells = names(table, "cells", path);
    project.laterCells = names(table, "later_cells", path);
    project.sampleCells = names(table, "sample_cells", path);
    project.sampleAnalogLibrary = requiredText(table, "sample_analog_library", path);
    project.sampleWorkload = requiredText(table, "sample_workload", path);
    checkKeys(table, {"corner", "vdd", "temperature", "models", "model_section", "model_files", "cells", "later_cells",
                      "sample_cells", "sample_analog_library", "sample_workload", "library"},
              path);

    const toml::array* libraries = table["library"].as_array();
    if (!libraries || libraries->empty())
        throw FlowError(path + ": no [[library]] entry");
    for (const auto& entry : *libraries) {
        const toml::table* library = entry.as_table();
        if (!library)
            throw FlowError(path + ": a [[library]] entry is not a table");
        LibraryInfo info;
        info.name = requiredText(*library, "name", path + " [[library]]");
        std::string where = path + " [[library]] " + info.name;
        info.kit = requiredText(*library, "kit", where);
        info.netlist = expandEnvironment(requiredText(*library, "netlist", where));
        info.netlistForm = requiredText(*library, "netlist_form", where);
        if (info.netlistForm != "cdl" && info.netlistForm != "spice")
            throw FlowError(where + ": netlist_form must be cdl or spice");
        info.liberty = expandEnvironment(requiredText(*library, "liberty", where));
        info.lef = expandEnvironment(requiredText(*library, "lef", where));
        checkKeys(*library, {"name", "kit", "netlist", "netlist_form", "liberty", "lef"}, where);
        project.libraries.push_back(info);
    }

    // Hold the sample to the project's cells and libraries
    if (project.sampleCells.empty())
        throw FlowError(path + ": 'sample_cells' names no cell");
    for (const std::string& cell : project.sampleCells)
        if (std::find(project.cells.begin(), project.cells.end(), cell) == project.cells.end())
            throw FlowError(path + ": sample cell " + cell + " is not among the cells that the flow builds");
    bool known = false;
    for (const LibraryInfo& library : project.libraries)
        known = known || library.name == project.sampleAnalogLibrary;
    if (!known)
        throw FlowError(path + ": sample_analog_library " + project.sampleAnalogLibrary + " is no [[library]] of the file");
    return project;
}

std::string conditionName(const std::string& prefix, double temperature, double vdd)
{
    double millivolts = std::round(vdd * 1000);
    if (temperature != std::round(temperature) || std::fabs(millivolts - vdd * 1000) > 1e-6 || vdd <= 0 ||
        std::fmod(millivolts, 10) != 0)
        throw FlowError("a condition needs a whole temperature and a supply in steps of 10 mV, not " +
                        formatNumber(temperature) + " C and " + formatNumber(vdd) + " V");
    // Pad as the kit does: 025C, 125C and n40C
    int degrees = static_cast<int>(std::round(temperature));
    int volts = static_cast<int>(millivolts) / 1000, hundredths = (static_cast<int>(millivolts) % 1000) / 10;
    char text[64];
    if (degrees < 0)
        std::snprintf(text, sizeof text, "n%02dC_%dv%02d", -degrees, volts, hundredths);
    else
        std::snprintf(text, sizeof text, "%03dC_%dv%02d", degrees, volts, hundredths);
    return prefix + "_" + text;
}

void defaultSelection(const Project& project, std::string& corner, std::vector<std::string>& cells)
{
    if (corner.empty())
        corner = project.corner;
    if (cells.empty())
        cells = project.cells;
}

std::string fullCellName(const std::string& library, const std::string& cell)
{
    return library + "__" + cell;
}

}  // namespace idle
