// Timing arcs from a cell function
#pragma once

#include <map>
#include <string>
#include <vector>

#include "common/logic.h"

namespace idle {

// One input edge that moves one output, with every other input held.
struct ArcCase {
    std::string relatedPin;
    std::string outputPin;
    bool outputRises = false;
    bool inputRises = false;
    std::map<std::string, bool> sideState;  // every input but relatedPin
    std::string when;                       // the side state in Liberty form
};

// The cases of one related pin and output that share a Liberty timing sense.
struct ArcGroup {
    std::string relatedPin;
    std::string outputPin;
    std::string sense;  // positive_unate or negative_unate
    std::vector<ArcCase> cases;
    std::string when;   // the kit's condition of the timing group, empty when it states none
};

// A timing group of the kit Liberty: its related pin, sense and condition (empty for none).
struct TimingGroupKey {
    std::string relatedPin;
    std::string sense;
    std::string when;
};

// Every arc of an output: for each input pin, a negative_unate group of the side states in which the
// output inverts the pin, and a positive_unate group of those in which it follows the pin, as the kits
// write a pin that drives the output both ways (xnor2 inputs, the select of mux2i). A group without a
// side state is left out, so a pin that never moves the output gets none.
std::vector<ArcGroup> arcsOf(const std::string& outputPin, const Function& function, const std::vector<std::string>& inputs);

// The groups of arcsOf regrouped as the kit's timing groups, in the kit's order: each takes the side
// states of its related pin and sense that its condition allows. A kit group that allows no side state,
// a condition that names a pin outside the side state, and a side state that no kit group allows throw
// FlowError naming `cell`.
std::vector<ArcGroup> followTimingGroups(const std::vector<ArcGroup>& groups, const std::vector<TimingGroupKey>& kit,
                                         const std::string& cell);

}  // namespace idle
