// liberty subcommand
#include <algorithm>
#include <cstdio>

#include "characterise/characterise.h"
#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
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

// Take, at every point, the slowest side state's delay and that state's transition
void slowestTables(const CellResult& result, const GroupResult& group, bool outputRises, Table2D& delay, Table2D& transition)
{
    delay = {result.slews, result.loads, {}};
    transition = delay;
    delay.values.assign(result.slews.size(), std::vector<double>(result.loads.size()));
    transition.values = delay.values;
    bool found = false;
    for (size_t i = 0; i < result.slews.size(); ++i) {
        for (size_t j = 0; j < result.loads.size(); ++j) {
            const CaseResult* slowest = nullptr;
            for (const CaseResult& caseResult : group.cases)
                if (caseResult.arcCase.outputRises == outputRises && (!slowest || caseResult.delay[i][j] > slowest->delay[i][j]))
                    slowest = &caseResult;
            if (!slowest)
                continue;
            found = true;
            delay.values[i][j] = slowest->delay[i][j];
            transition.values[i][j] = slowest->transition[i][j];
        }
    }
    if (!found)
        throw FlowError(result.cell + ": " + group.relatedPin + " to " + group.outputPin + " has no " +
                        (outputRises ? "rising" : "falling") + " output case");
}

CellModel cellModel(const CellResult& result, const KitCell& facts, double area)
{
    CellModel cell;
    cell.name = result.cell;
    cell.area = area;

    // Inputs
    for (const std::string& name : facts.inputs()) {
        auto charge = result.capacitance.find(name);
        if (charge == result.capacitance.end())
            throw FlowError(result.cell + ": no capacitance measured for input " + name);
        PinModel pin;
        pin.name = name;
        pin.direction = "input";
        pin.riseCapacitance = charge->second.rise;
        pin.fallCapacitance = charge->second.fall;
        pin.capacitance = (charge->second.rise + charge->second.fall) / 2;
        pin.maxTransition = result.slews.back();
        cell.pins.push_back(pin);
    }

    // Outputs and their arcs
    for (const std::string& name : facts.outputs()) {
        PinModel pin;
        pin.name = name;
        pin.direction = "output";
        pin.function = facts.pin(name).function;
        pin.maxCapacitance = result.loads.back();
        pin.maxTransition = result.slews.back();
        for (const GroupResult& group : result.groups) {
            if (group.outputPin != name)
                continue;
            TimingArc arc;
            arc.relatedPin = group.relatedPin;
            arc.sense = group.sense;
            arc.when = "1";
            slowestTables(result, group, true, arc.cellRise, arc.riseTransition);
            slowestTables(result, group, false, arc.cellFall, arc.fallTransition);
            pin.arcs.push_back(arc);
        }
        if (pin.arcs.empty())
            throw FlowError(result.cell + ": output " + name + " has no measured arc");
        cell.pins.push_back(pin);
    }

    // Leakage by state and its mean
    double total = 0;
    for (const auto& [when, power] : result.leakage) {
        cell.leakage.push_back({when, power});
        total += power;
    }
    if (cell.leakage.empty())
        throw FlowError(result.cell + ": no leakage measured");
    cell.cellLeakage = total / cell.leakage.size();
    return cell;
}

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
        model.cells.push_back(cellModel(result, kit.cell(name), areas.at(name)));
        std::printf("  %s\n", name.c_str());
    }
    writeLiberty(options.out, model);
    std::printf("wrote %s\n", options.out.c_str());
}

}  // namespace

void addLibertyCommand(CLI::App& app)
{
    static LibertyOptions options;
    CLI::App* command = app.add_subcommand("liberty", "write NLDM Liberty from the measured tables");
    command->add_option("--config", options.config, "project configuration")->capture_default_str();
    command->add_option("--library", options.library, "kit library, such as sky130_fd_sc_hdll")->required();
    command->add_option("--corner", options.corner, "corner name (default: the project's timing corner)");
    command->add_option("--cells", options.cells, "short cell names (default: the project's cells)")->delimiter(',');
    command->add_option("--arcs", options.arcs, "folder of the measured tables (default: build/arcs/CORNER)");
    command->add_option("--out", options.out, "Liberty file (default: build/lib/LIB/idle_stress__CORNER.lib)");
    command->callback([] { runLiberty(options); });
}

}  // namespace idle
