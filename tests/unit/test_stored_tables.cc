// Tests on the device tables that a flow run has built
#include <gtest/gtest.h>

#include <algorithm>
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
#include "devices/table.h"
#include "spice/deck.h"
#include "spice/runs.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

// These tests read the tables of IDLE_STRESS_DEVICES/CONDITION, the condition of config/pdo_assumed.toml.
// make check-tables runs them after a flow run has built the tables; make check leaves them out.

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
