// ngspice binary raw files
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace idle {

struct RawPlot {
    std::string title;  // Title:
    std::string name;   // Plotname:
    bool complex = false;
    std::vector<std::string> variables;  // as written, lower case; the sweep or time scale comes first
    size_t points = 0;
    std::vector<double> real;       // points * variables, row-major (point, variable)
    std::vector<double> imaginary;  // the same shape when complex, else empty
    std::string source;             // file the plot was read from, for messages
    size_t number = 0;              // position in that file, from 1

    // Case-insensitive; the first match when ngspice writes a name twice (v1#branch is also i(v1)).
    // Throws FlowError naming the variable, the plot and the file when it is absent.
    size_t column(const std::string& variable) const;

    // The real part; throws FlowError when either index is out of range.
    double at(size_t point, size_t variable) const;
};

// Reads every plot of a binary raw file in file order, as ngspice writes them with appendwrite. Any
// fault throws FlowError naming the path, the plot and the header line or byte offset.
std::vector<RawPlot> readRawFile(const std::string& path);

// The same on bytes already in memory; the path is only for messages.
std::vector<RawPlot> parseRaw(const std::string& bytes, const std::string& path);

}  // namespace idle
