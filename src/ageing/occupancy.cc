// PDO occupancy model
#include "ageing/occupancy.h"

#include <algorithm>
#include <cmath>

#include "common/config.h"
#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

constexpr double kBoltzmann = 8.617333262e-5;  // eV/K
constexpr double kKelvin = 273.15;
constexpr double kPi = 3.14159265358979323846;
constexpr double kMeanLimit = 50.0;             // decades of log10 tau from 1 s

void require(bool condition, const std::string& where, const std::string& message)
{
    if (!condition)
        throw FlowError(where + ": " + message);
}

BtiParameters readPolarity(const toml::table& root, const std::string& name, const std::string& path)
{
    std::string where = path + " [" + name + "]";
    const toml::table* table = root[name].as_table();
    if (!table)
        throw FlowError(path + ": missing table [" + name + "]");

    BtiParameters parameters;
    parameters.name = name;
    parameters.meanLogCapture = requiredNumber(*table, "mean_log10_capture_s", where);
    parameters.sigmaLogCapture = requiredNumber(*table, "sigma_log10_capture", where);
    parameters.meanLogEmission = requiredNumber(*table, "mean_log10_emission_s", where);
    parameters.sigmaLogEmission = requiredNumber(*table, "sigma_log10_emission", where);
    parameters.correlation = requiredNumber(*table, "correlation", where);
    parameters.defectDensity = requiredNumber(*table, "defects_per_um2", where);
    parameters.shiftPerDefect = requiredNumber(*table, "shift_per_defect_mV_um2", where) * 1e-3;
    parameters.captureAcceleration = requiredNumber(*table, "capture_acceleration_dec_per_V", where);
    parameters.emissionAcceleration = requiredNumber(*table, "emission_acceleration_dec_per_V", where);
    parameters.captureActivation = requiredNumber(*table, "capture_activation_energy_eV", where);
    parameters.emissionActivation = requiredNumber(*table, "emission_activation_energy_eV", where);
    checkKeys(*table,
              {"mean_log10_capture_s", "sigma_log10_capture", "mean_log10_emission_s", "sigma_log10_emission",
               "correlation", "defects_per_um2", "shift_per_defect_mV_um2", "capture_acceleration_dec_per_V",
               "emission_acceleration_dec_per_V", "capture_activation_energy_eV", "emission_activation_energy_eV"},
              where);

    require(std::abs(parameters.meanLogCapture) <= kMeanLimit && std::abs(parameters.meanLogEmission) <= kMeanLimit, where,
            "mean log10 times must lie within 50 decades of 1 s");
    require(parameters.sigmaLogCapture > 0 && parameters.sigmaLogEmission > 0, where, "sigmas must be positive");
    require(std::abs(parameters.correlation) < 1, where, "correlation must lie strictly between -1 and 1");
    require(parameters.defectDensity > 0, where, "defects_per_um2 must be positive");
    require(parameters.shiftPerDefect > 0, where, "shift_per_defect_mV_um2 must be positive");
    require(parameters.captureAcceleration >= 0 && parameters.emissionAcceleration >= 0, where,
            "accelerations must not be negative");
    require(parameters.captureActivation >= 0 && parameters.emissionActivation >= 0, where,
            "activation energies must not be negative");

    buildDefectGrid(parameters, where);
    return parameters;
}

// Decades by which a time with this activation energy moves from the reference to the mission temperature
double arrheniusDecades(const PdoConfig& config, double energy)
{
    double reference = config.referenceTemperature + kKelvin;
    double stress = config.stressTemperature + kKelvin;
    return energy / (kBoltzmann * std::log(10.0)) * (1.0 / stress - 1.0 / reference);
}

// Steady state tau_e / (tau_e + tau_c) for every emission line minus capture line
void steadyStates(const Eigen::ArrayXd& timeRatio, double captureScale, double emissionScale, Eigen::ArrayXd& steady)
{
    for (Eigen::Index k = 0; k < steady.size(); ++k) {
        double captureTime = 1.0;
        double emissionTime = timeRatio[k] * captureScale / emissionScale;
        steady[k] = emissionTime / (emissionTime + captureTime);
    }
}

// Lattice span of one axis: the floor's ellipse reaches sqrt(2 ln(1 / floor)) sigmas from the mean.
// Returns true when the span had to be cut to kMaxAxisPoints.
bool axisSpan(double mean, double sigma, int& first, int& points)
{
    double reach = std::sqrt(2.0 * std::log(1.0 / kWeightFloor)) * sigma;
    long centre = std::lround(mean / kGridStep);
    long wanted = static_cast<long>(std::ceil(reach / kGridStep)) + 2;
    long half = std::min<long>(wanted, (kMaxAxisPoints - 1) / 2);
    first = static_cast<int>(centre - half);
    points = static_cast<int>(2 * half + 1);
    return half < wanted;
}

}  // namespace

PdoConfig loadPdoConfig(const std::string& path)
{
    toml::table root = parseConfig(path);

    PdoConfig config;
    config.path = path;
    config.vref = requiredNumber(root, "vref", path);
    config.referenceTemperature = requiredNumber(root, "reference_temperature", path);
    config.stressTemperature = requiredNumber(root, "stress_temperature", path);
    double stressSupply = requiredNumber(root, "stress_supply", path);
    config.lifetime = requiredNumber(root, "lifetime_s", path);
    config.reportYears = risingNumbers(root, "report_years", path, 0);
    checkKeys(root,
              {"vref", "reference_temperature", "stress_temperature", "stress_supply", "lifetime_s", "report_years", "nbti",
               "pbti"},
              path);
    require(config.vref > 0, path, "vref must be positive");
    require(config.referenceTemperature > -kKelvin && config.stressTemperature > -kKelvin, path,
            "temperatures must lie above absolute zero");
    require(config.stressTemperature >= -55 && config.stressTemperature <= 175, path,
            "stress_temperature must lie from -55 to 175 C, not " + formatNumber(config.stressTemperature));
    require(stressSupply >= 0.5 && stressSupply <= 2.5, path,
            "stress_supply must lie from 0.5 to 2.5 V, not " + formatNumber(stressSupply));
    config.stress = {conditionName("stress", config.stressTemperature, stressSupply), config.stressTemperature,
                     stressSupply};
    require(config.lifetime > 0, path, "lifetime_s must be positive");
    for (double years : config.reportYears)
        require(years * kSecondsPerYear < config.lifetime, path,
                "report_years entry " + formatNumber(years) + " is not below the lifetime of " +
                formatNumber(config.lifetime / kSecondsPerYear) + " years");

    config.nbti = readPolarity(root, "nbti", path);
    config.pbti = readPolarity(root, "pbti", path);

    // Hold each polarity to the growth and recovery of measured BTI
    for (BtiParameters* parameters : {&config.nbti, &config.pbti}) {
        parameters->bands = measureBands(config, parameters == &config.nbti);
        checkBands(parameters->bands, path + " [" + parameters->name + "]");
    }
    return config;
}

StressCondition loadStressCondition(const std::string& path)
{
    return loadPdoConfig(path).stress;
}

void buildDefectGrid(BtiParameters& parameters, const std::string& where)
{
    DefectGrid& grid = parameters.grid;
    bool cut = axisSpan(parameters.meanLogCapture, parameters.sigmaLogCapture, grid.captureFirst, grid.capturePoints);
    cut = axisSpan(parameters.meanLogEmission, parameters.sigmaLogEmission, grid.emissionFirst, grid.emissionPoints) || cut;

    // Evaluate the bivariate normal of log10 tau on every lattice cell of the span
    double rho = parameters.correlation;
    double norm = 1.0 / (2 * kPi * parameters.sigmaLogCapture * parameters.sigmaLogEmission * std::sqrt(1 - rho * rho));
    Eigen::ArrayXXd weight(grid.capturePoints, grid.emissionPoints);
    for (int i = 0; i < grid.capturePoints; ++i) {
        double zc = ((grid.captureFirst + i) * kGridStep - parameters.meanLogCapture) / parameters.sigmaLogCapture;
        for (int j = 0; j < grid.emissionPoints; ++j) {
            double ze = ((grid.emissionFirst + j) * kGridStep - parameters.meanLogEmission) / parameters.sigmaLogEmission;
            double q = (zc * zc - 2 * rho * zc * ze + ze * ze) / (1 - rho * rho);
            weight(i, j) = norm * std::exp(-0.5 * q) * kGridStep * kGridStep;
        }
    }
    double largest = weight.maxCoeff();
    if (!(largest > 0))
        throw FlowError(where + ": the defect distribution leaves no weight on its grid");

    // Drop negligible cells
    std::vector<int> captureIndex, emissionIndex;
    std::vector<double> kept;
    double held = 0;
    for (int i = 0; i < grid.capturePoints; ++i) {
        for (int j = 0; j < grid.emissionPoints; ++j) {
            if (weight(i, j) < kWeightFloor * largest)
                continue;
            captureIndex.push_back(i);
            emissionIndex.push_back(j);
            kept.push_back(weight(i, j));
            held += weight(i, j);
        }
    }

    // Check the weight held against the whole distribution, then renormalise
    grid.outside = 1.0 - held;
    std::string span = "log10 tau_c " + formatNumber(grid.captureFirst * kGridStep, 4) + " to " +
                       formatNumber((grid.captureFirst + grid.capturePoints - 1) * kGridStep, 4) + ", log10 tau_e " +
                       formatNumber(grid.emissionFirst * kGridStep, 4) + " to " +
                       formatNumber((grid.emissionFirst + grid.emissionPoints - 1) * kGridStep, 4);
    // Name the cause: a span cut at its largest size, or a distribution too narrow for the lattice
    if (!(std::abs(grid.outside) <= kOutsideLimit)) {
        std::string held = grid.outside >= 0 ? "misses " + formatNumber(grid.outside, 3)
                                              : "holds 1 + " + formatNumber(-grid.outside, 3);
        std::string cause = cut && grid.outside > 0
            ? "a sigma this wide needs more than " + std::to_string((kMaxAxisPoints - 1) / 10) + " decades"
            : "the distribution is too narrow for steps of 0.1 decade, so widen the sigmas or bring the correlation "
              "away from 1";
        throw FlowError(where + ": the defect grid (" + span + ") " + held +
                        " of the distribution's weight, more than the 1e-9 allowed; " + cause);
    }

    Eigen::Index cells = static_cast<Eigen::Index>(kept.size());
    grid.captureIndex = Eigen::Map<Eigen::ArrayXi>(captureIndex.data(), cells);
    grid.emissionIndex = Eigen::Map<Eigen::ArrayXi>(emissionIndex.data(), cells);
    grid.logCapture = (grid.captureFirst + grid.captureIndex).cast<double>() * kGridStep;
    grid.logEmission = (grid.emissionFirst + grid.emissionIndex).cast<double>() * kGridStep;
    grid.weight = Eigen::Map<Eigen::ArrayXd>(kept.data(), cells) / held;
}

double tenYearGrowth(const PdoConfig& config, bool pfet)
{
    double early = dcShift(config, pfet, config.vref, kSecondsPerYear);
    double late = dcShift(config, pfet, config.vref, 10 * kSecondsPerYear);
    return late / early;
}

std::vector<TimeExponent> localExponents(const PdoConfig& config, bool pfet)
{
    std::vector<double> ages;
    for (double age = kExponentFrom; age < 10 * kSecondsPerYear * (1 - 1e-9); age *= 10)
        ages.push_back(age);
    ages.push_back(10 * kSecondsPerYear);

    std::vector<TimeExponent> exponents;
    double before = dcShift(config, pfet, config.vref, ages[0]);
    for (size_t k = 1; k < ages.size(); ++k) {
        double after = dcShift(config, pfet, config.vref, ages[k]);
        exponents.push_back({ages[k - 1], ages[k], std::log(after / before) / std::log(ages[k] / ages[k - 1])});
        before = after;
    }
    return exponents;
}

double restedShift(const PdoConfig& config, bool pfet, double stress, double rest)
{
    PeriodFold fold = foldPeriod(config, pfet, {{stress, config.vref}, {rest, 0.0}});
    return shiftOf(config.polarity(pfet), fold.a);
}

double recoveredShare(const PdoConfig& config, bool pfet, double rest)
{
    double stressed = dcShift(config, pfet, config.vref, kRecoveryStress);
    return 1 - restedShift(config, pfet, kRecoveryStress, rest) / stressed;
}

BtiBands measureBands(const PdoConfig& config, bool pfet)
{
    BtiBands bands;
    bands.growth = tenYearGrowth(config, pfet);
    bands.exponents = localExponents(config, pfet);
    bands.recoveredInASecond = recoveredShare(config, pfet, 1);
    bands.recoveredInAKilosecond = recoveredShare(config, pfet, 1e3);
    return bands;
}

void checkBands(const BtiBands& bands, const std::string& where)
{
    std::vector<std::string> misses;
    auto percent = [](double share) { return formatNumber(share * 100, 5) + "%"; };

    // Growth and time exponents of the DC shift
    if (!(bands.growth >= kGrowthLow && bands.growth <= kGrowthHigh))
        misses.push_back("it grows " + formatNumber(bands.growth, 5) + " times from one to ten years, not " +
                         formatNumber(kGrowthLow) + " to " + formatNumber(kGrowthHigh) + " times");
    for (const TimeExponent& decade : bands.exponents)
        if (!(decade.exponent >= kExponentLow && decade.exponent <= kExponentHigh))
            misses.push_back("it grows with a time exponent of " + formatNumber(decade.exponent, 5) + " from " +
                             formatNumber(decade.from, 4) + " to " + formatNumber(decade.to, 4) + " s, not " +
                             formatNumber(kExponentLow) + " to " + formatNumber(kExponentHigh));

    // Recovery at rest
    std::string after = " of rest at 0 V after " + formatNumber(kRecoveryStress) + " s of stress removes ";
    if (!(bands.recoveredInASecond >= kRecoveredInASecondLeast))
        misses.push_back("1 s" + after + percent(bands.recoveredInASecond) + " of it, not at least " +
                         percent(kRecoveredInASecondLeast));
    if (!(bands.recoveredInAKilosecond >= kRecoveredInAKilosecondLow &&
          bands.recoveredInAKilosecond <= kRecoveredInAKilosecondHigh))
        misses.push_back("1e3 s" + after + percent(bands.recoveredInAKilosecond) + " of it, not " +
                         percent(kRecoveredInAKilosecondLow) + " to " + percent(kRecoveredInAKilosecondHigh));

    if (misses.empty())
        return;
    std::string text;
    for (const std::string& miss : misses)
        text += (text.empty() ? "" : "; ") + miss;
    throw FlowError(where + ": the DC shift at vref and the mission temperature lies outside the bands of measured BTI: " +
                    text);
}

PeriodFold foldPeriod(const PdoConfig& config, bool pfet, const std::vector<StressInterval>& intervals)
{
    const BtiParameters& parameters = config.polarity(pfet);
    const DefectGrid& grid = parameters.grid;
    Eigen::Index cells = grid.weight.size();
    if (cells == 0 || grid.capturePoints <= 0 || grid.emissionPoints <= 0)
        throw FlowError(config.path + ": no defect grid for " + parameters.name);
    if (intervals.empty())
        throw FlowError("empty stress waveform");

    // Hold negative stress at zero and merge neighbours at one voltage
    std::vector<StressInterval> merged;
    double length = 0;
    for (size_t i = 0; i < intervals.size(); ++i) {
        const StressInterval& interval = intervals[i];
        if (!(interval.duration > 0) || !std::isfinite(interval.duration) || !std::isfinite(interval.voltage))
            throw FlowError("interval " + std::to_string(i) + " has a duration or voltage that is not a finite positive number");
        length += interval.duration;
        double voltage = std::max(interval.voltage, 0.0);
        if (!merged.empty() && voltage == merged.back().voltage)
            merged.back().duration += interval.duration;
        else
            merged.push_back({interval.duration, voltage});
    }

    // Split the kept cells into runs along the emission axis
    struct Run {
        Eigen::Index first, size;
        int capture, emission;
    };
    std::vector<Run> runs;
    for (Eigen::Index n = 0; n < cells; ++n) {
        int i = grid.captureIndex[n], j = grid.emissionIndex[n];
        if (i < 0 || i >= grid.capturePoints || j < 0 || j >= grid.emissionPoints)
            throw FlowError(config.path + ": defect cell " + std::to_string(n) + " of " + parameters.name + " lies off the grid");
        if (!runs.empty() && runs.back().capture == i && runs.back().emission + runs.back().size == j)
            ++runs.back().size;
        else
            runs.push_back({n, 1, i, j});
    }

    // Set the line rates at vref and the mission temperature, each time with its own activation energy
    double captureDecades = arrheniusDecades(config, parameters.captureActivation);
    double emissionDecades = arrheniusDecades(config, parameters.emissionActivation);
    Eigen::ArrayXd captureRate0(grid.capturePoints), emissionRate0(grid.emissionPoints);
    for (int i = 0; i < grid.capturePoints; ++i)
        captureRate0[i] = std::pow(10.0, -((grid.captureFirst + i) * kGridStep + captureDecades));
    for (int j = 0; j < grid.emissionPoints; ++j)
        emissionRate0[j] = std::pow(10.0, -((grid.emissionFirst + j) * kGridStep + emissionDecades));

    // Set tau_e / tau_c at vref by emission line minus capture line, stored from capturePoints - 1 below zero
    int offsets = grid.capturePoints + grid.emissionPoints - 1;
    Eigen::ArrayXd timeRatio(offsets);
    for (int k = 0; k < offsets; ++k) {
        int lattice = grid.emissionFirst - grid.captureFirst + k - (grid.capturePoints - 1);
        timeRatio[k] = std::pow(10.0, lattice * kGridStep + emissionDecades - captureDecades);
    }

    // Take the fresh state as the equilibrium at zero stress
    Eigen::ArrayXd fresh(offsets), steady(offsets), excess(offsets);
    steadyStates(timeRatio, std::pow(10.0, -parameters.captureAcceleration * config.vref),
                 std::pow(10.0, parameters.emissionAcceleration * config.vref), fresh);

    // Apply eq. 2 interval by interval to A, the occupancy less the fresh one. A cell's exponent is the sum
    // of a capture part (its row) and an emission part (its column), so only the lines need exp and expm1,
    // and the steady state depends on the column minus the row alone.
    Eigen::ArrayXd a = Eigen::ArrayXd::Zero(cells);
    Eigen::ArrayXd captureExponent = Eigen::ArrayXd::Zero(grid.capturePoints);
    Eigen::ArrayXd emissionExponent = Eigen::ArrayXd::Zero(grid.emissionPoints);
    Eigen::ArrayXd captureM1(grid.capturePoints), captureDecay(grid.capturePoints), emissionM1(grid.emissionPoints);
    for (const StressInterval& interval : merged) {
        double overdrive = interval.voltage - config.vref;
        double captureScale = std::pow(10.0, parameters.captureAcceleration * overdrive);
        double emissionScale = std::pow(10.0, -parameters.emissionAcceleration * overdrive);
        for (int i = 0; i < grid.capturePoints; ++i) {
            double capture = captureRate0[i] * captureScale * interval.duration;
            captureM1[i] = std::expm1(-capture);
            captureDecay[i] = std::exp(-capture);
            captureExponent[i] += capture;
        }
        for (int j = 0; j < grid.emissionPoints; ++j) {
            double emission = emissionRate0[j] * emissionScale * interval.duration;
            emissionM1[j] = std::expm1(-emission);
            emissionExponent[j] += emission;
        }

        steadyStates(timeRatio, captureScale, emissionScale, steady);
        excess = steady - fresh;

        // Use expm1(-x - y) = expm1(-x) + exp(-x) expm1(-y), whose terms share one sign
        for (const Run& run : runs) {
            auto cell = a.segment(run.first, run.size);
            cell += (cell - excess.segment(run.emission - run.capture + grid.capturePoints - 1, run.size)) *
                    (captureM1[run.capture] + captureDecay[run.capture] * emissionM1.segment(run.emission, run.size));
        }
    }

    PeriodFold fold;
    fold.a = a;
    fold.logB.resize(cells);
    for (Eigen::Index n = 0; n < cells; ++n)
        fold.logB[n] = -(captureExponent[grid.captureIndex[n]] + emissionExponent[grid.emissionIndex[n]]);
    fold.length = length;
    return fold;
}

Eigen::ArrayXd extrapolate(const PeriodFold& fold, double periods)
{
    // Form (1 - B^M) / (1 - B) from log B alone, so slow defects keep their ratio near M
    Eigen::ArrayXd ratio(fold.a.size());
    for (Eigen::Index n = 0; n < fold.a.size(); ++n) {
        double logB = fold.logB[n];
        ratio[n] = logB == 0 ? periods : std::expm1(periods * logB) / std::expm1(logB);
    }
    return fold.a * ratio;
}

double shiftOf(const BtiParameters& parameters, const Eigen::ArrayXd& occupancy)
{
    return parameters.fullShift() * (parameters.grid.weight * occupancy).sum();
}

std::vector<double> meanShifts(const PdoConfig& config, const TransistorStress& stress, const std::vector<double>& ages)
{
    if (!(stress.gateArea > 0))
        throw FlowError("transistor " + stress.transistor + " has no positive gate area");
    PeriodFold fold;
    try {
        fold = foldPeriod(config, stress.pfet, stress.intervals);
    } catch (const FlowError& error) {
        throw FlowError("transistor " + stress.transistor + ": " + error.what());
    }

    // Scale defect count and shift per defect by the gate area; the mean does not depend on it
    const BtiParameters& parameters = config.polarity(stress.pfet);
    double defects = parameters.defectDensity * stress.gateArea;
    double perDefect = parameters.shiftPerDefect / stress.gateArea;
    std::vector<double> shifts;
    for (double age : ages) {
        if (!(age >= fold.length))
            throw FlowError("transistor " + stress.transistor + ": age " + formatNumber(age) +
                            " s is shorter than one workload period of " + formatNumber(fold.length) + " s");
        Eigen::ArrayXd occupancy = extrapolate(fold, age / fold.length);
        shifts.push_back(defects * perDefect * (parameters.grid.weight * occupancy).sum());
    }
    return shifts;
}

double meanShift(const PdoConfig& config, const TransistorStress& stress, double lifetime)
{
    return meanShifts(config, stress, {lifetime}).front();
}

double dcShift(const PdoConfig& config, bool pfet, double voltage, double time)
{
    if (!(time > 0))
        throw FlowError("DC stress time " + formatNumber(time) + " s is not positive");
    PeriodFold fold = foldPeriod(config, pfet, {{time, voltage}});
    return shiftOf(config.polarity(pfet), fold.a);
}

}  // namespace idle
