// Cell area from LEF
#pragma once

#include <map>
#include <string>
#include <vector>

namespace idle {

// Width times height of the SIZE of each named MACRO, in um2; a missing macro or SIZE fails naming it.
std::map<std::string, double> macroAreas(const std::string& lefPath, const std::vector<std::string>& macros);

double macroArea(const std::string& lefPath, const std::string& macro);

}  // namespace idle
