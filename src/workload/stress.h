// Stress waveforms per transistor
#pragma once

#include <string>
#include <vector>

namespace idle {

// One stretch of constant stress voltage.
struct StressInterval {
    double duration = 0;  // s
    double voltage = 0;   // V; nfet: Vg minus the lower of Vd and Vs, pfet: the higher of Vd and Vs minus Vg
};

struct TransistorStress {
    std::string transistor;  // instance name as in the kit netlist (X0, MMP0)
    bool pfet = false;
    double gateArea = 0;     // um2 of one finger, w times l
    std::vector<StressInterval> intervals;  // one period of the workload, in order

    double length() const;       // s, the sum of the durations
    double dutyCycle(double vdd) const;  // share of time with stress above vdd / 2
    double stressFraction(double vdd) const;  // time mean of the voltage clipped to 0..vdd, over vdd
};

struct CellStress {
    std::string cell;      // full cell name
    std::string workload;  // random, sleep
    std::string golden;    // digital or analog
    double vdd = 0;
    std::vector<TransistorStress> transistors;
};

// JSON files under build/stress/; a missing or garbled file throws FlowError naming it.
void writeStress(const std::string& path, const CellStress& stress);
CellStress readStress(const std::string& path);

}  // namespace idle
