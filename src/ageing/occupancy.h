// PDO occupancy model
#pragma once

#include <string>
#include <vector>

#include <Eigen/Core>

#include "workload/stress.h"

namespace idle {

// Grid of log10 tau, the same on both axes
constexpr int kGridPoints = 201;
constexpr double kGridLow = -10.0;
constexpr double kGridStep = 0.1;

// Kept defect cells at vref and the reference temperature, ordered by capture index, then emission index.
struct DefectGrid {
    Eigen::ArrayXi captureIndex;   // log10 tau_c = kGridLow + index * kGridStep
    Eigen::ArrayXi emissionIndex;
    Eigen::ArrayXd logCapture;     // log10 of the mean capture time (s)
    Eigen::ArrayXd logEmission;    // log10 of the mean emission time (s)
    Eigen::ArrayXd weight;         // sums to one over the kept cells
};

// One polarity: nbti (pfets) or pbti (nfets).
struct BtiParameters {
    std::string name;
    double meanLogCapture = 0;
    double sigmaLogCapture = 0;
    double meanLogEmission = 0;
    double sigmaLogEmission = 0;
    double correlation = 0;
    double defectDensity = 0;         // mean defects per um2
    double shiftPerDefect = 0;        // V for one charged defect in a gate of 1 um2, divided by the gate area
    double captureAcceleration = 0;   // decades per V
    double emissionAcceleration = 0;  // decades per V
    double activationEnergy = 0;      // eV
    DefectGrid grid;

    // Mean shift (V) with every defect occupied; the same for every gate area.
    double fullShift() const { return defectDensity * shiftPerDefect; }
};

struct PdoConfig {
    std::string path;
    double vref = 0;                  // V
    double referenceTemperature = 0;  // C, where the times are given
    double stressTemperature = 0;     // C, mission profile
    double lifetime = 0;              // s
    BtiParameters nbti, pbti;

    const BtiParameters& polarity(bool pfet) const { return pfet ? nbti : pbti; }
};

PdoConfig loadPdoConfig(const std::string& path = "config/pdo_assumed.toml");

// Fills parameters.grid from the distribution; throws FlowError naming `where` if no weight is left.
void buildDefectGrid(BtiParameters& parameters, const std::string& where);

// Occupancy is counted from the fresh state, the equilibrium at zero stress, so a transistor that is never
// stressed does not shift. A negative stress voltage is taken as zero.

// One period folded into Pocc(t0 + period) = A + B Pocc(t0) for every defect cell (eq. 3), with Pocc
// counted from its fresh value.
struct PeriodFold {
    Eigen::ArrayXd a;
    Eigen::ArrayXd logB;  // log B, kept as the negated sum of the exponents because B can be within 1e-17 of one
    double length = 0;    // s
};

PeriodFold foldPeriod(const PdoConfig& config, bool pfet, const std::vector<StressInterval>& intervals);

// Pocc less its fresh value, of every cell after `periods` periods from fresh (eq. 4); `periods` need not be whole.
Eigen::ArrayXd extrapolate(const PeriodFold& fold, double periods);

// Defect-weighted sum of the occupancy change (eq. 1), in V.
double shiftOf(const BtiParameters& parameters, const Eigen::ArrayXd& occupancy);

// Mean threshold increase (V) at `lifetime` seconds of the stress waveform repeated periodically (eq. 4).
double meanShift(const PdoConfig& config, const TransistorStress& stress, double lifetime);

// Mean threshold increase (V) after constant stress `voltage` for `time` seconds from a fresh device (eq. 2).
double dcShift(const PdoConfig& config, bool pfet, double voltage, double time);

}  // namespace idle
