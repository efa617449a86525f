// Kit cells on the bench for second simulations
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "kit_cache.h"
#include "netlist/netlist.h"
#include "spice/deck.h"
#include "spice/echo.h"
#include "spice/runs.h"
#include "support.h"
#include "workload/vectors.h"

namespace idle::support {

// One kit cell through the characterise command in a folder of its own, and hand-written decks of its edges
// for second simulations
struct CellBench {
    const std::string root = PROJECT_ROOT;
    Project project = loadProject(root + "/config/cells.toml");
    WorkloadConfig workload = loadWorkloads(root + "/config/workloads.toml");
    std::string library, shortName;
    std::string folder;
    CellNetlist cell;
    std::string netlist;

    CellBench(const std::string& libraryName, const std::string& cellName)
        : library(libraryName), shortName(cellName), folder(scratchFolder("idle-stress-" + cellName)),
          cell(readKitCell(project.library(libraryName), fullCellName(libraryName, cellName))),
          netlist(folder + "/netlists/" + cell.name + ".sp")
    {
        writeFile(netlist, spiceText(cell));
    }
    ~CellBench() { std::filesystem::remove_all(folder); }

    // Write a grid file that holds this cell alone
    std::string gridFile(const IndexGrid& grid) const
    {
        std::string path = folder + "/grids.toml";
        writeGrids(path, {{cell.name, grid}}, "the test bench of " + cell.name);
        return path;
    }

    // Run the characterise command on this cell alone
    CellResult characterise(const std::string& grids) const
    {
        std::string out = folder + "/arcs";
        runSubcommand(addCharacteriseCommand, {"characterise", "--library", library, "--cells", shortName, "--netlists",
                                               folder + "/netlists", "--grids", grids, "--out", out, "--runs",
                                               folder + "/runs", "--jobs", "2"});
        return readCellResult(out + "/" + cell.name + ".json");
    }

    // Take the thresholds and the derate from the kit's header
    Thresholds thresholds() const { return thresholdsOf(kit(library).header()); }

    // Lay the edges out as characterisation does: the previous one from 10 ps with the workload's ramp, a
    // workload period at rest, where the precondition run takes the inner nodes, then the measured one 10 ps later
    double measuredStart() const { return 10e-12 + workload.ramp + workload.period + 10e-12; }

    // Write a deck of one case: its pin makes both edges while the side inputs hold, and ngspice steps 1 ps at most.
    // At rest, the pin holds its start level from the DC operating point instead of making the previous edge.
    std::string edgeDeck(const ArcCase& arcCase, double ramp, double load, double stop, const std::string& measures,
                         bool rested = false) const
    {
        double vdd = project.vdd;
        double start = arcCase.inputRises ? 0 : vdd, end = vdd - start;
        double previousEnd = 10e-12 + workload.ramp, edge = measuredStart();
        std::string pwl = "pwl(0 " + deckNumber(end) + " 10p " + deckNumber(end) + " " + deckNumber(previousEnd) + " " +
                          deckNumber(start) + " " + deckNumber(edge) + " " + deckNumber(start) + " " +
                          deckNumber(edge + ramp) + " " + deckNumber(end) + ")";
        if (rested)
            pwl = "pwl(0 " + deckNumber(start) + " " + deckNumber(edge) + " " + deckNumber(start) + " " +
                  deckNumber(edge + ramp) + " " + deckNumber(end) + ")";
        std::string ports;
        for (const std::string& port : cell.ports)
            ports += " " + port;
        SpiceModels models = projectModels(project, project.temperature);

        std::string deck = "* " + caseFolderName(arcCase) + " of " + cell.name + " after the pin's previous edge\n" +
                           models.lines + "\n.include \"" + deckPath(netlist) + "\"\n.include \"" +
                           deckPath(models.options) + "\"\n.temp " + deckNumber(project.temperature) + "\n";
        deck += "Xdut" + ports + " " + cell.name + "\nVvpwr VPWR 0 " + deckNumber(vdd) + "\nVvgnd VGND 0 0\nVvpb VPB 0 " +
                deckNumber(vdd) + "\nVvnb VNB 0 0\n";
        for (const auto& [pin, high] : arcCase.sideState)
            deck += "V" + pin + " " + pin + " 0 " + deckNumber(high ? vdd : 0) + "\n";
        deck += "V" + arcCase.relatedPin + " " + arcCase.relatedPin + " 0 " + pwl + "\nCload " + arcCase.outputPin +
                " 0 " + deckNumber(load * 1e-12) + "\n";
        deck += ".control\nset num_threads=1\ntran 1p " + deckNumber(stop) + " 0 1p\n" + measures + "quit\n.endc\n.end\n";
        return deck;
    }

    // Simulate each case on its own at one point, after the recent edge or at rest; returns the 50% delays in ns,
    // in case order
    std::vector<double> secondDelays(const std::vector<ArcCase>& cases, double slew, double load, bool rested = false) const
    {
        Thresholds limits = thresholds();
        double vdd = project.vdd;

        // Write one deck a case
        std::vector<SpiceJob> jobs;
        for (const ArcCase& arcCase : cases) {
            double ramp = rampTime(slew, limits, arcCase.inputRises) * 1e-9;
            double inputLevel = vdd * (arcCase.inputRises ? limits.inputRise : limits.inputFall) / 100;
            double outputLevel = vdd * (arcCase.outputRises ? limits.outputRise : limits.outputFall) / 100;
            double stop = measuredStart() + ramp + 3e-9 + 60e-9 * load;
            std::string measures = "meas tran delay trig v(" + arcCase.relatedPin + ") val=" + deckNumber(inputLevel) +
                                   (arcCase.inputRises ? " rise=1" : " fall=1") + " targ v(" + arcCase.outputPin +
                                   ") val=" + deckNumber(outputLevel) + (arcCase.outputRises ? " rise=1" : " fall=1") +
                                   "\necho \"side 0 $&delay\"\n";
            std::string name = caseFolderName(arcCase) + (rested ? "_rested" : "");
            jobs.push_back({folder + "/second/" + name, edgeDeck(arcCase, ramp, load, stop, measures, rested),
                            cell.name + " " + name});
        }

        // Run them and read each delay
        std::vector<std::string> logs = runSpiceJobs(jobs, 2);
        std::vector<double> delays;
        for (size_t k = 0; k < jobs.size(); ++k) {
            std::vector<EchoLine> lines = readEchoLines(logs[k], "side", 1, 1, jobs[k].folder);
            if (lines.size() != 1)
                throw FlowError("no delay in " + jobs[k].folder + "/run.log");
            delays.push_back(lines[0].number(0, "delay") * 1e9);
        }
        return delays;
    }

    // Simulate one inner net of a case up to the moment the measured edge starts, and return its voltage
    double innerVoltage(const ArcCase& arcCase, const std::string& net, double load) const
    {
        double edge = measuredStart();
        std::string measures = "meas tran level find v(xdut." + net + ") at=" + deckNumber(edge) +
                               "\necho \"node 0 $&level\"\n";
        SpiceJob job{folder + "/node/" + caseFolderName(arcCase), edgeDeck(arcCase, workload.ramp, load, edge + 20e-12, measures),
                     cell.name + " " + caseFolderName(arcCase) + " " + net};
        std::string log = runSpiceJobs({job}, 1)[0];
        std::vector<EchoLine> lines = readEchoLines(log, "node", 1, 1, job.folder);
        if (lines.size() != 1)
            throw FlowError("no voltage of " + net + " in " + job.folder + "/run.log");
        return lines[0].number(0, net);
    }
};

}  // namespace idle::support
