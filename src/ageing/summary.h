// Shift summary table
#pragma once

#include <string>
#include <vector>

#include "ageing/shifts.h"

namespace idle {

// Markdown table of every transistor's duty cycle and shift under each workload, side by side.
// Every table must hold the same cells and transistors; a transistor missing from one is an error.
std::string shiftSummary(const std::string& library, const std::vector<std::string>& workloads,
                         const std::vector<std::vector<ShiftRow>>& tables, const std::string& generator);

}  // namespace idle
