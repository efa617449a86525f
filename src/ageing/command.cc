// ageing subcommands
#include <cstdio>
#include <memory>

#include "ageing/occupancy.h"
#include "ageing/shifts.h"
#include "ageing/summary.h"
#include "commands.h"
#include "common/text.h"
#include "spice/runs.h"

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
    std::string ages;
    for (double years : config.reportYears)
        ages += formatNumber(years, 4) + " y, ";
    std::printf("age: %zu stress files, report ages %slifetime %g s, %d threads\n", options.stressFiles.size(), ages.c_str(),
                config.lifetime, workers);
    std::printf("age: DC growth from one to ten years %.3f (nbti), %.3f (pbti)\n", config.nbti.bands.growth, config.pbti.bands.growth);
    std::fflush(stdout);

    std::vector<ShiftRow> rows = ageStressFiles(config, options.stressFiles, workers);
    writeShifts(options.out, rows);
    std::printf("age: wrote %zu rows to %s\n", rows.size(), options.out.c_str());
}

struct SummaryOptions {
    std::string library;
    std::vector<std::string> workloads;
    std::string folder = "reports/shifts";
    std::string config = "config/pdo_assumed.toml";
};

void runSummary(const SummaryOptions& options)
{
    std::vector<std::vector<ShiftRow>> tables;
    for (const std::string& workload : options.workloads)
        tables.push_back(readShifts(options.folder + "/" + options.library + "." + workload + ".csv"));
    std::string generator = "idle-stress summary --library " + options.library;
    PdoConfig config = loadPdoConfig(options.config);
    std::string path = options.folder + "/" + options.library + ".md";
    writeFile(path, shiftSummary(options.library, options.workloads, tables, generator, config.lifetime / kSecondsPerYear) +
                        growthSummary(config) + recoverySummary(config, options.library, options.workloads, tables));
    std::printf("summary: wrote %s\n", path.c_str());
}

}  // namespace

void addSummaryCommand(CLI::App& app)
{
    auto options = std::make_shared<SummaryOptions>();
    CLI::App* command = app.add_subcommand("summary", "table of every transistor's duty cycle and shift under each workload");
    command->add_option("--library", options->library, "kit library, such as sky130_fd_sc_hdll")->required();
    command->add_option("--workloads", options->workloads, "workloads, side by side")->required()->delimiter(',');
    command->add_option("--folder", options->folder, "folder of the shift tables")->capture_default_str();
    command->add_option("--config", options->config, "defect parameters, for the lifetime and the DC growth")
        ->capture_default_str();
    command->callback([options] { runSummary(*options); });
}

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
