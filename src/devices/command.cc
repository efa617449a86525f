// idle-stress devices
#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>

#include "ageing/occupancy.h"
#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "devices/sweeps.h"
#include "devices/table.h"
#include "netlist/netlist.h"
#include "spice/deck.h"
#include "spice/runs.h"

namespace idle {

namespace {

struct DevicesOptions {
    std::string config = "config/cells.toml";
    std::string assumed = "config/pdo_assumed.toml";
    std::string devices = "build/netlists/devices.toml";
    std::string out = kDeviceFolder;
    std::string runs = runRoot;
    std::vector<std::string> libraries, types;
    int jobs = 0;
};

std::string commandLine(const DevicesOptions& options, const std::string& type)
{
    return "idle-stress devices --config " + options.config + " --assumed " + options.assumed + " --devices " +
           options.devices + " --out " + options.out + " --types " + type;
}

void runDevices(const DevicesOptions& options)
{
    // Read the project, the stress condition and the device list
    Project project = loadProject(options.config);
    StressCondition condition = loadStressCondition(options.assumed);
    std::vector<DeviceType> types = typesOfLibraries(readDeviceList(options.devices), options.libraries, options.devices);
    for (const std::string& wanted : options.types) {
        bool found = false;
        for (const DeviceType& type : types)
            found = found || type.key == wanted;
        if (!found)
            throw FlowError("device type " + wanted + " is not in " + options.devices);
    }

    // Set up one run a type and check every output path before the first run
    SpiceModels models = projectModels(project, condition.temperature);
    std::vector<DeviceSweepSetup> setups;
    std::vector<SpiceJob> jobs;
    for (const DeviceType& type : types) {
        if (!options.types.empty() && std::find(options.types.begin(), options.types.end(), type.key) == options.types.end())
            continue;
        DeviceSweepSetup setup;
        setup.type = type;
        setup.condition = condition;
        setup.models = models;
        setup.folder = options.runs + "/devices/" + condition.name + "/" + type.key;
        setup.command = commandLine(options, type.key);
        checkWriteTarget(deviceTablePath(options.out, condition.name, type.key));
        jobs.push_back({setup.folder, sweepDeck(setup), type.key + " at " + condition.name});
        setups.push_back(setup);
    }
    int workers = options.jobs > 0 ? options.jobs : defaultWorkers();

    // Remove the old tables, so no later step reads one that this run did not make
    for (const DeviceSweepSetup& setup : setups)
        std::filesystem::remove(deviceTablePath(options.out, condition.name, setup.type.key));

    // Run the sweeps, then read and write each table
    std::printf("devices: %zu device types at %s, %d at a time; each run takes minutes\n", setups.size(),
                condition.name.c_str(), workers);
    std::fflush(stdout);
    auto start = std::chrono::steady_clock::now();
    std::vector<double> seconds;
    runSpiceJobs(jobs, workers, &seconds);
    for (size_t k = 0; k < setups.size(); ++k) {
        DeviceTable table = readSweeps(setups[k]);
        std::string path = deviceTablePath(options.out, condition.name, setups[k].type.key);
        writeDeviceTable(path, table);
        std::printf("devices: %s, ngspice run of %.0f s on one thread\n", path.c_str(), seconds[k]);
    }
    double total = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::printf("devices: %zu tables in %.0f s\n", setups.size(), total);
}

}  // namespace

void addDevicesCommand(CLI::App& app)
{
    auto options = std::make_shared<DevicesOptions>();
    CLI::App* command = app.add_subcommand("devices", "current and charge tables of every device type at the stress condition");
    command->add_option("--config", options->config, "project configuration")->capture_default_str();
    command->add_option("--assumed", options->assumed, "defect parameters, which hold the stress condition")
        ->capture_default_str();
    command->add_option("--devices", options->devices, "device list of the netlist step")->capture_default_str();
    command->add_option("--out", options->out, "folder of the tables, one folder a condition")->capture_default_str();
    command->add_option("--runs", options->runs, "folder below which each ngspice run gets a folder of its own")
        ->capture_default_str();
    command->add_option("--libraries", options->libraries, "only the types that cells of these libraries use")
        ->delimiter(',');
    command->add_option("--types", options->types, "device type keys (default: every type of the list)")->delimiter(',');
    command->add_option("--jobs", options->jobs, "parallel ngspice runs (default: one a core)")->check(runCountValidator());
    command->callback([options] { runDevices(*options); });
}

}  // namespace idle
