// characterise subcommands
#include "commands.h"

namespace idle {

void addCharacteriseCommand(CLI::App& app)
{
    app.add_subcommand("characterise", "placeholder");
}

void addGridCommand(CLI::App& app)
{
    app.add_subcommand("grid", "placeholder");
}

}  // namespace idle
