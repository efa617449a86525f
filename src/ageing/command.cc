// ageing subcommands
#include <cstdio>
#include <memory>

#include "ageing/occupancy.h"
#include "ageing/shifts.h"
#include "commands.h"
#include "common/jobs.h"

namespace idle {

namespace {

struct AgeOptions {
    std::vector<std::string> stressFiles;
    std::string out;
    std::string config = "config/pdo_assumed.toml";
};

void runAge(const AgeOptions& options)
{
    PdoConfig config = loadPdoConfig(options.config);
    int workers = defaultWorkers();
    std::printf("age: %zu stress files, lifetime %g s, %d threads\n", options.stressFiles.size(), config.lifetime, workers);
    std::fflush(stdout);

    std::vector<ShiftRow> rows = ageStressFiles(config, options.stressFiles, config.lifetime, workers);
    writeShifts(options.out, rows);
    std::printf("age: wrote %zu rows to %s\n", rows.size(), options.out.c_str());
}

}  // namespace

void addAgeCommand(CLI::App& app)
{
    auto options = std::make_shared<AgeOptions>();
    CLI::App* command = app.add_subcommand("age", "mean BTI threshold shift of every transistor at end of life");
    command->add_option("--stress", options->stressFiles, "stress files of one workload (build/stress/LIB/WORKLOAD/*.json)")
        ->required();
    command->add_option("--out", options->out, "shift table to write (reports/shifts/LIB.WORKLOAD.csv)")->required();
    command->add_option("--config", options->config, "defect parameters")->capture_default_str();
    command->callback([options] { runAge(*options); });
}

}  // namespace idle
