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

// The cases of one related pin and output, with the Liberty timing sense they make.
struct ArcGroup {
    std::string relatedPin;
    std::string outputPin;
    std::string sense;  // positive_unate, negative_unate or non_unate
    std::vector<ArcCase> cases;
};

// Every arc of an output: for each input pin, every side state in which the output follows the pin.
// A pin that never moves the output gets no group.
std::vector<ArcGroup> arcsOf(const std::string& outputPin, const Function& function, const std::vector<std::string>& inputs);

}  // namespace idle
