// Liberty cells from measured tables
#pragma once

#include "characterise/characterise.h"
#include "liberty/kit.h"
#include "liberty/model.h"

namespace idle {

// Takes, at every point, the slowest side state's delay and that state's transition, for one output edge.
void slowestTables(const CellResult& result, const GroupResult& group, bool outputRises, Table2D& delay, Table2D& transition);

// The Liberty cell of one measured cell: pins in the kit's order, every arc with the slowest side state,
// pin capacitance, leakage by state and its mean. A missing figure throws FlowError naming the cell.
CellModel cellModel(const CellResult& result, const KitCell& facts, double area);

}  // namespace idle
