// Tests on the device tables and netlists that a flow run has built
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "ageing/occupancy.h"
#include "common/error.h"
#include "common/project.h"
#include "devices/playback.h"
#include "common/text.h"
#include "devices/table.h"
#include "netlist/netlist.h"
#include "solver/bench.h"
#include "solver/solver.h"
#include "spice/deck.h"
#include "spice/echo.h"
#include "spice/raw.h"
#include "spice/runs.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

// These tests read the tables of IDLE_STRESS_DEVICES/CONDITION, the condition of config/pdo_assumed.toml,
// and the fresh netlists of IDLE_STRESS_NETLISTS/CORNER. make check-tables runs them after a flow run has
// built both; make check leaves them out.

namespace {

// The tables that a flow run left, every one of them; none is a failure
std::vector<DeviceTable> storedTables()
{
    const char* folder = std::getenv("IDLE_STRESS_DEVICES");
    if (!folder || !*folder)
        throw FlowError("IDLE_STRESS_DEVICES names no folder of device tables; run make check-tables");
    StressCondition condition = loadStressCondition(std::string(PROJECT_ROOT) + "/config/pdo_assumed.toml");
    std::string path = std::string(folder) + "/" + condition.name;
    if (!std::filesystem::is_directory(path))
        throw FlowError(path + " does not exist; build the device tables first");
    std::vector<std::string> files;
    for (const auto& entry : std::filesystem::directory_iterator(path))
        if (entry.path().extension() == ".tbl")
            files.push_back(entry.path().string());
    if (files.empty())
        throw FlowError(path + " holds no device table");
    std::sort(files.begin(), files.end());
    std::vector<DeviceTable> tables;
    for (const std::string& file : files)
        tables.push_back(readDeviceTable(file, condition));
    return tables;
}

}  // namespace

// A charge interpolant whose slopes disagree with its node values bulges midway between two Vds levels:
// the capacitance there errs by about 1.5 r / L for a misfit r on an edge of length L, and the earlier
// tables, which took ngspice's capacitances as the slopes of fitted charges, erred by 0.011 fF midway
// and by nothing on the levels. The charges' own slopes leave the error midway no larger than on the
// levels, within the curl of ngspice's capacitances: about 6.5e-3 fF/V
// (PlaybackSpice.DrainChargeSlopesOfTheHdPfetCurlAroundAFace), which changes the fit's misfit across
// one 50 mV cell by about 3e-4 fF. The check allows 0.001 fF.
//
// Points: three gate and three source levels off the grid, between the rails, with every Vds level
// that keeps the drain between the rails and the point midway to the next level; each capacitance is
// judged as the playback judges it.
TEST(StoredTables, CapacitanceErrorMidwayBetweenVdsLevelsIsNoLargerThanOnThem)
{
    std::vector<DeviceTable> tables = storedTables();
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    std::string scratch = scratchFolder("idle-stress-stored");

    // Draw the points of every table: off the grid in Vg and the source level, on a Vds level or midway
    std::vector<std::vector<BiasPoint>> points(tables.size());
    std::vector<std::vector<bool>> midway(tables.size());
    std::vector<SpiceJob> jobs;
    for (size_t t = 0; t < tables.size(); ++t) {
        const DeviceTable& table = tables[t];
        double side = drainSide(table.polarity);
        bool pfet = side < 0;
        for (double gate : {0.0014, 0.4123, 0.9876})
            for (double from : {0.0763, 0.3679, 0.6766}) {
                double vg = pfet ? gate : table.vdd - gate, level = pfet ? table.vdd - from : from;
                for (size_t k = 1; k + 1 < table.deltas.count; ++k)
                    for (bool half : {false, true}) {
                        double u = table.deltas.step * (double(k) + (half ? 0.5 : 0.0));
                        double delta = u + u * u / (2 * table.deltas.bend);
                        double drain = level + side * delta;
                        if (drain < 0 || drain > table.vdd)
                            continue;
                        points[t].push_back({vg, drain, level, false});
                        midway[t].push_back(half);
                    }
            }
        PlaybackModels models;
        models.lines = projectModels(project, table.temperature).lines;
        models.options = std::string(PROJECT_ROOT) + "/decks/options.spice";
        jobs.push_back({scratch + "/" + table.device, playbackDeck(table, points[t], models), "levels " + table.device});
        std::printf("StoredTables: %s: %zu points on and between the Vds levels\n", table.device.c_str(), points[t].size());
    }
    std::fflush(stdout);
    int workers = std::getenv("IDLE_STRESS_JOBS") ? std::max(1, std::atoi(std::getenv("IDLE_STRESS_JOBS"))) : 2;
    std::vector<std::string> logs = runSpiceJobs(jobs, workers);

    // Compare the worst error on the levels and midway
    for (size_t t = 0; t < tables.size(); ++t) {
        DeviceModel model(tables[t]);
        std::vector<ReferenceSample> reference = readPlaybackLog(logs[t], points[t].size(), jobs[t].folder);
        double worst[2] = {0, 0};
        size_t where[2] = {0, 0};
        for (size_t k = 0; k < points[t].size(); ++k) {
            DeviceSample sample = model.evaluate(points[t][k].vg, points[t][k].vd, points[t][k].vs);
            for (int i = 0; i < 3; ++i)
                for (int j = 0; j < 3; ++j) {
                    double error = judgeCapacitance(sample.capacitance[i][j], reference[k].capacitance[i][j]).error;
                    if (error > worst[midway[t][k]]) {
                        worst[midway[t][k]] = error;
                        where[midway[t][k]] = k;
                    }
                }
        }
        for (int half : {0, 1}) {
            const BiasPoint& point = points[t][where[half]];
            std::printf("StoredTables: %s: worst capacitance %s %.4f fF at Vg %.4f, Vd %.4f, Vs %.4f V\n",
                        tables[t].device.c_str(), half ? "midway" : "on the levels", worst[half], point.vg, point.vd,
                        point.vs);
        }
        EXPECT_LE(worst[1], worst[0] + 0.001) << tables[t].device;
    }
    std::filesystem::remove_all(scratch);
}

namespace {

// The fresh nand3_1 of every library whose device types all have a table; none is a failure
struct StoredCell {
    std::string library;
    CellNetlist cell;
    std::map<std::string, DeviceModel> models;
};

std::vector<StoredCell> storedCells(const std::string& name)
{
    const char* netlists = std::getenv("IDLE_STRESS_NETLISTS");
    if (!netlists || !*netlists)
        throw FlowError("IDLE_STRESS_NETLISTS names no folder of netlists; run make check-tables");
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    std::vector<DeviceTable> tables = storedTables();
    std::vector<StoredCell> cells;
    for (const LibraryInfo& library : project.libraries) {
        std::string path = std::string(netlists) + "/" + project.corner + "/" + library.name + "__" + name + ".sp";
        if (!std::filesystem::is_regular_file(path))
            throw FlowError(path + " does not exist; build the netlists first");
        StoredCell stored{library.name, readCellNetlist(path), {}};
        bool complete = true;
        for (const Transistor& device : stored.cell.transistors) {
            auto table = std::find_if(tables.begin(), tables.end(),
                                      [&](const DeviceTable& t) { return t.device == device.deviceType; });
            if (table == tables.end())
                complete = false;
            else if (!stored.models.count(device.deviceType))
                stored.models.emplace(device.deviceType, DeviceModel(*table));
        }
        std::printf("StoredTables: %s %s: %s\n", library.name.c_str(), name.c_str(),
                    complete ? "every device type has a table" : "some device type has no table, left out");
        if (complete)
            cells.push_back(std::move(stored));
    }
    if (cells.empty())
        throw FlowError("no library has a table of every device type of " + name);
    return cells;
}

// ngspice on the same cell with held inputs: the settled voltage of every free node, and each one's
// voltage after a transient to `end` from the operating point with the `start` nodes held there
struct HeldReference {
    std::vector<double> settled, after;
};

HeldReference ngspiceHeld(const StoredCell& stored, const Circuit& circuit, const std::map<std::string, double>& levels,
                          const std::map<std::string, double>& start, double end, double vdd, double temperature)
{
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    std::string folder = scratchFolder("idle-stress-held") + "/" + stored.library;
    std::string netlist = writeScratch(folder, "cell.sp", spiceText(stored.cell));

    // Name the ports, the sources and the nodes to print
    std::string ports = cellPorts(stored.cell), sources, ics, settled, held;
    for (const auto& [pin, level] : levels)
        sources += "V" + pin + " " + pin + " 0 " + deckNumber(level) + "\n";
    const std::vector<int>& free = circuit.freeNodes();
    for (size_t k = 0; k < free.size(); ++k) {
        const std::string& net = circuit.nodeName(free[k]);
        std::string probe = std::count(stored.cell.ports.begin(), stored.cell.ports.end(), net) ? net : "xdut." + net;
        if (start.count(net))
            ics += " v(" + probe + ")=" + deckNumber(start.at(net));
        settled += "let s" + std::to_string(k) + " = v(" + probe + ")\necho \"settled " + std::to_string(k) + " $&s" +
                   std::to_string(k) + "\"\n";
        held += "meas tran h" + std::to_string(k) + " find v(" + probe + ") at=" + deckNumber(end) + "\necho \"held " +
                std::to_string(k) + " $&h" + std::to_string(k) + "\"\n";
    }
    std::string deck = fillTemplate(readFile(std::string(PROJECT_ROOT) + "/tests/cases/solver/cell_hold.spice"),
                                    {{"cell", stored.cell.name},
                                     {"temperature", deckNumber(temperature)},
                                     {"models", projectModels(project, temperature).lines},
                                     {"netlist", netlist},
                                     {"options", std::filesystem::absolute("decks/options.spice").string()},
                                     {"ports", ports},
                                     {"vdd", deckNumber(vdd)},
                                     {"sources", sources},
                                     {"start", ics},
                                     {"settled", settled},
                                     {"end", deckNumber(end)},
                                     {"held", held}});
    std::string log = runSpiceJobs({{folder + "/run", deck, stored.cell.name + " held"}}, 1)[0];
    HeldReference reference;
    reference.settled.assign(free.size(), std::nan(""));
    reference.after.assign(free.size(), std::nan(""));
    for (const EchoLine& line : readEchoLines(log, "settled", 1, free.size(), folder + "/run"))
        reference.settled[line.index] = line.number(0, "settled voltage");
    for (const EchoLine& line : readEchoLines(log, "held", 1, free.size(), folder + "/run"))
        reference.after[line.index] = line.number(0, "voltage after the transient");
    for (size_t k = 0; k < free.size(); ++k)
        if (!std::isfinite(reference.settled[k]) || !std::isfinite(reference.after[k]))
            throw FlowError(folder + "/run/run.log gives no voltage of " + circuit.nodeName(free[k]));
    std::filesystem::remove_all(folder);
    return reference;
}

}  // namespace

// Review case S1 and a node between two off devices: nand3_1 held at A = 0, B = 1, C = 0 at the stress
// condition. The nfets of A and C are off, so the two stack nodes between them float on leakage. The
// solver's settled state must lie within 20 mV (the solver's node bound) of ngspice's operating point on
// every node, and so must every node after 10 us from stack nodes at 1.2 V and the output at VDD. The
// review's deck (ReviewCases.StackNodesDrainAtMissionTemperature) starts ngspice with uic, so that its
// sources step up from 0 V in the first step and kick the stack nodes to about 2 V, and the output below
// the tables' grid; this run starts from ngspice's operating point with the stack nodes held at 1.2 V.
TEST(StoredTables, Nand3StackNodesSettleWhereNgspicePutsThem)
{
    StressCondition condition = loadStressCondition(std::string(PROJECT_ROOT) + "/config/pdo_assumed.toml");
    const double vdd = condition.vdd, end = 10e-6;
    const std::map<std::string, double> levels = {{"A", 0.0}, {"B", vdd}, {"C", 0.0}};
    for (const StoredCell& stored : storedCells("nand3_1")) {
        // The settled state with every source at its level
        std::map<std::string, Waveform> held;
        for (const auto& [pin, level] : levels)
            held[pin] = Waveform{{{0.0, level}}};
        Circuit steady = cellCircuit(stored.cell, stored.models, held, vdd, 0);
        std::vector<double> settled = settle(steady);

        // The stack nodes start at 1.2 V and the output at VDD, where ngspice's operating point with the
        // stack nodes held at 1.2 V puts it
        std::map<std::string, double> start;
        std::vector<double> voltages(steady.nodeCount(), 0.0);
        for (int node : steady.freeNodes()) {
            bool output = steady.nodeName(node) == "Y";
            voltages[node] = output ? vdd : 1.2;
            if (!output)
                start[steady.nodeName(node)] = 1.2;
        }
        std::vector<SolverPoint> points = simulate(steady, end, {}, voltages);
        const Circuit& circuit = steady;
        HeldReference reference = ngspiceHeld(stored, circuit, levels, start, end, vdd, condition.temperature);

        const std::vector<int>& free = circuit.freeNodes();
        for (size_t k = 0; k < free.size(); ++k) {
            int node = free[k];
            std::printf("StoredTables: %s nand3_1 %s: settled %.4f V (ngspice %.4f V), after 10 us %.4f V (ngspice %.4f V)\n",
                        stored.library.c_str(), circuit.nodeName(node).c_str(), settled[node], reference.settled[k],
                        points.back().voltages[node], reference.after[k]);
            EXPECT_NEAR(settled[node], reference.settled[k], 0.020) << stored.library << " " << circuit.nodeName(node);
            EXPECT_NEAR(points.back().voltages[node], reference.after[k], 0.020) << stored.library << " " << circuit.nodeName(node);
        }
        std::printf("StoredTables: %s nand3_1: %zu solver points to 10 us\n", stored.library.c_str(), points.size());
    }
}

namespace {

// A cell's inputs as ramps: each pin toggles at its listed times, from its start level, in `ramp`
std::map<std::string, Waveform> toggling(const std::map<std::string, std::pair<double, std::vector<double>>>& pins,
                                         double vdd, double ramp)
{
    std::map<std::string, Waveform> inputs;
    for (const auto& [pin, plan] : pins) {
        double level = plan.first;
        Waveform wave{{{0.0, level}}};
        for (double at : plan.second) {
            wave.corners.push_back({at, level});
            level = vdd - level;
            wave.corners.push_back({at + ramp, level});
        }
        inputs[pin] = wave;
    }
    return inputs;
}

}  // namespace

// The solver against ngspice on switching cells at the stress condition, compared at ngspice's own time
// points (0.5 ps maximum step) on every free node: nand3_1 at 10 fF and inv_8 at 70 fF, the loads of the
// architecture's budget runs, with 100 ps ramps. The bound is the solver's, 20 mV. This is a test of the
// solver on a few edges, not the bench over the workloads.
TEST(StoredTables, SwitchingCellsFollowNgspiceWithin20mV)
{
    StressCondition condition = loadStressCondition(std::string(PROJECT_ROOT) + "/config/pdo_assumed.toml");
    const double vdd = condition.vdd, ramp = 100e-12, end = 8e-9;
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    struct Case {
        const char* cell;
        double load;
        std::map<std::string, std::pair<double, std::vector<double>>> pins;
    };
    const Case cases[] = {
        {"nand3_1", 10e-15, {{"A", {0.0, {1e-9, 3e-9, 5e-9}}}, {"B", {vdd, {}}}, {"C", {vdd, {2e-9, 6e-9}}}}},
        {"inv_8", 70e-15, {{"A", {0.0, {1e-9, 4e-9}}}}},
    };
    for (const Case& item : cases) {
        for (const StoredCell& stored : storedCells(item.cell)) {
            std::map<std::string, Waveform> inputs = toggling(item.pins, vdd, ramp);
            Circuit circuit = cellCircuit(stored.cell, stored.models, inputs, vdd, item.load);
            auto started = std::chrono::steady_clock::now();
            std::vector<SolverPoint> points = simulate(circuit, end);
            double solverSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

            // Run ngspice on the same cell, sources and load, with the bench's deck
            std::string folder = scratchFolder("idle-stress-edges") + "/" + stored.library;
            std::string netlist = writeScratch(folder, "cell.sp", spiceText(stored.cell));
            std::vector<std::string> probes;
            std::string deck = referenceDeck(stored.cell, circuit, inputs, item.load,
                                             projectModels(project, condition.temperature).lines + "\n.temp " +
                                                 deckNumber(condition.temperature),
                                             vdd, "a few edges", end, netlist, probes);
            started = std::chrono::steady_clock::now();
            runSpiceJobs({{folder + "/run", deck, stored.cell.name + " edges"}}, 1);
            double spiceSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
            std::vector<RawPlot> plots = readRawFile(folder + "/run/" + benchReferenceFile);
            ASSERT_EQ(plots.size(), 1u);
            const RawPlot& plot = plots[0];

            // Compare every free node at every ngspice point
            double worst = 0, at = 0;
            std::string where;
            const std::vector<int>& free = circuit.freeNodes();
            for (size_t k = 0; k < free.size(); ++k) {
                size_t column = plot.column(probes[k]);
                for (size_t p = 0; p < plot.points; ++p) {
                    double time = plot.at(p, 0), error = std::fabs(solverVoltage(points, free[k], time) - plot.at(p, column));
                    if (error > worst) {
                        worst = error;
                        at = time;
                        where = circuit.nodeName(free[k]);
                    }
                }
            }
            std::printf("StoredTables: %s %s at %.0f fF: %zu solver points in %.3f s, %zu ngspice points in %.3f s "
                        "(with its model load), worst %.2f mV on %s at %.4f ns\n",
                        stored.library.c_str(), item.cell, item.load * 1e15, points.size(), solverSeconds, plot.points,
                        spiceSeconds, worst * 1e3, where.c_str(), at * 1e9);
            EXPECT_LT(worst, 0.020) << stored.library << " " << item.cell;
            std::filesystem::remove_all(folder);
        }
    }
}
