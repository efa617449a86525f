// workload subcommands
#include <cstdio>
#include <memory>
#include <utility>

#include "commands.h"
#include "common/text.h"
#include "netlist/netlist.h"
#include "workload/vectors.h"

namespace idle {

namespace {

struct WorkloadOptions {
    std::vector<std::string> netlists;
    std::string out;
    std::string config = "config/workloads.toml";
};

void runWorkload(const WorkloadOptions& options)
{
    WorkloadConfig config = loadWorkloads(options.config);

    // Read every netlist and check every target before the first stream is written
    std::vector<std::pair<std::string, VectorStream>> streams;
    for (const std::string& path : options.netlists) {
        CellNetlist cell = readCellNetlist(path);
        for (auto& [name, stream] : makeWorkloads(cell.inputPins(), config)) {
            std::string target = options.out + "/" + cell.name + "." + name + ".vec";
            checkWriteTarget(target);
            streams.emplace_back(target, std::move(stream));
        }
    }

    // Write the streams
    for (const auto& [target, stream] : streams) {
        writeVectors(target, stream);
        std::string names;
        for (const std::string& pin : stream.pins)
            names += " " + pin;
        std::printf("workload: %s, pins%s, %zu vectors\n", target.c_str(), names.c_str(), stream.vectors.size());
    }
}

}  // namespace

void addWorkloadCommand(CLI::App& app)
{
    auto options = std::make_shared<WorkloadOptions>();
    CLI::App* command = app.add_subcommand("workload", "write the random and sleep vector streams of each cell");
    command->add_option("--netlist", options->netlists, "cell netlists (build/netlists/CORNER/CELL.sp)")->required();
    command->add_option("--out", options->out, "folder for CELL.WORKLOAD.vec")->required();
    command->add_option("--config", options->config, "workload definitions")->capture_default_str();
    command->callback([options] { runWorkload(*options); });
}

}  // namespace idle
