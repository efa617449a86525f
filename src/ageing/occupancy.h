// PDO occupancy model
#pragma once

#include <string>
#include <vector>

#include <Eigen/Core>

#include "common/project.h"
#include "workload/stress.h"

namespace idle {

// Lattice of log10 tau (s): index k stands for k * kGridStep, on both axes
constexpr double kGridStep = 0.1;

// Largest axis of a defect grid, 50 decades
constexpr int kMaxAxisPoints = 1001;

// Cells below this share of the largest cell weight are dropped
constexpr double kWeightFloor = 1e-10;

// Largest share of the distribution's weight that the kept cells may miss
constexpr double kOutsideLimit = 1e-9;

constexpr double kSecondsPerYear = 3.156e7;

// Bands of the DC shift at vref and the mission temperature, which measured BTI keeps: the ten-year to
// one-year ratio, the local time exponent over every decade from 1e4 s to ten years, and the share of
// the shift after 1e4 s of stress that rest at 0 V removes within 1 s and within 1e3 s
constexpr double kGrowthLow = 1.2;
constexpr double kGrowthHigh = 1.8;
constexpr double kExponentFrom = 1e4;  // s
constexpr double kExponentLow = 0.08;
constexpr double kExponentHigh = 0.3;
constexpr double kRecoveryStress = 1e4;  // s
constexpr double kRecoveredInASecondLeast = 0.05;
constexpr double kRecoveredInAKilosecondLow = 0.2;
constexpr double kRecoveredInAKilosecondHigh = 0.6;

// Kept defect cells at vref and the reference temperature, ordered by capture line, then emission line.
// The capture axis holds lattice indexes captureFirst to captureFirst + capturePoints - 1, the emission
// axis likewise, and both follow the distribution's means and sigmas.
struct DefectGrid {
    int captureFirst = 0;
    int capturePoints = 0;
    int emissionFirst = 0;
    int emissionPoints = 0;
    Eigen::ArrayXi captureIndex;   // line of each kept cell, counted from the axis start
    Eigen::ArrayXi emissionIndex;
    Eigen::ArrayXd logCapture;     // log10 of the mean capture time (s)
    Eigen::ArrayXd logEmission;    // log10 of the mean emission time (s)
    Eigen::ArrayXd weight;         // sums to one over the kept cells
    double outside = 0;            // share of the distribution's weight on no kept cell
};

// Local time exponent d ln(shift) / d ln(t) of the DC shift from one age to another
struct TimeExponent {
    double from = 0, to = 0;  // s
    double exponent = 0;
};

// The figures that the bands hold, of one polarity
struct BtiBands {
    double growth = 0;                    // ten-year over one-year DC shift
    std::vector<TimeExponent> exponents;  // every decade from kExponentFrom, the last ending at ten years
    double recoveredInASecond = 0;        // share of the shift that rest removes
    double recoveredInAKilosecond = 0;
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
    double captureActivation = 0;     // eV
    double emissionActivation = 0;    // eV
    DefectGrid grid;
    BtiBands bands;                   // set and checked by loadPdoConfig

    // Mean shift (V) with every defect occupied; the same for every gate area.
    double fullShift() const { return defectDensity * shiftPerDefect; }
};

struct PdoConfig {
    std::string path;
    double vref = 0;                  // V
    double referenceTemperature = 0;  // C, where the times are given
    double stressTemperature = 0;     // C, mission profile
    double lifetime = 0;              // s
    std::vector<double> reportYears;  // earlier ages reported beside the lifetime, rising, each below it
    StressCondition stress;           // the stress temperature and supply, named as a corner
    BtiParameters nbti, pbti;

    const BtiParameters& polarity(bool pfet) const { return pfet ? nbti : pbti; }
};

// Reads and checks the file: every key, the grid's held weight and each polarity's ten-year growth.
PdoConfig loadPdoConfig(const std::string& path = "config/pdo_assumed.toml");

// The stress condition of a parameter file, which is read and checked whole, so that a key the file does
// not use stops the device tables as it stops the shifts.
StressCondition loadStressCondition(const std::string& path = "config/pdo_assumed.toml");

// Fills parameters.grid from the distribution; throws FlowError naming `where` if the kept cells miss more
// than kOutsideLimit of the weight, or hold more than all of it (sigmas too narrow for the lattice).
void buildDefectGrid(BtiParameters& parameters, const std::string& where);

// DC shift at vref and the mission temperature after ten years over that after one year.
double tenYearGrowth(const PdoConfig& config, bool pfet);

// Local time exponents of the DC shift at vref over each decade from kExponentFrom, the last one ending
// at ten years.
std::vector<TimeExponent> localExponents(const PdoConfig& config, bool pfet);

// Mean shift (V) after `stress` seconds of DC at vref followed by `rest` seconds at 0 V, from fresh.
double restedShift(const PdoConfig& config, bool pfet, double stress, double rest);

// Share of the DC shift after kRecoveryStress seconds at vref that `rest` seconds at 0 V remove.
double recoveredShare(const PdoConfig& config, bool pfet, double rest);

// Every band figure of one polarity, and the check that throws FlowError naming `where` and, for every
// figure outside its band, the figure and the band.
BtiBands measureBands(const PdoConfig& config, bool pfet);
void checkBands(const BtiBands& bands, const std::string& where);

// Occupancy is counted from the fresh state, the equilibrium at zero stress at the mission temperature,
// so a transistor that is never stressed does not shift. A negative stress voltage is taken as zero.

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

// Mean threshold increase (V) at each of `ages` (s) of the stress waveform repeated periodically (eq. 4),
// from one fold. Every age must hold at least one workload period.
std::vector<double> meanShifts(const PdoConfig& config, const TransistorStress& stress, const std::vector<double>& ages);
double meanShift(const PdoConfig& config, const TransistorStress& stress, double lifetime);

// Mean threshold increase (V) after constant stress `voltage` for `time` seconds from a fresh device (eq. 2).
double dcShift(const PdoConfig& config, bool pfet, double voltage, double time);

}  // namespace idle
