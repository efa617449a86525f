// idle-stress command line
#include <cstdio>
#include <exception>

#include "commands.h"
#include "common/error.h"

int main(int argc, char** argv)
{
    CLI::App app{"idle-stress: BTI ageing of standard cells into NLDM Liberty"};
    app.require_subcommand(1);

    idle::addNetlistCommand(app);
    idle::addDevicesCommand(app);
    idle::addPlaybackCommand(app);
    idle::addSolverBenchCommand(app);
    idle::addWorkloadCommand(app);
    idle::addMonitorCommand(app);
    idle::addAgeCommand(app);
    idle::addSummaryCommand(app);
    idle::addCompareCommand(app);
    idle::addGridCommand(app);
    idle::addCharacteriseCommand(app);
    idle::addRestBenchCommand(app);
    idle::addLibertyCommand(app);
    idle::addSignoffSummaryCommand(app);

    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& error) {
        return app.exit(error);
    } catch (const idle::FlowError& error) {
        std::fprintf(stderr, "idle-stress: error: %s\n", error.what());
        return 1;
    } catch (const std::exception& error) {
        // Report a library failure (file system, JSON, allocation) as an error, not an abort
        std::fprintf(stderr, "idle-stress: error: %s\n", error.what());
        return 1;
    }
    return 0;
}
