// monitor subcommand
#include <cstdio>
#include <filesystem>
#include <memory>

#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "netlist/netlist.h"
#include "workload/monitor.h"
#include "workload/vectors.h"

namespace idle {

namespace {

struct MonitorOptions {
    std::string config = "config/cells.toml";
    std::string workloadConfig = "config/workloads.toml";
    std::string netlist, vectors, out, workload;
    std::vector<std::string> workloads;
    std::string netlistFolder = "build/netlists";
    std::string vectorFolder = "tests/cases/workloads";
    std::string stressFolder = "build/stress";
};

// One cell under one workload
struct MonitorRun {
    std::string netlist, vectors, out, workload;
    CellStress stress;
    size_t vectorCount = 0;
};

// Workload name from CELL.WORKLOAD.vec
std::string workloadOf(const std::string& path)
{
    std::string name = std::filesystem::path(path).filename().string();
    std::vector<std::string> parts = split(name, '.');
    if (parts.size() != 3 || parts[2] != "vec" || parts[1].empty())
        throw FlowError(path + ": the name is not CELL.WORKLOAD.vec, so give --workload");
    return parts[1];
}

// Read one run's inputs and find its stress, writing nothing
void measure(MonitorRun& run, const WorkloadConfig& workloads, const std::string& workloadConfig, double vdd)
{
    int expected = workloadVectors(workloads, run.workload, workloadConfig);
    CellNetlist cell = readCellNetlist(run.netlist);
    VectorStream stream = readVectors(run.vectors);
    if (stream.vectors.size() != static_cast<size_t>(expected))
        throw FlowError(run.vectors + " holds " + std::to_string(stream.vectors.size()) + " vectors, but " + workloadConfig +
                        " gives the " + run.workload + " workload " + std::to_string(expected));
    try {
        run.stress = digitalStress(cell, stream, vdd, run.workload);
    } catch (const FlowError& error) {
        throw FlowError(run.netlist + " with " + run.vectors + ": " + error.what());
    }
    run.vectorCount = stream.vectors.size();
}

void runMonitor(const MonitorOptions& options)
{
    Project project = loadProject(options.config);
    WorkloadConfig workloads = loadWorkloads(options.workloadConfig);
    std::vector<MonitorRun> runs;

    if (!options.netlist.empty()) {
        // List one cell
        if (options.vectors.empty() || options.out.empty() || !options.workloads.empty())
            throw FlowError("--netlist needs --vectors and --out, and takes no --all");
        std::string workload = options.workload.empty() ? workloadOf(options.vectors) : options.workload;
        runs.push_back({options.netlist, options.vectors, options.out, workload, {}, 0});
    } else {
        // List every cell that has a fresh netlist
        if (options.workloads.empty() || !options.vectors.empty() || !options.out.empty())
            throw FlowError("give either --netlist, --vectors and --out, or --all with workload names");
        std::vector<std::string> cells = project.cells;
        cells.insert(cells.end(), project.laterCells.begin(), project.laterCells.end());
        for (const std::string& workload : options.workloads) {
            for (const LibraryInfo& library : project.libraries) {
                for (const std::string& cell : cells) {
                    std::string full = fullCellName(library.name, cell);
                    std::string netlist = options.netlistFolder + "/" + project.corner + "/" + full + ".sp";
                    if (!std::filesystem::exists(netlist)) {
                        std::printf("monitor: %s has no netlist (see reports/twins.md)\n", full.c_str());
                        continue;
                    }
                    runs.push_back({netlist, options.vectorFolder + "/" + full + "." + workload + ".vec",
                                    options.stressFolder + "/" + library.name + "/" + workload + "/" + full + ".digital.json",
                                    workload, {}, 0});
                }
            }
        }
        if (runs.empty())
            throw FlowError("no cell of the project has a netlist under " + options.netlistFolder + "/" + project.corner);
    }

    // Check every input and target before the first stress file is written
    for (MonitorRun& run : runs) {
        checkWriteTarget(run.out);
        measure(run, workloads, options.workloadConfig, project.vdd);
    }

    // Write the stress files
    for (const MonitorRun& run : runs) {
        writeStress(run.out, run.stress);
        std::printf("monitor: %s (%zu transistors, %zu vectors)\n", run.out.c_str(), run.stress.transistors.size(),
                    run.vectorCount);
        std::fflush(stdout);
    }
}

}  // namespace

void addMonitorCommand(CLI::App& app)
{
    auto options = std::make_shared<MonitorOptions>();
    CLI::App* command = app.add_subcommand("monitor", "write the digital golden stress of each transistor");
    command->add_option("--config", options->config, "project configuration")->capture_default_str();
    command->add_option("--workloads-config", options->workloadConfig, "workload definitions, which give each vector count")
        ->capture_default_str();
    command->add_option("--netlist", options->netlist, "cell netlist (build/netlists/CORNER/CELL.sp)");
    command->add_option("--vectors", options->vectors, "vector stream (tests/cases/workloads/CELL.WORKLOAD.vec)");
    command->add_option("--out", options->out, "stress file (build/stress/LIB/WORKLOAD/CELL.digital.json)");
    command->add_option("--workload", options->workload, "workload name; taken from the vector file name if left out");
    command->add_option("--all", options->workloads, "run every cell with a netlist for these workloads");
    command->add_option("--netlists", options->netlistFolder, "netlist folder for --all")->capture_default_str();
    command->add_option("--workloads", options->vectorFolder, "vector folder for --all")->capture_default_str();
    command->add_option("--stress", options->stressFolder, "stress folder for --all")->capture_default_str();
    command->callback([options] { runMonitor(*options); });
}

}  // namespace idle
