// Project configuration
#include "common/project.h"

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
    project.cells = names(table, "cells", path);
    project.laterCells = names(table, "later_cells", path);
    checkKeys(table, {"corner", "vdd", "temperature", "models", "model_section", "cells", "later_cells", "library"}, path);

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
    return project;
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
