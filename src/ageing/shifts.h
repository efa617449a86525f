// Threshold shift tables
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "ageing/occupancy.h"
#include "workload/stress.h"

namespace idle {

// One row of reports/shifts/LIB.WORKLOAD.csv.
struct ShiftRow {
    std::string cell;        // full cell name
    std::string transistor;  // instance name as in the kit netlist
    std::string polarity;    // nfet or pfet
    std::string golden;      // digital or analog
    double dutyCycle = 0;    // share of time under stress
    double shift = 0;        // V, the mean threshold increase at the end of life, never negative
    std::vector<std::pair<double, double>> earlier;  // (years, V) at the report ages before the end of life
};

// Largest shift (V) for which the delay fit holds. Every step takes shifts from 0 to this.
constexpr double kShiftLimit = 0.1;

// The CSV has the header "cell,transistor,polarity,golden,duty_cycle,dvth_mV", followed by one column
// "dvth_<years>y_mV" for each earlier age, oldest first. Every row must hold the same ages. The reader
// refuses a shift outside 0 to kShiftLimit in any column, naming the file and line.
void writeShifts(const std::string& path, const std::vector<ShiftRow>& rows);
std::vector<ShiftRow> readShifts(const std::string& path);

// {transistor: shift in V} of one cell and golden; throws FlowError if the cell has no rows.
std::map<std::string, double> shiftsOf(const std::vector<ShiftRow>& rows, const std::string& cell, const std::string& golden);

// One row per transistor at the configured lifetime and report ages, computed on up to `workers` threads, in
// the order of the stress file. A shift above kShiftLimit throws FlowError naming the cell and transistor.
std::vector<ShiftRow> ageCell(const PdoConfig& config, const CellStress& stress, int workers = 1);

// Rows of every stress file, which must share one workload and name each cell and golden once.
// Prints one progress line per cell; a failure names the file.
std::vector<ShiftRow> ageStressFiles(const PdoConfig& config, const std::vector<std::string>& paths, int workers);

}  // namespace idle
