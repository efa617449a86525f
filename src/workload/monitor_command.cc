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
    std::string netlist, vectors, out, workload;
    std::vector<std::string> workloads;
    std::string netlistFolder = "build/netlists";
    std::string vectorFolder = "tests/cases/workloads";
    std::string stressFolder = "build/stress";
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

void monitorOne(const std::string& netlist, const std::string& vectors, const std::string& out,
                const std::string& workload, double vdd)
{
    CellNetlist cell = readCellNetlist(netlist);
    VectorStream stream = readVectors(vectors);
    CellStress stress;
    try {
        stress = digitalStress(cell, stream, vdd, workload);
    } catch (const FlowError& error) {
        throw FlowError(netlist + " with " + vectors + ": " + error.what());
    }
    writeStress(out, stress);
    std::printf("monitor: %s (%zu transistors, %zu vectors)\n", out.c_str(), stress.transistors.size(),
                stream.vectors.size());
    std::fflush(stdout);
}

void runMonitor(const MonitorOptions& options)
{
    Project project = loadProject(options.config);

    // Run one cell
    if (!options.netlist.empty()) {
        if (options.vectors.empty() || options.out.empty() || !options.workloads.empty())
            throw FlowError("--netlist needs --vectors and --out, and takes no --all");
        std::string workload = options.workload.empty() ? workloadOf(options.vectors) : options.workload;
        monitorOne(options.netlist, options.vectors, options.out, workload, project.vdd);
        return;
    }

    // Run every cell that has a fresh netlist
    if (options.workloads.empty() || !options.vectors.empty() || !options.out.empty())
        throw FlowError("give either --netlist, --vectors and --out, or --all with workload names");
    std::vector<std::string> cells = project.cells;
    cells.insert(cells.end(), project.laterCells.begin(), project.laterCells.end());
    int count = 0;
    for (const std::string& workload : options.workloads) {
        for (const LibraryInfo& library : project.libraries) {
            for (const std::string& cell : cells) {
                std::string full = fullCellName(library.name, cell);
                std::string netlist = options.netlistFolder + "/" + project.corner + "/" + full + ".sp";
                if (!std::filesystem::exists(netlist)) {
                    std::printf("monitor: %s has no netlist (see reports/twins.md)\n", full.c_str());
                    continue;
                }
                std::string vectors = options.vectorFolder + "/" + full + "." + workload + ".vec";
                std::string out = options.stressFolder + "/" + library.name + "/" + workload + "/" + full + ".digital.json";
                monitorOne(netlist, vectors, out, workload, project.vdd);
                ++count;
            }
        }
    }
    if (count == 0)
        throw FlowError("no cell of the project has a netlist under " + options.netlistFolder + "/" + project.corner);
}

}  // namespace

void addMonitorCommand(CLI::App& app)
{
    auto options = std::make_shared<MonitorOptions>();
    CLI::App* command = app.add_subcommand("monitor", "write the digital golden stress of each transistor");
    command->add_option("--config", options->config, "project configuration")->capture_default_str();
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
