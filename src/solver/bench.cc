// Solver bench against ngspice
#include "solver/bench.h"

#include <algorithm>
#include <cmath>

#include "common/error.h"
#include "common/text.h"
#include "liberty/reader.h"
#include "spice/deck.h"

namespace idle {

std::vector<BenchWindow> benchWindows()
{
    return {{"random", 1, 100}, {"sleep", 801, 900}};
}

std::map<std::string, Waveform> windowInputs(const VectorStream& stream, const BenchWindow& window, double vdd,
                                             double stagger, double& end)
{
    if (window.first < 1 || window.last < window.first || window.last > stream.vectors.size())
        throw FlowError("window " + window.workload + " " + std::to_string(window.first) + " to " +
                        std::to_string(window.last) + " lies outside the stream's " +
                        std::to_string(stream.vectors.size()) + " vectors");
    if (!(stream.period > 0) || !(stream.ramp >= 0) || !(stream.ramp < stream.period))
        throw FlowError("a stream needs a period longer than its ramp");
    if (!(stagger >= 0) || stream.ramp + stagger * double(stream.pins.size()) >= stream.period)
        throw FlowError("a stagger of " + formatNumber(stagger) + " s moves the last pin's edge past its period");

    // Start every pin at the first vector, then ramp at every vector that changes it
    std::map<std::string, Waveform> inputs;
    for (size_t pin = 0; pin < stream.pins.size(); ++pin) {
        bool level = stream.vectors[window.first - 1][pin];
        Waveform wave{{{0.0, level ? vdd : 0.0}}};
        for (size_t vector = window.first + 1; vector <= window.last; ++vector) {
            bool next = stream.vectors[vector - 1][pin];
            if (next == level)
                continue;
            double at = double(vector - window.first) * stream.period + stagger * double(pin);
            wave.corners.push_back({at, level ? vdd : 0.0});
            wave.corners.push_back({at + stream.ramp, next ? vdd : 0.0});
            level = next;
        }
        inputs[stream.pins[pin]] = wave;
    }
    end = double(window.last - window.first + 1) * stream.period;
    return inputs;
}

double fanoutLoad(const std::string& liberty, const std::string& cell)
{
    LibertyGroup library = readLiberty(liberty);
    const LibertyGroup* group = library.group("cell", cell);
    if (!group)
        throw FlowError(liberty + " holds no cell " + cell);

    // Take the largest capacitance of an input pin
    double largest = 0;
    for (const LibertyGroup* pin : group->groups("pin")) {
        const LibertySimpleAttribute* direction = pin->simple("direction");
        if (!direction || direction->value != "input")
            continue;
        const LibertySimpleAttribute* capacitance = pin->simple("capacitance");
        if (!capacitance)
            throw FlowError(pin->where() + ": input pin " + pin->name() + " of " + cell + " has no capacitance");
        largest = std::max(largest, parseNumber(capacitance->value, pin->where() + " capacitance"));
    }
    if (!(largest > 0))
        throw FlowError(liberty + ": " + cell + " has no input pin with a capacitance");

    // The library's capacitive unit, pF unless it says ff
    const LibertyComplexAttribute* unit = library.complex("capacitive_load_unit");
    double scale = 1e-12;
    if (unit && unit->values.size() == 2) {
        std::string word = unit->values[1];
        std::transform(word.begin(), word.end(), word.begin(), ::tolower);
        scale = parseNumber(unit->values[0], liberty + " capacitive_load_unit") * (word == "ff" ? 1e-15 : 1e-12);
    }
    return 4 * largest * scale;
}

double stressFraction(const std::vector<double>& times, const std::vector<double>& stress, double vdd)
{
    if (times.size() < 2 || stress.size() != times.size())
        throw FlowError("a stress fraction needs two or more samples, each with a time");
    double area = 0;
    for (size_t k = 1; k < times.size(); ++k) {
        double step = times[k] - times[k - 1];
        if (!(step > 0))
            throw FlowError("stress samples at " + formatNumber(times[k - 1]) + " and " + formatNumber(times[k]) +
                            " s do not rise in time");
        double low = std::clamp(stress[k - 1], 0.0, vdd), high = std::clamp(stress[k], 0.0, vdd);
        area += step * (low + high) / 2;
    }
    return area / (times.back() - times.front()) / vdd;
}

StressDifference worstStressDifference(const std::vector<std::string>& transistors, const std::vector<double>& ours,
                                       const std::vector<double>& theirs)
{
    if (transistors.empty() || ours.size() != transistors.size() || theirs.size() != transistors.size())
        throw FlowError("stress difference: " + std::to_string(transistors.size()) + " transistors, " +
                        std::to_string(ours.size()) + " solver and " + std::to_string(theirs.size()) +
                        " reference fractions");
    StressDifference worst{std::fabs(ours[0] - theirs[0]), transistors[0]};
    for (size_t k = 1; k < transistors.size(); ++k) {
        double difference = std::fabs(ours[k] - theirs[k]);
        bool larger = std::isnan(difference) ? !std::isnan(worst.fraction) : difference > worst.fraction;
        if (larger)
            worst = {difference, transistors[k]};
    }
    return worst;
}

double solverVoltage(const std::vector<SolverPoint>& points, int node, double time)
{
    auto after = std::lower_bound(points.begin(), points.end(), time,
                                  [](const SolverPoint& point, double t) { return point.time < t; });
    if (after == points.end())
        return points.back().voltages[node];
    if (after == points.begin() || after->time == time)
        return after->voltages[node];
    auto before = after - 1;
    double share = (time - before->time) / (after->time - before->time);
    return before->voltages[node] + share * (after->voltages[node] - before->voltages[node]);
}

NodeDifference worstNodeDifference(const std::vector<SolverPoint>& points, const std::vector<int>& nodes,
                                   const std::vector<std::string>& names, const std::vector<double>& times,
                                   const std::vector<std::vector<double>>& reference)
{
    if (points.empty() || nodes.size() != names.size() || nodes.size() != reference.size())
        throw FlowError("node difference: the solver run, the nodes and the reference do not match");
    NodeDifference worst;
    bool found = false;
    for (size_t k = 0; k < nodes.size(); ++k) {
        if (reference[k].size() != times.size())
            throw FlowError("node difference: " + names[k] + " has " + std::to_string(reference[k].size()) +
                            " reference samples for " + std::to_string(times.size()) + " times");
        for (size_t p = 0; p < times.size(); ++p) {
            double difference = std::fabs(solverVoltage(points, nodes[k], times[p]) - reference[k][p]);
            bool larger = std::isnan(difference) ? !std::isnan(worst.volts) : difference > worst.volts;
            if (!found || larger) {
                worst = {difference, times[p], names[k]};
                found = true;
            }
        }
    }
    if (!found)
        throw FlowError("node difference: no node and time to compare");
    return worst;
}

std::string cellPorts(const CellNetlist& cell)
{
    std::string ports;
    for (const std::string& port : cell.ports) {
        bool supply = port == "VPWR" || port == "VPB", ground = port == "VGND" || port == "VNB";
        ports += (ports.empty() ? "" : " ") + (supply ? std::string("vdd") : ground ? std::string("0") : port);
    }
    return ports;
}

std::string referenceDeck(const CellNetlist& cell, const Circuit& circuit, const std::map<std::string, Waveform>& inputs,
                          double load, const std::string& models, double vdd, const std::string& label, double end,
                          const std::string& netlist, std::vector<std::string>& probes)
{
    // Write the inputs as PWL sources, the loads and the probes of every free node
    std::string sources, loads, nodes;
    for (const auto& [pin, wave] : inputs) {
        sources += "V" + pin + " " + pin + " 0 pwl(";
        for (size_t k = 0; k < wave.corners.size(); ++k)
            sources += (k ? " " : "") + deckNumber(wave.corners[k].first) + " " + deckNumber(wave.corners[k].second);
        sources += ")\n";
    }
    for (const std::string& pin : cell.outputPins())
        loads += "Cload_" + pin + " " + pin + " 0 " + deckNumber(load) + "\n";
    probes.clear();
    for (int node : circuit.freeNodes()) {
        const std::string& net = circuit.nodeName(node);
        bool port = std::count(cell.ports.begin(), cell.ports.end(), net) > 0;
        probes.push_back(port ? "v(" + net + ")" : "v(xdut." + net + ")");
        nodes += probes.back() + " ";
    }

    return fillTemplate(deckTemplate("solver_bench.spice"), {{"cell", cell.name},
                                                             {"label", label},
                                                             {"models", models},
                                                             {"netlist", deckPath(netlist)},
                                                             {"options", deckPath(optionsDeck)},
                                                             {"ports", cellPorts(cell)},
                                                             {"vdd", deckNumber(vdd)},
                                                             {"sources", sources},
                                                             {"loads", loads},
                                                             {"nodes", nodes},
                                                             {"step", "0.5p"},
                                                             {"end", deckNumber(end)},
                                                             {"raw", benchReferenceFile}});
}

RawPlot readBenchReference(const std::string& folder, double end)
{
    std::string raw = folder + "/" + benchReferenceFile;
    std::vector<RawPlot> plots = readRawFile(raw);
    if (plots.size() != 1 || plots[0].points < 2 || plots[0].variables.empty() || plots[0].variables[0] != "time")
        throw FlowError("run " + folder + ": " + raw + " holds no transient of two or more time points");

    // Hold the reference's times to the window, so that no stress fraction covers a part of it
    const RawPlot& plot = plots[0];
    double first = plot.at(0, 0), last = plot.at(plot.points - 1, 0);
    if (!(std::fabs(first) <= kReferenceSpanTolerance))
        throw FlowError("run " + folder + ": " + raw + " starts at " + formatNumber(first * 1e9, 9) +
                        " ns, not at the window's start, 0 ns");
    if (!(std::fabs(last - end) <= kReferenceSpanTolerance))
        throw FlowError("run " + folder + ": " + raw + " ends at " + formatNumber(last * 1e9, 9) + " ns, not at the window's end, " +
                        formatNumber(end * 1e9, 9) + " ns");
    return plot;
}

}  // namespace idle
