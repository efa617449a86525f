// netlist subcommands
#include <algorithm>
#include <cstdio>
#include <memory>

#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "netlist/netlist.h"

namespace idle {

void addNetlistCommand(CLI::App& app)
{
    struct Options {
        std::string config = "config/cells.toml";
        std::string folder = "build/netlists";
        std::string twins = "reports/twins.md";
        bool aged = false;
        std::string shifts, corner, golden;
        std::vector<std::string> cells;
    };
    auto options = std::make_shared<Options>();

    CLI::App* command = app.add_subcommand("netlist", "Write the cell netlists for ngspice, fresh or aged");
    command->add_option("--config", options->config, "project configuration")->capture_default_str();
    command->add_option("--out", options->folder, "netlist folder; files go to OUT/CORNER/CELL.sp")->capture_default_str();
    command->add_option("--twins", options->twins, "twin table of the fresh run")->capture_default_str();
    command->add_option("--cells", options->cells, "short cell names (default: the project's cells and later cells)")
        ->delimiter(',');
    command->add_flag("--aged", options->aged, "write aged netlists from a shift table");
    command->add_option("--shifts", options->shifts, "shift table, reports/shifts/LIB.WORKLOAD.csv");
    command->add_option("--corner", options->corner, "aged corner, as tt_025C_1v80_random_10y");
    command->add_option("--golden", options->golden, "golden of the shifts to apply (digital or analog)");

    command->callback([options]() {
        Project project = loadProject(options->config);
        if (!options->aged) {
            if (!options->shifts.empty() || !options->corner.empty() || !options->golden.empty())
                throw FlowError("--shifts, --corner and --golden belong to --aged");

            // Take a selection of the project's cells, such as the CI sample, without the later cells
            if (!options->cells.empty()) {
                for (const std::string& cell : options->cells)
                    if (std::find(project.cells.begin(), project.cells.end(), cell) == project.cells.end())
                        throw FlowError("--cells: " + cell + " is not among the cells of " + options->config);
                project.cells = options->cells;
                project.laterCells.clear();
            }
            NetlistRun run = writeFreshNetlists(project, options->folder, options->folder + "/devices.toml", options->twins);
            std::printf("netlist: %zu netlists, %zu cells missing\n", run.netlists.size(), run.missing.size());
            return;
        }
        if (options->shifts.empty() || options->corner.empty() || options->golden.empty())
            throw FlowError("--aged needs --shifts, --corner and --golden");
        if (!options->cells.empty())
            throw FlowError("--cells belongs to the fresh netlists; --aged writes every cell of the shift table");
        std::vector<std::string> paths =
            writeAgedNetlists(project, options->shifts, options->corner, options->golden, options->folder);
        std::printf("netlist: %zu aged netlists for %s\n", paths.size(), options->corner.c_str());
    });
}

}  // namespace idle
