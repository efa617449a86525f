// ageing subcommands
#include "commands.h"

namespace idle {

void addAgeCommand(CLI::App& app)
{
    app.add_subcommand("age", "placeholder");
}

}  // namespace idle
