// Project configuration
#pragma once

#include <string>
#include <vector>

namespace idle {

struct LibraryInfo {
    std::string name;         // sky130_fd_sc_hdll
    std::string kit;          // the signoff kit name, sky130hdll
    std::string netlist;      // expanded path of the kit netlist
    std::string netlistForm;  // "cdl" or "spice"
    std::string liberty;      // expanded path of the kit Liberty at the timing corner
    std::string lef;          // expanded path of the kit LEF
};

struct Project {
    std::string corner;  // tt_025C_1v80
    double vdd = 0;
    double temperature = 0;
    std::string models;        // expanded path of the combined model library
    std::string modelSection;  // tt
    std::vector<std::string> modelFiles;  // includes of the section that decks load, as shell patterns
    std::vector<std::string> cells;       // short names, built in every library
    std::vector<std::string> laterCells;  // short names, not built yet
    std::vector<LibraryInfo> libraries;

    // The CI sample: its cells in every library at the timing corner, and one library on the analog path
    // (device tables and the aged corner of one workload)
    std::vector<std::string> sampleCells;
    std::string sampleAnalogLibrary;
    std::string sampleWorkload;

    const LibraryInfo& library(const std::string& name) const;
};

// Reads config/cells.toml (or another path); throws FlowError on a missing or malformed key.
Project loadProject(const std::string& path = "config/cells.toml");

// The mission's stress condition: the project's models at the stress temperature and supply of
// config/pdo_assumed.toml. Device tables, the solver and the analog golden work there.
struct StressCondition {
    std::string name;        // stress_125C_1v80
    double temperature = 0;  // C
    double vdd = 0;          // V
};

// A condition named as the kit names corners: PREFIX_125C_1v80, PREFIX_025C_1v80, PREFIX_n40C_1v44.
std::string conditionName(const std::string& prefix, double temperature, double vdd);

// Fills an empty corner or cell list with the project's timing corner and cells.
void defaultSelection(const Project& project, std::string& corner, std::vector<std::string>& cells);

// The full cell name, as in sky130_fd_sc_hdll__nand3_1.
std::string fullCellName(const std::string& library, const std::string& cell);

}  // namespace idle
