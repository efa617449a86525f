// rest-bench subcommand
#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <memory>
#include <optional>
#include <set>

#include "characterise/rest_bench.h"
#include "characterise/setup.h"
#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "liberty/kit.h"
#include "liberty/reader.h"
#include "netlist/netlist.h"
#include "spice/runs.h"

namespace idle {

namespace {

struct RestOptions {
    std::string config = "config/cells.toml";
    std::string library;
    std::string corner;
    std::vector<std::string> cells;
    std::string liberty;
    std::string netlists;
    std::string header;
    std::string runs;
    std::string report;
    std::vector<std::string> points;
    std::optional<int> jobs;  // one run a core unless given
};

// The command line as the report quotes it, every default spelled out
std::string commandLine(const RestOptions& options)
{
    std::string line = "idle-stress rest-bench --config " + options.config + " --library " + options.library +
                       " --corner " + options.corner + " --cells ";
    for (size_t k = 0; k < options.cells.size(); ++k)
        line += (k ? "," : "") + options.cells[k];
    line += " --liberty " + options.liberty + " --netlists " + options.netlists;
    if (!options.header.empty())
        line += " --header " + options.header;
    line += " --runs " + options.runs;
    for (const std::string& point : options.points)
        line += " --point " + point;
    if (!options.report.empty())
        line += " --report " + options.report;
    return line;
}

void runRestBench(const RestOptions& given)
{
    Project project = loadProject(given.config);
    RestOptions options = given;
    std::vector<std::string> projectCells;
    defaultSelection(project, options.corner, projectCells);
    const LibraryInfo& library = project.library(options.library);
    if (options.liberty.empty())
        options.liberty = "build/lib/" + library.name + "/idle_stress__" + options.corner + ".lib";

    // Take every cell of the written library unless cells are given
    LibertyGroup written = readLiberty(options.liberty);
    if (options.cells.empty())
        for (const LibertyGroup* cell : written.groups("cell")) {
            std::string prefix = fullCellName(library.name, "");
            if (cell->name().compare(0, prefix.size(), prefix) != 0)
                throw FlowError(cell->where() + ": cell " + cell->name() + " is not of " + library.name);
            options.cells.push_back(cell->name().substr(prefix.size()));
        }
    if (options.cells.empty())
        throw FlowError(options.liberty + " holds no cell");
    if (options.netlists.empty())
        options.netlists = "build/netlists/" + options.corner;
    if (options.runs.empty())
        options.runs = runRoot + "/rest/" + options.corner;
    int workers = options.jobs ? *options.jobs : defaultWorkers();
    if (!options.report.empty())
        checkWriteTarget(options.report);
    if (!options.header.empty() && !std::filesystem::is_regular_file(options.header))
        throw FlowError("model header " + options.header + " does not exist");

    // Read the requested points and hold them to the benched cells
    std::vector<PointRequest> requests;
    std::vector<std::string> names;
    for (const std::string& text : options.points) {
        PointRequest request = parsePointRequest(text);
        if (std::find(names.begin(), names.end(), request.name) != names.end())
            throw FlowError("--point " + request.name + " is given twice");
        if (std::find(options.cells.begin(), options.cells.end(), request.cell) == options.cells.end())
            throw FlowError("--point " + request.name + ": " + request.cell + " is not among the benched cells");
        request.cell = fullCellName(library.name, request.cell);
        names.push_back(request.name);
        requests.push_back(request);
    }

    // Plan every cell on its netlist and the written tables before the first run
    KitLibrary kit = readKitLibrary(library);
    std::vector<CellPlan> plans;
    for (const std::string& cell : options.cells) {
        std::string fullName = fullCellName(library.name, cell);
        KitGrid grid = kit.cell(fullName).timingGrid();
        CharacteriseSetup setup = makeSetup(project, kit, fullName, options.corner, options.netlists,
                                            {grid.slews, grid.loads}, options.runs + "/" + fullName);
        plans.push_back(planCell(setup, readCellNetlist(setup.netlist), written, options.liberty, requests));
    }

    // Remove the old report, so that a failed run leaves none behind
    if (!options.report.empty()) {
        std::error_code failure;
        std::filesystem::remove(options.report, failure);
        if (failure)
            throw FlowError("cannot remove the old report " + options.report + ": " + failure.message());
    }

    // Run and compare one cell at a time
    auto start = std::chrono::steady_clock::now();
    std::vector<RestComparison> comparisons;
    size_t runs = 0;
    for (const CellPlan& plan : plans) {
        std::vector<RestJob> jobs = restJobs(plan, options.header);
        std::string nodes;
        for (const std::string& node : plan.stackNodes)
            nodes += " " + node;
        std::printf("rest-bench: %s, %s, %zu edges, %zu ngspice runs below %s\n", plan.setup.cell.c_str(),
                    plan.stackNodes.empty() ? "plain" : ("stack cell (nodes" + nodes + ")").c_str(), plan.edges.size(),
                    jobs.size(), plan.setup.runFolder.c_str());
        for (const ArcGroup& group : plan.leftOut)
            std::printf("rest-bench: %s %s to %s %s%s is left out of %s, so it is not benched\n", plan.setup.cell.c_str(),
                        group.relatedPin.c_str(), group.outputPin.c_str(), group.sense.c_str(),
                        group.when == "1" || group.when.empty() ? "" : (" when " + group.when).c_str(),
                        options.liberty.c_str());
        for (const std::string& name : plan.leftOutRequests)
            std::printf("rest-bench: --point %s lies on an arc left out of %s, so it has no figure\n", name.c_str(),
                        options.liberty.c_str());
        std::fflush(stdout);
        std::vector<SpiceJob> spiceJobs;
        for (const RestJob& job : jobs)
            spiceJobs.push_back(job.job);
        std::vector<std::string> logs = runSpiceJobs(spiceJobs, workers);
        for (const RestComparison& item : compareRests(plan, jobs, logs)) {
            std::printf("%s\n", comparisonLine(item).c_str());
            comparisons.push_back(item);
        }
        std::fflush(stdout);
        runs += jobs.size();
    }
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::printf("rest-bench: %zu ngspice runs in %.1f s\n", runs, seconds);

    // Print the figures, then write the report
    for (const auto& [name, value] : restFigures(comparisons, judgedPoints(names, plans)))
        std::printf("%s = %s\n", name.c_str(), formatNumber(value, 6).c_str());
    std::fflush(stdout);
    if (!options.report.empty()) {
        writeFile(options.report, restReport(comparisons, commandLine(options), library.name, options.corner));
        std::printf("wrote %s\n", options.report.c_str());
    }
}

}  // namespace

void addRestBenchCommand(CLI::App& app)
{
    auto options = std::make_shared<RestOptions>();
    CLI::App* command = app.add_subcommand("rest-bench", "compare the written timing tables with ngspice after the related pin has rested");
    command->add_option("--config", options->config, "project configuration")->capture_default_str();
    command->add_option("--library", options->library, "kit library, such as sky130_fd_sc_hd")->required();
    command->add_option("--corner", options->corner, "corner name (default: the project's timing corner)");
    command->add_option("--cells", options->cells, "short cell names (default: every cell of the written Liberty)")->delimiter(',');
    command->add_option("--liberty", options->liberty, "written Liberty (default: build/lib/LIB/idle_stress__CORNER.lib)");
    command->add_option("--netlists", options->netlists, "folder of the cell netlists (default: build/netlists/CORNER)");
    command->add_option("--header", options->header, "model header with its own .temp, instead of the project's models");
    command->add_option("--runs", options->runs, "folder below which each ngspice run gets a folder (default: build/runs/rest/CORNER)");
    command->add_option("--jobs", options->jobs, "parallel ngspice runs (default: one a core)")->check(runCountValidator());
    command->add_option("--point", options->points, "NAME=CELL:PIN:OUTPUT:EDGE:SLEW:LOAD, an extra point (ns, pF) after 1 us of rest too");
    command->add_option("--report", options->report, "Markdown report to write");
    command->callback([options] { runRestBench(*options); });
}

}  // namespace idle
