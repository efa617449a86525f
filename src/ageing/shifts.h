// Threshold shift tables
#pragma once

#include <map>
#include <string>
#include <vector>

namespace idle {

// One row of reports/shifts/LIB.WORKLOAD.csv.
struct ShiftRow {
    std::string cell;        // full cell name
    std::string transistor;  // instance name as in the kit netlist
    std::string polarity;    // nfet or pfet
    std::string golden;      // digital or analog
    double dutyCycle = 0;    // share of time under stress
    double shift = 0;        // V, the mean threshold increase, never negative
};

// The CSV has the header "cell,transistor,polarity,golden,duty_cycle,dvth_mV".
void writeShifts(const std::string& path, const std::vector<ShiftRow>& rows);
std::vector<ShiftRow> readShifts(const std::string& path);

// {transistor: shift in V} of one cell and golden; throws FlowError if the cell has no rows.
std::map<std::string, double> shiftsOf(const std::vector<ShiftRow>& rows, const std::string& cell, const std::string& golden);

}  // namespace idle
