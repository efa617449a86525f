// workload subcommands
#include "commands.h"

namespace idle {

void addWorkloadCommand(CLI::App& app)
{
    app.add_subcommand("workload", "placeholder");
}

void addMonitorCommand(CLI::App& app)
{
    app.add_subcommand("monitor", "placeholder");
}

}  // namespace idle
