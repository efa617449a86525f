// solver-bench subcommand
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <future>
#include <memory>
#include <optional>

#include "ageing/occupancy.h"
#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "devices/table.h"
#include "netlist/netlist.h"
#include "solver/bench.h"
#include "solver/solver.h"
#include "spice/deck.h"
#include "spice/raw.h"
#include "spice/runs.h"
#include "workload/monitor.h"
#include "workload/vectors.h"

namespace idle {

namespace {

struct BenchOptions {
    std::string config = "config/cells.toml";
    std::string assumed = "config/pdo_assumed.toml";
    std::string build = "build";
    std::string workloads = "tests/cases/workloads";
    std::vector<std::string> libraries, cells;
    std::string header;
    std::string runs = runRoot + "/solver";
    std::optional<int> jobs;
    std::optional<double> temperature, vdd;
};

// One cell on one window of one library
struct BenchCase {
    std::string library, cell, label;
    CellNetlist netlist;
    BenchWindow window;
    std::map<std::string, Waveform> inputs;
    double end = 0, load = 0;
    std::string folder;
};

double secondsSince(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

void runBench(const BenchOptions& options)
{
    int workers = options.jobs ? *options.jobs : defaultWorkers();
    StressCondition condition = loadStressCondition(options.assumed);
    if (options.temperature && !sameNumber(*options.temperature, condition.temperature))
        throw FlowError("--temperature " + formatNumber(*options.temperature) + " is not the stress condition's " +
                        formatNumber(condition.temperature) + " C");
    if (options.vdd && !sameNumber(*options.vdd, condition.vdd))
        throw FlowError("--vdd " + formatNumber(*options.vdd) + " is not the stress condition's " +
                        formatNumber(condition.vdd) + " V");
    Project project = loadProject(options.config);
    std::string models;
    if (!options.header.empty()) {
        if (!std::filesystem::is_regular_file(options.header))
            throw FlowError("model header " + options.header + " does not exist");
        models = ".include \"" + deckPath(options.header) + "\"";
    } else {
        models = modelLines(project.models, project.modelSection, project.modelFiles) + "\n.temp " +
                 formatNumber(condition.temperature, 6);
    }

    // Read every case's netlist, vectors and load, and the tables they need
    std::vector<BenchCase> cases;
    std::map<std::string, DeviceModel> tables;
    for (const std::string& library : options.libraries) {
        for (const std::string& cell : options.cells) {
            std::string full = library + "__" + cell;
            CellNetlist netlist = readCellNetlist(options.build + "/netlists/" + project.corner + "/" + full + ".sp");
            for (const Transistor& device : netlist.transistors)
                if (!tables.count(device.deviceType))
                    tables.emplace(device.deviceType,
                                   DeviceModel(readDeviceTable(deviceTablePath(options.build + "/devices", condition.name,
                                                                               device.deviceType),
                                                               condition)));
            double load = fanoutLoad(options.build + "/lib/" + library + "/idle_stress__" + project.corner + ".lib", full);
            for (const BenchWindow& window : benchWindows()) {
                VectorStream stream = readVectors(options.workloads + "/" + full + "." + window.workload + ".vec");
                BenchCase item{library, cell, window.workload, netlist, window, {}, 0, load, ""};
                item.inputs = windowInputs(stream, window, condition.vdd, kBenchStagger, item.end);
                item.folder = options.runs + "/" + full + "/" + window.workload;
                cases.push_back(std::move(item));
            }
        }
    }
    if (cases.empty())
        throw FlowError("solver-bench: no library and cell given");

    // Write the ngspice decks, run them, and run the solver on every case beside them
    std::vector<SpiceJob> jobs;
    std::vector<std::vector<std::string>> probes(cases.size());
    std::vector<Circuit> circuits;
    for (size_t n = 0; n < cases.size(); ++n) {
        BenchCase& item = cases[n];
        circuits.push_back(cellCircuit(item.netlist, tables, item.inputs, condition.vdd, item.load));
        std::string netlist = item.folder + "/cell.sp";
        std::string deck = referenceDeck(item.netlist, circuits.back(), item.inputs, item.load, models, condition.vdd,
                                         item.label + " at " + condition.name, item.end, netlist, probes[n]);
        writeFile(netlist, spiceText(item.netlist));
        jobs.push_back({item.folder + "/run", deck, item.library + "__" + item.cell + " " + item.label});
        std::printf("solver-bench: %s__%s %s vectors %zu to %zu, load %.2f fF, in %s\n", item.library.c_str(),
                    item.cell.c_str(), item.label.c_str(), item.window.first, item.window.last, item.load * 1e15,
                    item.folder.c_str());
    }
    std::fflush(stdout);
    auto spiceStart = std::chrono::steady_clock::now();
    std::vector<std::string> logs = runSpiceJobs(jobs, workers);
    double spiceSeconds = secondsSince(spiceStart);

    std::vector<std::vector<SolverPoint>> runs(cases.size());
    std::vector<double> solverSeconds(cases.size());
    for (size_t n = 0; n < cases.size(); ++n) {
        auto start = std::chrono::steady_clock::now();
        runs[n] = simulate(circuits[n], cases[n].end);
        solverSeconds[n] = secondsSince(start);
        std::printf("solver-bench: %s__%s %s: %zu solver points in %.1f s\n", cases[n].library.c_str(),
                    cases[n].cell.c_str(), cases[n].label.c_str(), runs[n].size(), solverSeconds[n]);
        std::fflush(stdout);
    }

    // Compare every case at ngspice's own time points
    std::vector<std::string> lines;
    for (size_t n = 0; n < cases.size(); ++n) {
        const BenchCase& item = cases[n];
        RawPlot plot = readBenchReference(jobs[n].folder, item.end);
        std::vector<double> times(plot.points);
        for (size_t p = 0; p < plot.points; ++p)
            times[p] = plot.at(p, 0);
        const Circuit& circuit = circuits[n];
        const std::vector<int>& free = circuit.freeNodes();
        std::vector<std::string> names;
        std::vector<std::vector<double>> reference(free.size(), std::vector<double>(plot.points));
        for (size_t k = 0; k < free.size(); ++k) {
            names.push_back(circuit.nodeName(free[k]));
            size_t column = plot.column(probes[n][k]);
            for (size_t p = 0; p < plot.points; ++p)
                reference[k][p] = plot.at(p, column);
        }
        NodeDifference worst = worstNodeDifference(runs[n], free, names, times, reference);

        // The stress fraction of every transistor, from both at ngspice's times
        auto voltageAt = [&](const std::string& net, size_t p, bool solver) {
            int node = circuit.node(net);
            if (circuit.fixed(node)) {
                std::vector<double> fixed;
                circuit.fixedVoltages(times[p], fixed);
                return fixed[node];
            }
            size_t k = size_t(std::find(free.begin(), free.end(), node) - free.begin());
            return solver ? solverVoltage(runs[n], node, times[p]) : reference[k][p];
        };
        std::vector<std::string> transistors;
        std::vector<double> ourFractions, theirFractions;
        for (const Transistor& device : item.netlist.transistors) {
            std::vector<double> ours(times.size()), theirs(times.size());
            for (size_t p = 0; p < times.size(); ++p) {
                ours[p] = stressVoltage(device.pfet, voltageAt(device.gate, p, true), voltageAt(device.drain, p, true),
                                        voltageAt(device.source, p, true));
                theirs[p] = stressVoltage(device.pfet, voltageAt(device.gate, p, false), voltageAt(device.drain, p, false),
                                          voltageAt(device.source, p, false));
            }
            transistors.push_back(device.name);
            ourFractions.push_back(stressFraction(times, ours, condition.vdd));
            theirFractions.push_back(stressFraction(times, theirs, condition.vdd));
        }
        StressDifference stress = worstStressDifference(transistors, ourFractions, theirFractions);
        std::string key = item.library + "__" + item.cell + "_" + item.label;
        std::printf("solver-bench: %s: worst node %.3f mV on %s at %.4f ns, worst stress fraction %.4f%% on %s, "
                    "solver %.1f s, ngspice %.1f s for all runs\n",
                    key.c_str(), worst.volts * 1e3, worst.node.c_str(), worst.time * 1e9, stress.fraction * 100,
                    stress.transistor.c_str(), solverSeconds[n], spiceSeconds);
        lines.push_back(key + "_node_mV = " + formatNumber(worst.volts * 1e3, 6));
        lines.push_back(key + "_stress_pct = " + formatNumber(stress.fraction * 100, 6));
    }
    for (const std::string& line : lines)
        std::printf("%s\n", line.c_str());
}

}  // namespace

void addSolverBenchCommand(CLI::App& app)
{
    auto options = std::make_shared<BenchOptions>();
    CLI::App* command = app.add_subcommand("solver-bench", "compare the solver with ngspice on workload windows of cells");
    command->add_option("--libraries", options->libraries, "libraries of the cells")->delimiter(',')->required();
    command->add_option("--cells", options->cells, "cells, short names")->delimiter(',')->required();
    command->add_option("--build", options->build, "build folder with devices/, netlists/ and lib/")->capture_default_str();
    command->add_option("--workloads", options->workloads, "folder of the vector streams")->capture_default_str();
    command->add_option("--assumed", options->assumed, "defect parameters, which hold the stress condition")
        ->capture_default_str();
    command->add_option("--config", options->config, "project configuration, for the models")->capture_default_str();
    command->add_option("--header", options->header, "model header with its own .temp, instead of the project's models");
    command->add_option("--temperature", options->temperature, "temperature the stress condition must have (C)");
    command->add_option("--vdd", options->vdd, "supply the stress condition must have (V)");
    command->add_option("--runs", options->runs, "folder below which each case's ngspice run gets a folder")
        ->capture_default_str();
    command->add_option("--jobs", options->jobs, "parallel ngspice runs (default: one a core)")->check(runCountValidator());
    command->callback([options] { runBench(*options); });
}

}  // namespace idle
