// Kit Liberty facts
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "common/project.h"
#include "liberty/model.h"
#include "liberty/reader.h"

namespace idle {

// Index grid of one kit table, read from the table itself and never from its template.
struct KitGrid {
    std::vector<double> slews;  // index_1, ns
    std::vector<double> loads;  // index_2, pF

    bool operator==(const KitGrid& other) const { return slews == other.slews && loads == other.loads; }
    bool operator!=(const KitGrid& other) const { return !(*this == other); }
};

struct KitArc {
    std::string relatedPin;
    std::string sense;  // timing_sense
    std::string type;   // timing_type as stated, empty when the kit states none
    std::string when;   // empty when the kit states none
    KitGrid cellRise, cellFall, riseTransition, fallTransition;
};

struct KitPin {
    std::string name;
    std::string direction;
    std::string function;  // outputs
    std::optional<double> maxTransition;   // ns, as stated
    std::optional<double> maxCapacitance;  // pF, as stated
    std::vector<KitArc> arcs;              // timing groups of an output, one per related pin, in kit order
};

struct KitCell {
    std::string name;
    std::vector<KitPin> pins;  // in kit order

    const KitPin& pin(const std::string& pinName) const;
    std::vector<std::string> inputs() const;
    std::vector<std::string> outputs() const;

    // The grid that every delay and transition table of the cell shares; differing grids are an error.
    KitGrid timingGrid() const;
};

class KitLibrary {
public:
    // Reads the kit Liberty (.lib or .lib.gz) and its header.
    explicit KitLibrary(const std::string& path);

    const std::string& path() const { return path_; }
    const LibraryHeader& header() const { return header_; }
    const LibertyGroup& tree() const { return library_; }

    // Facts of one cell by full name; a missing cell or table index fails naming the cell.
    KitCell cell(const std::string& fullName) const;

private:
    std::string path_;
    LibertyGroup library_;
    LibraryHeader header_;
};

// The kit Liberty of a library at the project's timing corner.
KitLibrary readKitLibrary(const LibraryInfo& library);

// Header facts of a library group, as the writer repeats them.
LibraryHeader readLibraryHeader(const LibertyGroup& library);

}  // namespace idle
