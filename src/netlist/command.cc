// netlist subcommands
#include "commands.h"

namespace idle {

void addNetlistCommand(CLI::App& app)
{
    app.add_subcommand("netlist", "placeholder");
}

}  // namespace idle
