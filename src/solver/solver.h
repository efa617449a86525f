// Transient solver on the device tables
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "devices/table.h"
#include "netlist/netlist.h"

namespace idle {

// A piecewise-linear voltage: corners (t, V) in time order, held before the first and after the last.
struct Waveform {
    std::vector<std::pair<double, double>> corners;

    double at(double time) const;
};

// Limits of one run, every one a count or a size
struct SolverLimits {
    int newtonIterations = 50;   // a step
    int halvings = 30;           // of one step
    double settledStep = 1e-12;  // s, the largest step from a ramp start until every node has settled
    double settledSlope = 1e6;   // V/s, a node moving slower than 1 mV a ns has settled
    double updateTolerance = 1e-6;      // V, every Newton update below this
    double currentTolerance = 1e-15;    // A, every residual below this plus 1e-6 of the largest branch current
    double truncationTolerance = 1e-4;  // V, the local truncation error of a step's node charges over their capacitance
    double smallestStep = 1e-15;        // s, a step this short is kept whatever its truncation error
    double firstStep = 1e-9;     // s, of the settling at the start
    double lastStep = 1e-3;      // s, of the settling at the start
    int settlingSteps = 200;
};

// One accepted time point: every node's voltage, fixed ones included, in node order
struct SolverPoint {
    double time;
    std::vector<double> voltages;
};

// The nodes and elements of one circuit. Fixed nodes follow a waveform; the others are solved for.
// Transistors take their currents and charges from a DeviceModel, times their multiplier.
class Circuit {
public:
    // A node's index; a name given twice throws FlowError.
    int addNode(const std::string& name);
    int addFixedNode(const std::string& name, const Waveform& waveform);
    int node(const std::string& name) const;  // throws FlowError naming a missing one

    void addTransistor(const std::string& name, const DeviceModel& model, int drain, int gate, int source, int body,
                       double multiplier);
    void addCapacitor(const std::string& name, int a, int b, double farads);
    void addResistor(const std::string& name, int a, int b, double ohms);

    size_t nodeCount() const { return names_.size(); }
    const std::string& nodeName(int index) const { return names_[index]; }
    bool fixed(int index) const { return waves_[index] != nullptr; }
    std::vector<double> breakpoints() const;  // every corner of every waveform, sorted and unique

    // Charges and currents leaving every free node into the elements, with their derivatives by the free
    // nodes' voltages (free node order), at all node voltages
    struct Evaluation {
        std::vector<double> charge, current;
        std::vector<std::vector<double>> capacitance, conductance;
        double largestCurrent = 0;  // A, of any one terminal
    };
    Evaluation evaluate(const std::vector<double>& voltages) const;

    // The free nodes, in order
    const std::vector<int>& freeNodes() const { return free_; }
    void fixedVoltages(double time, std::vector<double>& voltages) const;

private:
    struct Transistor {
        std::string name;
        const DeviceModel* model;
        int terminal[4];  // drain, gate, source, body
        double multiplier;
    };
    struct TwoTerminal {
        std::string name;
        int a, b;
        double value;
    };

    std::vector<std::string> names_;
    std::vector<std::unique_ptr<Waveform>> waves_;
    std::vector<int> free_, position_;  // position_[node] in free_, or -1
    std::vector<Transistor> transistors_;
    std::vector<TwoTerminal> capacitors_, resistors_;

    int add(const std::string& name, std::unique_ptr<Waveform> wave);
    void checkNode(int index, const std::string& element) const;
};

// Integrates a circuit from its settled state at time 0 to `end`, trapezoidal with a backward-Euler step
// after every breakpoint, and returns every accepted point. A step that fails Newton 50 times in a row or
// halves 30 times throws FlowError naming the time and the node with the largest residual. `start`, when
// given, holds every node's voltage at time 0 instead of the settled state (the fixed ones are taken from
// their waveforms).
std::vector<SolverPoint> simulate(const Circuit& circuit, double end, const SolverLimits& limits = {},
                                  const std::vector<double>& start = {});

// The settled state of the circuit with its fixed nodes at their values at time 0, by pseudo-transient
// settling: backward-Euler steps from 1 ns growing to 1 ms, at most 200, until no node moves 1 uV.
std::vector<double> settle(const Circuit& circuit, const SolverLimits& limits = {});

// A cell between its rails: VPWR and VPB at vdd, VGND and VNB at 0 unless `inputs` gives a rail a waveform
// of its own, every input pin on its waveform, and a load capacitor from every output pin to VGND. Every
// transistor takes the model of its device type; a missing model or input waveform throws FlowError
// naming it.
Circuit cellCircuit(const CellNetlist& cell, const std::map<std::string, DeviceModel>& models,
                    const std::map<std::string, Waveform>& inputs, double vdd, double load);

}  // namespace idle
