// Timing arcs from a cell function
#include "characterise/arcs.h"

#include <algorithm>

#include "common/error.h"

namespace idle {

std::vector<ArcGroup> arcsOf(const std::string& outputPin, const Function& function, const std::vector<std::string>& inputs)
{
    for (const std::string& name : function.variables())
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw FlowError("function of " + outputPin + " names " + name + ", which is no input pin");
    if (inputs.size() > 16)
        throw FlowError("output " + outputPin + " has more than 16 inputs");

    std::vector<ArcGroup> groups;
    for (const std::string& pin : inputs) {
        std::vector<std::string> others;
        for (const std::string& other : inputs)
            if (other != pin)
                others.push_back(other);

        ArcGroup group{pin, outputPin, "", {}};
        bool follows = false, inverts = false;
        for (unsigned state = 0; state < (1u << others.size()); ++state) {
            std::map<std::string, bool> values;
            for (size_t k = 0; k < others.size(); ++k)
                values[others[k]] = (state >> (others.size() - 1 - k)) & 1u;
            std::map<std::string, bool> sideState = values;

            // Compare the output with the pin low and high
            values[pin] = false;
            bool low = function.evaluate(values);
            values[pin] = true;
            bool high = function.evaluate(values);
            if (low == high)
                continue;
            (high ? follows : inverts) = true;

            std::string when = whenText(others, sideState);
            for (bool inputRises : {true, false}) {
                bool outputRises = inputRises ? high : low;
                group.cases.push_back({pin, outputPin, outputRises, inputRises, sideState, when});
            }
        }
        if (group.cases.empty())
            continue;
        group.sense = follows && inverts ? "non_unate" : follows ? "positive_unate" : "negative_unate";
        groups.push_back(group);
    }
    return groups;
}

}  // namespace idle
