// Shift summary table
#pragma once

#include <string>
#include <vector>

#include "ageing/occupancy.h"
#include "ageing/shifts.h"

namespace idle {

// Markdown table of every transistor's duty cycle and shift at each report age and at the end of life
// (`lifetimeYears`), under each workload, side by side. Every table must hold the same cells, transistors
// and ages; a transistor missing from one is an error.
std::string shiftSummary(const std::string& library, const std::vector<std::string>& workloads,
                         const std::vector<std::vector<ShiftRow>>& tables, const std::string& generator,
                         double lifetimeYears);

// Markdown table of the DC shift at vref and the mission temperature at each report age and at the end of
// life, for both polarities, with the ten-year to one-year ratio that loadPdoConfig holds to its band.
std::string growthSummary(const PdoConfig& config);

// Markdown table of the end-of-life shift of every inv_8 transistor under each workload, beside the shift
// of its polarity after one year of DC stress at vref and after 1e3 s of rest that follows it. A library
// without inv_8 rows gets the DC figures alone, with a line that says so.
std::string recoverySummary(const PdoConfig& config, const std::string& library, const std::vector<std::string>& workloads,
                            const std::vector<std::vector<ShiftRow>>& tables);

}  // namespace idle
