// playback subcommand
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <memory>
#include <optional>

#include "ageing/occupancy.h"
#include "commands.h"
#include "common/error.h"
#include "common/options.h"
#include "common/project.h"
#include "common/text.h"
#include "devices/playback.h"
#include "devices/table.h"
#include "netlist/netlist.h"
#include "spice/runs.h"

namespace idle {

namespace {

struct PlaybackOptions {
    std::string config = "config/cells.toml";
    std::string assumed = "config/pdo_assumed.toml";
    std::string tables;  // FOLDER/CONDITION unless given
    std::string folder = kDeviceFolder;
    std::string devices = "build/netlists/devices.toml";
    std::vector<std::string> libraries;
    std::string runs = runRoot + "/playback";
    std::string header;
    std::string report;
    size_t points = 1000;
    uint64_t seed = 1;
    std::optional<int> jobs;  // one run a core unless given
    std::optional<double> temperature, vdd;
};

double secondsSince(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// The command line as the report quotes it, every default spelled out
std::string commandLine(const PlaybackOptions& options)
{
    std::string line = "idle-stress playback --assumed " + options.assumed + " --tables " + options.tables + " --devices " +
                       options.devices;
    if (!options.libraries.empty()) {
        line += " --libraries ";
        for (size_t k = 0; k < options.libraries.size(); ++k)
            line += (k ? "," : "") + options.libraries[k];
    }
    line += " --points " + std::to_string(options.points) + " --seed " + std::to_string(options.seed);
    if (!options.header.empty())
        line += " --header " + options.header;
    else
        line += " --config " + options.config;
    if (options.temperature)
        line += " --temperature " + formatNumber(*options.temperature);
    if (options.vdd)
        line += " --vdd " + formatNumber(*options.vdd);
    if (!options.report.empty())
        line += " --report " + options.report;
    return line;
}

// Read the table of every listed type and hold it to the list and to the stress condition
std::vector<DeviceTable> readTables(const PlaybackOptions& options, const StressCondition& condition)
{
    std::vector<DeviceType> types = typesOfLibraries(readDeviceList(options.devices), options.libraries, options.devices);
    for (const DeviceType& type : types) {
        std::string path = options.tables + "/" + type.key + ".tbl";
        if (!std::filesystem::is_regular_file(path))
            throw FlowError(options.devices + " lists " + type.key + ", but there is no table " + path);
    }

    std::vector<DeviceTable> tables;
    for (const DeviceType& type : types) {
        std::string path = options.tables + "/" + type.key + ".tbl";
        DeviceTable table = readDeviceTable(path, condition);
        if (table.device != type.key || table.model != type.model || table.polarity != (type.pfet ? "pfet" : "nfet"))
            throw FlowError(path + " holds " + table.polarity + " " + table.device + " (" + table.model + "), but " +
                            options.devices + " lists " + type.key + " (" + type.model + ")");
        if (options.temperature && !sameNumber(*options.temperature, table.temperature))
            throw FlowError(path + " is at " + formatNumber(table.temperature) + " C, but --temperature is " +
                            formatNumber(*options.temperature));
        if (options.vdd && !sameNumber(*options.vdd, table.vdd))
            throw FlowError(path + " is at " + formatNumber(table.vdd) + " V, but --vdd is " + formatNumber(*options.vdd));
        tables.push_back(std::move(table));
    }
    return tables;
}

void runPlayback(const PlaybackOptions& options)
{
    if (!options.report.empty())
        checkWriteTarget(options.report);
    int workers = options.jobs ? *options.jobs : defaultWorkers();

    // Take the tables of the stress condition, from its folder unless one is given
    StressCondition condition = loadStressCondition(options.assumed);
    PlaybackOptions settled = options;
    if (settled.tables.empty())
        settled.tables = options.folder + "/" + condition.name;
    std::vector<DeviceTable> tables = readTables(settled, condition);

    // Take the sign-off header, or the project's models at the table's temperature
    PlaybackModels models;
    if (!options.header.empty()) {
        if (!std::filesystem::is_regular_file(options.header))
            throw FlowError("model header " + options.header + " does not exist");
        models.header = options.header;
    } else {
        Project project = loadProject(options.config);
        models.lines = modelLines(project.models, project.modelSection, project.modelFiles);
    }

    // Draw the points and write one deck per type
    std::vector<std::vector<BiasPoint>> points;
    std::vector<SpiceJob> jobs;
    for (const DeviceTable& table : tables) {
        points.push_back(drawBiasPoints(table, options.points, options.seed));
        size_t near = std::count_if(points.back().begin(), points.back().end(),
                                    [](const BiasPoint& point) { return point.nearDiagonal; });
        std::string folder = options.runs + "/" + table.device;
        jobs.push_back({folder, playbackDeck(table, points.back(), models), "playback " + table.device});
        std::printf("playback: %s: %zu points drawn, %zu near Vd = Vs, run in %s\n", table.device.c_str(),
                    points.back().size(), near, folder.c_str());
    }
    std::fflush(stdout);

    auto start = std::chrono::steady_clock::now();
    std::vector<std::string> logs = runSpiceJobs(jobs, workers);
    double spiceSeconds = secondsSince(start);

    // Evaluate the table model at every point and compare
    std::vector<PlaybackResult> results;
    for (size_t n = 0; n < tables.size(); ++n) {
        auto begin = std::chrono::steady_clock::now();
        std::vector<ReferenceSample> reference = readPlaybackLog(logs[n], points[n].size(), jobs[n].folder);
        DeviceModel model(tables[n]);
        std::vector<DeviceSample> samples;
        for (const BiasPoint& point : points[n])
            samples.push_back(model.evaluate(point.vg, point.vd, point.vs));
        results.push_back(comparePlayback(tables[n].device, points[n], samples, reference));
        results.back().tableCommand = tables[n].command;
        std::printf("playback: %s: %zu points compared from %s, ngspice %.1f s for all types, table %.2f s\n",
                    tables[n].device.c_str(), points[n].size(), jobs[n].folder.c_str(), spiceSeconds,
                    secondsSince(begin));
    }

    // Print the sign-off lines and the report, then refuse a class without a value
    for (const PlaybackResult& result : results)
        std::fputs(signoffLines(result).c_str(), stdout);
    std::fflush(stdout);
    if (!options.report.empty()) {
        writeFile(options.report, playbackReport(results, tables.front().condition, commandLine(settled)));
        std::printf("wrote %s\n", options.report.c_str());
    }
    checkEveryClass(results);
}

}  // namespace

void addPlaybackCommand(CLI::App& app)
{
    auto options = std::make_shared<PlaybackOptions>();
    CLI::App* command = app.add_subcommand("playback", "compare the device tables with direct ngspice runs at random bias points");
    command->add_option("--tables", options->tables, "folder of the device tables TYPE.tbl (default: FOLDER/CONDITION)");
    command->add_option("--folder", options->folder, "folder that holds a folder of tables a condition")->capture_default_str();
    command->add_option("--assumed", options->assumed, "defect parameters, which hold the stress condition")
        ->capture_default_str();
    command->add_option("--devices", options->devices, "device list; every type needs a table")->capture_default_str();
    command->add_option("--libraries", options->libraries, "only the types that cells of these libraries use")
        ->delimiter(',');
    command->add_option("--points", options->points, "bias points per type")
        ->capture_default_str()
        ->check(countValidator("the count of points", 1, kMaxPlaybackPoints));
    command->add_option("--seed", options->seed, "seed of the point draw")
        ->capture_default_str()
        ->check(countValidator("the seed", 0, std::numeric_limits<uint64_t>::max()));
    command->add_option("--runs", options->runs, "folder below which each type's ngspice run gets a folder")
        ->capture_default_str();
    command->add_option("--jobs", options->jobs, "parallel ngspice runs (default: one a core)")->check(runCountValidator());
    command->add_option("--config", options->config, "project configuration, for the models")->capture_default_str();
    command->add_option("--header", options->header, "model header with its own .temp, instead of the project's models");
    command->add_option("--temperature", options->temperature, "temperature the tables must have (C)");
    command->add_option("--vdd", options->vdd, "supply the tables must have (V)");
    command->add_option("--report", options->report, "Markdown report to write");
    command->callback([options] { runPlayback(*options); });
}

}  // namespace idle
