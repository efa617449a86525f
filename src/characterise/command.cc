// characterise and grid subcommands
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <memory>
#include <set>

#include "characterise/characterise.h"
#include "characterise/grid.h"
#include "characterise/setup.h"
#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "liberty/kit.h"
#include "netlist/netlist.h"
#include "spice/deck.h"
#include "spice/runs.h"
#include "workload/vectors.h"

namespace idle {

namespace {

const int refinementRounds = 4;

struct StepOptions {
    std::string config = "config/cells.toml";
    std::string library;
    std::string corner;
    std::vector<std::string> cells;
    std::string netlists;
    std::string grids;
    std::string out;
    std::string runs = runRoot;
    int jobs = 0;  // 0 until given: one run a core
};

void addCommonOptions(CLI::App* command, StepOptions& options)
{
    command->add_option("--config", options.config, "project configuration")->capture_default_str();
    command->add_option("--library", options.library, "kit library, such as sky130_fd_sc_hdll")->required();
    command->add_option("--corner", options.corner, "corner name (default: the project's timing corner)");
    command->add_option("--cells", options.cells, "short cell names (default: the project's cells)")->delimiter(',');
    command->add_option("--netlists", options.netlists, "folder of the cell netlists (default: build/netlists/CORNER)");
    command->add_option("--jobs", options.jobs, "parallel ngspice runs (default: one a core)")
        ->check(runCountValidator());
    command->add_option("--runs", options.runs, "folder below which each ngspice run gets a folder of its own")
        ->capture_default_str();
}

IndexGrid kitGrid(const KitLibrary& kit, const std::string& fullName)
{
    KitGrid grid = kit.cell(fullName).timingGrid();
    return {grid.slews, grid.loads};
}

// Fill what the command line left out from the project
StepOptions withDefaults(const StepOptions& given, const Project& project)
{
    StepOptions options = given;
    defaultSelection(project, options.corner, options.cells);
    if (options.netlists.empty())
        options.netlists = "build/netlists/" + options.corner;
    if (options.grids.empty())
        options.grids = "config/grids/" + project.library(options.library).name + ".toml";
    if (options.out.empty())
        options.out = "build/arcs/" + options.corner;
    if (options.jobs == 0)
        options.jobs = defaultWorkers();
    return options;
}

void runCharacterise(const StepOptions& given)
{
    Project project = loadProject(given.config);
    StepOptions options = withDefaults(given, project);
    const LibraryInfo& library = project.library(options.library);

    // Check the grid and netlist of every cell before any result is touched
    KitLibrary kit = readKitLibrary(library);
    auto grids = readGrids(options.grids);
    std::vector<CharacteriseSetup> setups;
    for (const std::string& cell : options.cells) {
        std::string fullName = fullCellName(library.name, cell);
        auto found = grids.find(fullName);
        if (found == grids.end())
            throw FlowError(options.grids + " has no grid for " + fullName + "; run idle-stress grid first");
        std::string runFolder = options.runs + "/" + options.corner + "/" + fullName;
        setups.push_back(makeSetup(project, kit, fullName, options.corner, options.netlists, found->second, runFolder));
        checkWriteTarget(options.out + "/" + fullName + ".json");
    }

    // Remove the old result of every cell before the first run, so that a run that fails leaves no stale
    // result of a later cell for the liberty step
    for (const CharacteriseSetup& setup : setups) {
        std::string path = options.out + "/" + setup.cell + ".json";
        std::error_code failure;
        std::filesystem::remove(path, failure);
        if (failure)
            throw FlowError("cannot remove the old result " + path + ": " + failure.message());
    }

    // Characterise the cells in turn
    for (const CharacteriseSetup& setup : setups) {
        std::string path = options.out + "/" + setup.cell + ".json";
        CellResult result = characteriseCell(setup, options.jobs);
        writeCellResult(path, result);
        std::printf("wrote %s\n", path.c_str());
    }
}

// Probe a grid at its points and at the midpoints of its intervals, and mark the intervals that miss
Refinement probeGrid(CharacteriseSetup setup, const std::vector<ArcCase>& cases, const IndexGrid& grid, int workers,
                     const std::string& fullName, int round)
{
    std::vector<GridPoint> points = probePoints(grid);
    setup.runFolder += "/round" + std::to_string(round);
    std::printf("%s: round %d probes %zu points of %zu arc cases\n", fullName.c_str(), round, points.size(), cases.size());
    std::fflush(stdout);
    auto measured = measureCases(setup, cases, points, workers);

    // Refine on every delay and transition table of both histories
    std::vector<std::vector<double>> lists;
    for (const CaseMeasures& measures : measured)
        for (const std::vector<PointResult>* results : {&measures.recent, &measures.rested}) {
            std::vector<double> delays, transitions;
            for (const PointResult& point : *results) {
                delays.push_back(point.delay);
                transitions.push_back(point.transition);
            }
            lists.push_back(delays);
            lists.push_back(transitions);
        }
    return refineAll(grid, lists, arcBoundPercent, arcBoundFloor);
}

// Probe the kit grid of every arc case and add midpoints where interpolation needs them
void runGrid(const StepOptions& given)
{
    Project project = loadProject(given.config);
    StepOptions options = withDefaults(given, project);
    const LibraryInfo& library = project.library(options.library);

    KitLibrary kit = readKitLibrary(library);
    checkWriteTarget(options.grids);
    std::map<std::string, IndexGrid> grids;
    if (std::filesystem::exists(options.grids))
        grids = readGrids(options.grids);

    for (const std::string& cell : options.cells) {
        std::string fullName = fullCellName(library.name, cell);
        IndexGrid grid = kitGrid(kit, fullName);
        std::string runFolder = options.runs + "/grid/" + fullName;
        CharacteriseSetup setup = makeSetup(project, kit, fullName, options.corner, options.netlists, grid, runFolder);
        std::vector<ArcCase> cases;
        for (const ArcGroup& group : arcGroups(setup))
            cases.insert(cases.end(), group.cases.begin(), group.cases.end());

        // Split intervals until every probe lies within half the bound; each round probes the whole grid again
        bool done = false;
        for (int round = 1; round <= refinementRounds && !done; ++round) {
            Refinement total = probeGrid(setup, cases, grid, options.jobs, fullName, round);
            done = settled(total);
            if (!done)
                grid = refinedGrid(grid, total);
            std::printf("%s: round %d, grid %zu slews by %zu loads%s\n", fullName.c_str(), round, grid.slews.size(),
                        grid.loads.size(), done ? ", settled" : "");
            std::fflush(stdout);
        }
        if (!done)
            throw FlowError(fullName + ": interpolation still misses half the bound after " +
                            std::to_string(refinementRounds) + " rounds of refinement; see " + runFolder);
        grids[fullName] = grid;
    }
    writeGrids(options.grids, grids, "idle-stress grid --library " + library.name);
    std::printf("wrote %s\n", options.grids.c_str());
}

}  // namespace

void addCharacteriseCommand(CLI::App& app)
{
    auto options = std::make_shared<StepOptions>();
    CLI::App* command = app.add_subcommand("characterise", "measure delay, transition, pin capacitance and leakage in ngspice");
    addCommonOptions(command, *options);
    command->add_option("--grids", options->grids, "index grids (default: config/grids/LIB.toml)");
    command->add_option("--out", options->out, "folder of the measured tables (default: build/arcs/CORNER)");
    command->callback([options] { runCharacterise(*options); });
}

void addGridCommand(CLI::App& app)
{
    auto options = std::make_shared<StepOptions>();
    CLI::App* command = app.add_subcommand("grid", "add index points where interpolation between the kit's points misses");
    addCommonOptions(command, *options);
    command->add_option("--grids", options->grids, "grid file to write (default: config/grids/LIB.toml)");
    command->callback([options] { runGrid(*options); });
}

}  // namespace idle
