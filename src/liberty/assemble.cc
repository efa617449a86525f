// Liberty cells from measured tables
#include "liberty/assemble.h"

#include "common/error.h"

namespace idle {

void slowestTables(const CellResult& result, const GroupResult& group, bool outputRises, Table2D& delay, Table2D& transition)
{
    delay = {result.slews, result.loads, {}};
    transition = delay;
    delay.values.assign(result.slews.size(), std::vector<double>(result.loads.size()));
    transition.values = delay.values;
    bool found = false;
    for (size_t i = 0; i < result.slews.size(); ++i) {
        for (size_t j = 0; j < result.loads.size(); ++j) {
            const CaseResult* slowest = nullptr;
            for (const CaseResult& caseResult : group.cases)
                if (caseResult.arcCase.outputRises == outputRises && (!slowest || caseResult.delay[i][j] > slowest->delay[i][j]))
                    slowest = &caseResult;
            if (!slowest)
                continue;
            found = true;
            delay.values[i][j] = slowest->delay[i][j];
            transition.values[i][j] = slowest->transition[i][j];
        }
    }
    if (!found)
        throw FlowError(result.cell + ": " + group.relatedPin + " to " + group.outputPin + " has no " +
                        (outputRises ? "rising" : "falling") + " output case");
}

CellModel cellModel(const CellResult& result, const KitCell& facts, double area)
{
    CellModel cell;
    cell.name = result.cell;
    cell.area = area;

    // Inputs
    for (const std::string& name : facts.inputs()) {
        auto charge = result.capacitance.find(name);
        if (charge == result.capacitance.end())
            throw FlowError(result.cell + ": no capacitance measured for input " + name);
        PinModel pin;
        pin.name = name;
        pin.direction = "input";
        pin.riseCapacitance = charge->second.rise;
        pin.fallCapacitance = charge->second.fall;
        pin.capacitance = (charge->second.rise + charge->second.fall) / 2;
        pin.maxTransition = result.slews.back();
        cell.pins.push_back(pin);
    }

    // Outputs and their arcs
    for (const std::string& name : facts.outputs()) {
        PinModel pin;
        pin.name = name;
        pin.direction = "output";
        pin.function = facts.pin(name).function;
        pin.maxCapacitance = result.loads.back();
        pin.maxTransition = result.slews.back();
        for (const GroupResult& group : result.groups) {
            if (group.outputPin != name)
                continue;
            TimingArc arc;
            arc.relatedPin = group.relatedPin;
            arc.sense = group.sense;
            arc.when = group.when.empty() ? "1" : group.when;
            slowestTables(result, group, true, arc.cellRise, arc.riseTransition);
            slowestTables(result, group, false, arc.cellFall, arc.fallTransition);
            pin.arcs.push_back(arc);
        }
        if (pin.arcs.empty())
            throw FlowError(result.cell + ": output " + name + " has no measured arc");
        cell.pins.push_back(pin);
    }

    // Leakage by state and its mean
    double total = 0;
    for (const auto& [when, power] : result.leakage) {
        cell.leakage.push_back({when, power});
        total += power;
    }
    if (cell.leakage.empty())
        throw FlowError(result.cell + ": no leakage measured");
    cell.cellLeakage = total / cell.leakage.size();
    return cell;
}

}  // namespace idle
