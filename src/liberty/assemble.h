// Liberty cells from measured tables
#pragma once

#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "liberty/kit.h"
#include "liberty/model.h"

namespace idle {

// A figure between its two histories (CaseResult), and the share of the arc bound (5% or 2 ps of each
// history's own value) by which it misses either. The value is the one that misses both by the same share.
struct Balanced {
    double value = 0;  // ns
    double share = 0;
};
Balanced balanceHistories(double recent, double rested);

// The worst share of a table over its points, and where it lies.
struct HistoryShare {
    double share = 0;
    double slew = 0, load = 0;  // ns, pF
};
struct HistorySpread {
    HistoryShare delay, transition;
};

// Takes, at every point and after each history, the slowest side state's delay and that state's transition,
// for one output edge, and writes each between its two histories.
HistorySpread slowestTables(const CellResult& result, const GroupResult& group, bool outputRises, Table2D& delay,
                            Table2D& transition);

// Bound of the arcs of a cell on its two histories, as a factor on the arc bound: stackBoundFactor for a
// cell with a series stack, 1 for any other.
double historyBoundFactor(const CellResult& result);

// An arc that cellModel leaves out, because a table misses its histories by more than the cell's bound.
struct LeftOutArc {
    std::string cell, relatedPin, outputPin, when;
    bool outputRises = false, delay = false;  // the table of the worst miss
    HistoryShare worst;
    double factor = 1;
};

// The Liberty cell of one measured cell: pins in the kit's order, every arc with the slowest side state,
// pin capacitance, leakage by state and its mean. An arc whose delay or transition misses its histories by
// more than the cell's bound is not written, and is added to leftOut; an output may so keep no arc, and
// completeCell tells. A missing figure throws FlowError naming the cell.
CellModel cellModel(const CellResult& result, const KitCell& facts, double area, std::vector<LeftOutArc>* leftOut = nullptr);

// Whether every output of a cell keeps an arc; a cell that fails this is not written.
bool completeCell(const CellModel& cell);

}  // namespace idle
