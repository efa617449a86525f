// Timing arcs from a cell function
#include "characterise/arcs.h"

#include <algorithm>
#include <optional>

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

        // Collect the side states in which the output follows the pin, and those in which it inverts it
        ArcGroup follows{pin, outputPin, "positive_unate", {}, ""}, inverts{pin, outputPin, "negative_unate", {}, ""};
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

            std::string when = whenText(others, sideState);
            for (bool inputRises : {true, false}) {
                bool outputRises = inputRises ? high : low;
                (high ? follows : inverts).cases.push_back({pin, outputPin, outputRises, inputRises, sideState, when});
            }
        }

        // Write the inverting group first, as the kits do
        for (const ArcGroup* group : {&inverts, &follows})
            if (!group->cases.empty())
                groups.push_back(*group);
    }
    return groups;
}

std::vector<ArcGroup> followTimingGroups(const std::vector<ArcGroup>& groups, const std::vector<TimingGroupKey>& kit,
                                         const std::string& cell)
{
    std::vector<ArcGroup> followed;
    std::map<std::string, int> allowed;  // how many kit groups take each case
    auto caseName = [](const ArcCase& arcCase) {
        return arcCase.relatedPin + (arcCase.inputRises ? " rising" : " falling") + " with " +
               (arcCase.when.empty() ? "no side input" : arcCase.when);
    };

    for (const TimingGroupKey& key : kit) {
        std::string name = key.relatedPin + " to its output (" + key.sense + (key.when.empty() ? "" : ", when " + key.when) + ")";
        ArcGroup group{key.relatedPin, "", key.sense, {}, key.when};
        std::optional<Function> condition;
        if (!key.when.empty())
            condition = Function::parse(key.when);
        for (const ArcGroup& source : groups) {
            if (source.relatedPin != key.relatedPin || source.sense != key.sense)
                continue;
            group.outputPin = source.outputPin;
            for (const ArcCase& arcCase : source.cases) {
                if (condition) {
                    for (const std::string& variable : condition->variables())
                        if (!arcCase.sideState.count(variable))
                            throw FlowError(cell + ": the kit's timing group " + name + " names " + variable +
                                            ", which is no side input of " + key.relatedPin);
                    if (!condition->evaluate(arcCase.sideState))
                        continue;
                }
                group.cases.push_back(arcCase);
                ++allowed[caseName(arcCase)];
            }
        }
        if (group.cases.empty())
            throw FlowError(cell + ": the kit's timing group " + name + " allows no side state in which the function "
                            "moves the output that way");
        followed.push_back(group);
    }

    // Every side state must stand in a kit group, so that no measured case is lost
    for (const ArcGroup& source : groups)
        for (const ArcCase& arcCase : source.cases)
            if (!allowed.count(caseName(arcCase)))
                throw FlowError(cell + ": " + caseName(arcCase) + " moves the output, but no timing group of the kit "
                                "allows it");
    return followed;
}

}  // namespace idle
