// liberty subcommands
#include "commands.h"

namespace idle {

void addLibertyCommand(CLI::App& app)
{
    app.add_subcommand("liberty", "placeholder");
}

}  // namespace idle
