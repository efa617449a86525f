// Subcommands of idle-stress
#pragma once

#include <CLI/CLI.hpp>

namespace idle {

void addNetlistCommand(CLI::App& app);       // netlist/command.cc
void addDevicesCommand(CLI::App& app);       // devices/command.cc
void addPlaybackCommand(CLI::App& app);      // devices/playback_command.cc
void addSolverBenchCommand(CLI::App& app);   // solver/command.cc
void addWorkloadCommand(CLI::App& app);      // workload/command.cc
void addMonitorCommand(CLI::App& app);       // workload/monitor_command.cc
void addAgeCommand(CLI::App& app);           // ageing/command.cc
void addSummaryCommand(CLI::App& app);       // ageing/command.cc
void addCharacteriseCommand(CLI::App& app);  // characterise/command.cc
void addGridCommand(CLI::App& app);          // characterise/command.cc
void addRestBenchCommand(CLI::App& app);     // characterise/rest_command.cc
void addLibertyCommand(CLI::App& app);       // liberty/command.cc
void addCompareCommand(CLI::App& app);       // liberty/compare_command.cc
void addSignoffSummaryCommand(CLI::App& app);  // report/command.cc

}  // namespace idle
