// Characterisation setup of one cell from the project, the kit Liberty and the cell netlist
#pragma once

#include <string>

#include "characterise/characterise.h"
#include "characterise/grid.h"
#include "common/project.h"
#include "liberty/kit.h"

namespace idle {

// The setup of one cell: its netlist NETLISTS/CELL.sp, the kit's pins, functions and timing groups, the
// project's models and corner, the grid, and the previous edge of the workload. A netlist that holds
// another cell, or whose inputs differ from the kit Liberty's, throws FlowError.
CharacteriseSetup makeSetup(const Project& project, const KitLibrary& kit, const std::string& fullName,
                            const std::string& corner, const std::string& netlistFolder, const IndexGrid& grid,
                            const std::string& runFolder);

}  // namespace idle
