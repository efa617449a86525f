// Digital golden workload
#pragma once

#include <map>
#include <string>

#include "netlist/netlist.h"
#include "workload/stress.h"
#include "workload/vectors.h"

namespace idle {

// Stress voltage of one transistor. nfet: Vg minus the lower of Vd and Vs; pfet: the higher of Vd and Vs minus Vg.
// The analog golden uses the same rule on its node voltages.
double stressVoltage(bool pfet, double gate, double drain, double source);

// Logic level of every net that switch-level evaluation settles for one input vector ({input pin: level}).
// A net that no on path reaches is left out. Throws FlowError naming a net driven both ways, or one
// that drives a gate and floats or cannot be resolved.
std::map<std::string, bool> switchLevels(const CellNetlist& cell, const std::map<std::string, bool>& inputs);

// Square-wave stress of every transistor over one period of the stream: each vector lasts one period,
// the source of an nfet is at ground and that of a pfet at vdd, and equal neighbours merge.
CellStress digitalStress(const CellNetlist& cell, const VectorStream& stream, double vdd, const std::string& workload);

}  // namespace idle
