// Liberty cells from measured tables
#include "liberty/assemble.h"

#include <algorithm>
#include <cmath>

#include "characterise/grid.h"
#include "common/error.h"

namespace idle {

namespace {

// The side state of the largest delay at one point, after one history
const CaseResult* slowestCase(const GroupResult& group, bool outputRises, bool rested, size_t i, size_t j)
{
    const CaseResult* slowest = nullptr;
    for (const CaseResult& caseResult : group.cases) {
        if (caseResult.arcCase.outputRises != outputRises)
            continue;
        auto delay = [rested, i, j](const CaseResult& one) { return (rested ? one.restedDelay : one.delay)[i][j]; };
        if (!slowest || delay(caseResult) > delay(*slowest))
            slowest = &caseResult;
    }
    return slowest;
}

void keepWorst(HistoryShare& worst, double share, double slew, double load)
{
    if (share > worst.share)
        worst = {share, slew, load};
}

}  // namespace

Balanced balanceHistories(double recent, double rested)
{
    double recentBound = arcBound(recent), restedBound = arcBound(rested);
    return {(recent * restedBound + rested * recentBound) / (recentBound + restedBound),
            std::fabs(rested - recent) / (recentBound + restedBound)};
}

HistorySpread slowestTables(const CellResult& result, const GroupResult& group, bool outputRises, Table2D& delay,
                            Table2D& transition)
{
    delay = {result.slews, result.loads, {}};
    transition = delay;
    delay.values.assign(result.slews.size(), std::vector<double>(result.loads.size()));
    transition.values = delay.values;
    HistorySpread spread;
    bool found = false;
    for (size_t i = 0; i < result.slews.size(); ++i) {
        for (size_t j = 0; j < result.loads.size(); ++j) {
            const CaseResult* recent = slowestCase(group, outputRises, false, i, j);
            const CaseResult* rested = slowestCase(group, outputRises, true, i, j);
            if (!recent)
                continue;
            found = true;

            // Take each figure between its two histories
            Balanced delays = balanceHistories(recent->delay[i][j], rested->restedDelay[i][j]);
            Balanced transitions = balanceHistories(recent->transition[i][j], rested->restedTransition[i][j]);
            delay.values[i][j] = delays.value;
            transition.values[i][j] = transitions.value;
            keepWorst(spread.delay, delays.share, result.slews[i], result.loads[j]);
            keepWorst(spread.transition, transitions.share, result.slews[i], result.loads[j]);
        }
    }
    if (!found)
        throw FlowError(result.cell + ": " + group.relatedPin + " to " + group.outputPin + " has no " +
                        (outputRises ? "rising" : "falling") + " output case");
    return spread;
}

double historyBoundFactor(const CellResult& result)
{
    return result.stackNets.empty() ? 1.0 : stackBoundFactor;
}

CellModel cellModel(const CellResult& result, const KitCell& facts, double area, std::vector<LeftOutArc>* leftOut)
{
    double factor = historyBoundFactor(result);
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
            HistorySpread rise = slowestTables(result, group, true, arc.cellRise, arc.riseTransition);
            HistorySpread fall = slowestTables(result, group, false, arc.cellFall, arc.fallTransition);

            // Leave out an arc that misses its histories
            LeftOutArc worst{result.cell, group.relatedPin, name, arc.when, true, true, rise.delay, factor};
            for (auto [outputRises, spread] : {std::pair{true, rise}, std::pair{false, fall}})
                for (bool delay : {true, false}) {
                    const HistoryShare& share = delay ? spread.delay : spread.transition;
                    if (share.share > worst.worst.share) {
                        worst.outputRises = outputRises;
                        worst.delay = delay;
                        worst.worst = share;
                    }
                }
            if (worst.worst.share > factor) {
                if (leftOut)
                    leftOut->push_back(worst);
                continue;
            }
            pin.arcs.push_back(arc);
        }
        bool measured = std::any_of(result.groups.begin(), result.groups.end(),
                                    [&name](const GroupResult& group) { return group.outputPin == name; });
        if (!measured)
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

bool completeCell(const CellModel& cell)
{
    return std::all_of(cell.pins.begin(), cell.pins.end(),
                       [](const PinModel& pin) { return pin.direction != "output" || !pin.arcs.empty(); });
}

}  // namespace idle
