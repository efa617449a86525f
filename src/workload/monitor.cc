// Digital golden workload
#include "workload/monitor.h"

#include <algorithm>
#include <set>

#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

bool highRail(const std::string& net)
{
    return net == "VPWR" || net == "VPB";
}

bool lowRail(const std::string& net)
{
    return net == "VGND" || net == "VNB";
}

enum class Channel { off, on, unknown };

struct Reach {
    bool high = false;
    bool low = false;
};

// Find the rails a net reaches through channels that are on, or also through those still unknown
Reach reachRails(const CellNetlist& cell, const std::vector<Channel>& channels, const std::string& start, bool weak)
{
    Reach reach;
    std::set<std::string> seen{start};
    std::vector<std::string> pending{start};
    while (!pending.empty()) {
        std::string net = pending.back();
        pending.pop_back();
        for (size_t t = 0; t < cell.transistors.size(); ++t) {
            const Transistor& device = cell.transistors[t];
            if (channels[t] == Channel::off || (channels[t] == Channel::unknown && !weak))
                continue;
            std::string other;
            if (device.drain == net)
                other = device.source;
            else if (device.source == net)
                other = device.drain;
            else
                continue;
            if (highRail(other))
                reach.high = true;
            else if (lowRail(other))
                reach.low = true;
            else if (seen.insert(other).second)
                pending.push_back(other);
        }
    }
    return reach;
}

}  // namespace

double stressVoltage(bool pfet, double gate, double drain, double source)
{
    if (pfet)
        return std::max(drain, source) - gate;
    return gate - std::min(drain, source);
}

std::map<std::string, bool> switchLevels(const CellNetlist& cell, const std::map<std::string, bool>& inputs)
{
    // Fix the rails and the inputs
    std::map<std::string, bool> levels;
    std::vector<std::string> pins = cell.inputPins();
    for (const std::string& pin : pins) {
        auto level = inputs.find(pin);
        if (level == inputs.end())
            throw FlowError(cell.name + ": no level for input " + pin);
        levels[pin] = level->second;
    }
    for (const auto& entry : inputs)
        if (std::find(pins.begin(), pins.end(), entry.first) == pins.end())
            throw FlowError(cell.name + ": " + entry.first + " is no input pin");
    std::set<std::string> nets;
    for (const Transistor& device : cell.transistors)
        for (const std::string& net : {device.drain, device.gate, device.source})
            if (highRail(net) || lowRail(net))
                levels[net] = highRail(net);
            else if (!levels.count(net))
                nets.insert(net);

    // Settle nets until no gate changes
    std::set<std::string> floating;
    for (bool changed = true; changed;) {
        changed = false;
        std::vector<Channel> channels;
        for (const Transistor& device : cell.transistors) {
            auto gate = levels.find(device.gate);
            if (gate == levels.end())
                channels.push_back(Channel::unknown);
            else
                channels.push_back(gate->second != device.pfet ? Channel::on : Channel::off);
        }
        floating.clear();
        for (const std::string& net : nets) {
            if (levels.count(net))
                continue;
            Reach strong = reachRails(cell, channels, net, false);
            Reach weak = reachRails(cell, channels, net, true);
            if (strong.high && strong.low)
                throw FlowError(cell.name + ": net " + net + " is driven both to VPWR and to VGND");
            if (strong.high != strong.low && weak.high != weak.low) {
                levels[net] = strong.high;
                changed = true;
            } else if (!weak.high && !weak.low) {
                floating.insert(net);
            }
        }
    }

    // Demand a level on every gate
    for (const Transistor& device : cell.transistors) {
        if (levels.count(device.gate))
            continue;
        if (floating.count(device.gate))
            throw FlowError(cell.name + ": net " + device.gate + " floats while it drives the gate of " + device.name);
        throw FlowError(cell.name + ": net " + device.gate + ", the gate of " + device.name +
                        ", has no level that switch-level evaluation can settle");
    }
    return levels;
}

CellStress digitalStress(const CellNetlist& cell, const VectorStream& stream, double vdd, const std::string& workload)
{
    if (!(vdd > 0))
        throw FlowError(cell.name + ": VDD " + formatNumber(vdd) + " V is not positive");
    if (!(stream.period > 0))
        throw FlowError(cell.name + ": the vector period is not positive");
    if (stream.vectors.empty())
        throw FlowError(cell.name + ": the vector stream is empty");

    // Match the stream's pins to the cell's inputs
    std::vector<std::string> pins = cell.inputPins();
    for (const std::string& pin : pins)
        if (std::find(stream.pins.begin(), stream.pins.end(), pin) == stream.pins.end())
            throw FlowError(cell.name + ": the vector stream has no pin " + pin);
    if (stream.pins.size() != pins.size())
        throw FlowError(cell.name + ": the vector stream has " + std::to_string(stream.pins.size()) + " pins, the cell " +
                        std::to_string(pins.size()) + " inputs");

    CellStress stress;
    stress.cell = cell.name;
    stress.workload = workload;
    stress.golden = "digital";
    stress.vdd = vdd;
    for (const Transistor& device : cell.transistors) {
        TransistorStress transistor;
        transistor.transistor = device.name;
        transistor.pfet = device.pfet;
        transistor.gateArea = device.gateArea();
        stress.transistors.push_back(transistor);
    }

    // Evaluate each distinct vector once, counting periods per level
    std::vector<std::vector<std::pair<size_t, double>>> runs(cell.transistors.size());
    std::map<std::vector<bool>, std::map<std::string, bool>> settled;
    for (size_t k = 0; k < stream.vectors.size(); ++k) {
        const std::vector<bool>& vector = stream.vectors[k];
        if (vector.size() != stream.pins.size())
            throw FlowError(cell.name + ": vector " + std::to_string(k) + " has " + std::to_string(vector.size()) +
                            " levels for " + std::to_string(stream.pins.size()) + " pins");
        auto found = settled.find(vector);
        if (found == settled.end()) {
            std::map<std::string, bool> inputs;
            for (size_t p = 0; p < vector.size(); ++p)
                inputs[stream.pins[p]] = vector[p];
            try {
                found = settled.emplace(vector, switchLevels(cell, inputs)).first;
            } catch (const FlowError& error) {
                throw FlowError(std::string(error.what()) + " (vector " + std::to_string(k) + ")");
            }
        }

        // Take each source at its rail
        for (size_t t = 0; t < cell.transistors.size(); ++t) {
            const Transistor& device = cell.transistors[t];
            double rail = device.pfet ? vdd : 0.0;
            double gate = found->second.at(device.gate) ? vdd : 0.0;
            double voltage = stressVoltage(device.pfet, gate, rail, rail);
            if (!runs[t].empty() && runs[t].back().second == voltage)
                ++runs[t].back().first;
            else
                runs[t].emplace_back(1, voltage);
        }
    }

    for (size_t t = 0; t < cell.transistors.size(); ++t)
        for (const auto& [periods, voltage] : runs[t])
            stress.transistors[t].intervals.push_back({static_cast<double>(periods) * stream.period, voltage});
    return stress;
}

}  // namespace idle
