// liberty subcommand
#include <algorithm>
#include <cstdio>
#include <memory>

#include "characterise/characterise.h"
#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "liberty/assemble.h"
#include "liberty/kit.h"
#include "liberty/lef.h"
#include "liberty/model.h"
#include "liberty/writer.h"

namespace idle {

namespace {

struct LibertyOptions {
    std::string config = "config/cells.toml";
    std::string library;
    std::string corner;
    std::vector<std::string> cells;
    std::string arcs;
    std::string out;
};

void runLiberty(const LibertyOptions& given)
{
    LibertyOptions options = given;
    Project project = loadProject(options.config);
    const LibraryInfo& library = project.library(options.library);
    defaultSelection(project, options.corner, options.cells);
    if (options.arcs.empty())
        options.arcs = "build/arcs/" + options.corner;
    if (options.out.empty())
        options.out = "build/lib/" + library.name + "/idle_stress__" + options.corner + ".lib";

    KitLibrary kit = readKitLibrary(library);
    LibraryModel model;
    model.name = "idle_stress__" + options.corner;
    model.generator = "idle-stress liberty --library " + library.name + " --corner " + options.corner +
                      " (every table from the project's own ngspice runs)";
    model.header = kit.header();

    std::vector<std::string> names;
    for (const std::string& cell : options.cells)
        names.push_back(fullCellName(library.name, cell));
    auto areas = macroAreas(library.lef, names);
    for (const std::string& name : names) {
        CellResult result = readCellResult(options.arcs + "/" + name + ".json");
        if (result.corner != options.corner)
            throw FlowError(options.arcs + "/" + name + ".json was measured at " + result.corner + ", not " + options.corner);
        std::vector<LeftOutArc> leftOut;
        CellModel cell = cellModel(result, kit.cell(name), areas.at(name), &leftOut);
        if (completeCell(cell)) {
            model.cells.push_back(cell);
            std::printf("  %s\n", name.c_str());
        } else {
            std::printf("  left out: %s, an output of which keeps no arc\n", name.c_str());
        }

        // Name every arc left out, with its miss
        for (const LeftOutArc& arc : leftOut)
            std::printf("  left out: %s %s to %s when %s, %s %s %.2f times the bound on its two histories at "
                        "slew %s ns and load %s pF, where %.0f times is allowed\n",
                        arc.cell.c_str(), arc.relatedPin.c_str(), arc.outputPin.c_str(), arc.when.c_str(),
                        arc.outputRises ? "rise" : "fall", arc.delay ? "delay" : "transition", arc.worst.share,
                        formatNumber(arc.worst.slew).c_str(), formatNumber(arc.worst.load).c_str(), arc.factor);
    }
    writeLiberty(options.out, model);
    std::printf("wrote %s\n", options.out.c_str());
}

}  // namespace

void addLibertyCommand(CLI::App& app)
{
    auto options = std::make_shared<LibertyOptions>();
    CLI::App* command = app.add_subcommand("liberty", "write NLDM Liberty from the measured tables");
    command->add_option("--config", options->config, "project configuration")->capture_default_str();
    command->add_option("--library", options->library, "kit library, such as sky130_fd_sc_hdll")->required();
    command->add_option("--corner", options->corner, "corner name (default: the project's timing corner)");
    command->add_option("--cells", options->cells, "short cell names (default: the project's cells)")->delimiter(',');
    command->add_option("--arcs", options->arcs, "folder of the measured tables (default: build/arcs/CORNER)");
    command->add_option("--out", options->out, "Liberty file (default: build/lib/LIB/idle_stress__CORNER.lib)");
    command->callback([options] { runLiberty(*options); });
}

}  // namespace idle
