// PDO occupancy model
#include "ageing/occupancy.h"

#include <algorithm>
#include <cmath>
#include <toml++/toml.hpp>

#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

constexpr double kBoltzmann = 8.617333262e-5;  // eV/K
constexpr double kKelvin = 273.15;
constexpr double kPi = 3.14159265358979323846;
constexpr double kWeightFloor = 1e-9;           // of the largest cell weight

double number(const toml::table& table, const std::string& key, const std::string& where)
{
    auto value = table[key].value<double>();
    if (!value || !std::isfinite(*value))
        throw FlowError(where + ": '" + key + "' is missing or not a finite number");
    return *value;
}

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
    parameters.meanLogCapture = number(*table, "mean_log10_capture_s", where);
    parameters.sigmaLogCapture = number(*table, "sigma_log10_capture", where);
    parameters.meanLogEmission = number(*table, "mean_log10_emission_s", where);
    parameters.sigmaLogEmission = number(*table, "sigma_log10_emission", where);
    parameters.correlation = number(*table, "correlation", where);
    parameters.defectDensity = number(*table, "defects_per_um2", where);
    parameters.shiftPerDefect = number(*table, "shift_per_defect_mV_um2", where) * 1e-3;
    parameters.captureAcceleration = number(*table, "capture_acceleration_dec_per_V", where);
    parameters.emissionAcceleration = number(*table, "emission_acceleration_dec_per_V", where);
    parameters.activationEnergy = number(*table, "activation_energy_eV", where);

    require(parameters.sigmaLogCapture > 0 && parameters.sigmaLogEmission > 0, where, "sigmas must be positive");
    require(std::abs(parameters.correlation) < 1, where, "correlation must lie strictly between -1 and 1");
    require(parameters.defectDensity > 0, where, "defects_per_um2 must be positive");
    require(parameters.shiftPerDefect > 0, where, "shift_per_defect_mV_um2 must be positive");
    require(parameters.captureAcceleration >= 0 && parameters.emissionAcceleration >= 0, where,
            "accelerations must not be negative");
    require(parameters.activationEnergy >= 0, where, "activation_energy_eV must not be negative");

    buildDefectGrid(parameters, where);
    return parameters;
}

// Decades by which every time moves from the reference to the stress temperature
double arrheniusDecades(const PdoConfig& config, const BtiParameters& parameters)
{
    double reference = config.referenceTemperature + kKelvin;
    double stress = config.stressTemperature + kKelvin;
    return parameters.activationEnergy / (kBoltzmann * std::log(10.0)) * (1.0 / stress - 1.0 / reference);
}

// Steady state tau_e / (tau_e + tau_c) for every emission index minus capture index
void steadyStates(const Eigen::ArrayXd& timeRatio, double captureScale, double emissionScale, Eigen::ArrayXd& steady)
{
    for (Eigen::Index k = 0; k < steady.size(); ++k) {
        double captureTime = 1.0;
        double emissionTime = timeRatio[k] * captureScale / emissionScale;
        steady[k] = emissionTime / (emissionTime + captureTime);
    }
}

}  // namespace

PdoConfig loadPdoConfig(const std::string& path)
{
    toml::table root;
    try {
        root = toml::parse(readFile(path), path);
    } catch (const toml::parse_error& error) {
        throw FlowError(path + ": " + std::string(error.description()));
    }

    PdoConfig config;
    config.path = path;
    config.vref = number(root, "vref", path);
    config.referenceTemperature = number(root, "reference_temperature", path);
    config.stressTemperature = number(root, "stress_temperature", path);
    config.lifetime = number(root, "lifetime_s", path);
    require(config.vref > 0, path, "vref must be positive");
    require(config.referenceTemperature > -kKelvin && config.stressTemperature > -kKelvin, path,
            "temperatures must lie above absolute zero");
    require(config.lifetime > 0, path, "lifetime_s must be positive");

    config.nbti = readPolarity(root, "nbti", path);
    config.pbti = readPolarity(root, "pbti", path);
    return config;
}

void buildDefectGrid(BtiParameters& parameters, const std::string& where)
{
    // Evaluate the bivariate normal of log10 tau on every cell
    double rho = parameters.correlation;
    double norm = 1.0 / (2 * kPi * parameters.sigmaLogCapture * parameters.sigmaLogEmission * std::sqrt(1 - rho * rho));
    Eigen::ArrayXXd weight(kGridPoints, kGridPoints);
    for (int i = 0; i < kGridPoints; ++i) {
        double zc = (kGridLow + i * kGridStep - parameters.meanLogCapture) / parameters.sigmaLogCapture;
        for (int j = 0; j < kGridPoints; ++j) {
            double ze = (kGridLow + j * kGridStep - parameters.meanLogEmission) / parameters.sigmaLogEmission;
            double q = (zc * zc - 2 * rho * zc * ze + ze * ze) / (1 - rho * rho);
            weight(i, j) = norm * std::exp(-0.5 * q) * kGridStep * kGridStep;
        }
    }
    double largest = weight.maxCoeff();
    if (!(largest > 0))
        throw FlowError(where + ": the defect distribution leaves no weight on the log10 tau grid from -10 to 10");

    // Drop negligible cells and renormalise
    std::vector<int> captureIndex, emissionIndex;
    std::vector<double> kept;
    for (int i = 0; i < kGridPoints; ++i) {
        for (int j = 0; j < kGridPoints; ++j) {
            if (weight(i, j) < kWeightFloor * largest)
                continue;
            captureIndex.push_back(i);
            emissionIndex.push_back(j);
            kept.push_back(weight(i, j));
        }
    }
    DefectGrid& grid = parameters.grid;
    Eigen::Index cells = static_cast<Eigen::Index>(kept.size());
    grid.captureIndex = Eigen::Map<Eigen::ArrayXi>(captureIndex.data(), cells);
    grid.emissionIndex = Eigen::Map<Eigen::ArrayXi>(emissionIndex.data(), cells);
    grid.logCapture = kGridLow + grid.captureIndex.cast<double>() * kGridStep;
    grid.logEmission = kGridLow + grid.emissionIndex.cast<double>() * kGridStep;
    grid.weight = Eigen::Map<Eigen::ArrayXd>(kept.data(), cells);
    grid.weight /= grid.weight.sum();
}

PeriodFold foldPeriod(const PdoConfig& config, bool pfet, const std::vector<StressInterval>& intervals)
{
    const BtiParameters& parameters = config.polarity(pfet);
    const DefectGrid& grid = parameters.grid;
    Eigen::Index cells = grid.weight.size();
    if (cells == 0)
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
        if (i < 0 || i >= kGridPoints || j < 0 || j >= kGridPoints)
            throw FlowError(config.path + ": defect cell " + std::to_string(n) + " of " + parameters.name + " lies off the grid");
        if (!runs.empty() && runs.back().capture == i && runs.back().emission + runs.back().size == j)
            ++runs.back().size;
        else
            runs.push_back({n, 1, i, j});
    }

    // Set the line rates at vref and the stress temperature, and tau_e / tau_c by index offset
    double decades = arrheniusDecades(config, parameters);
    Eigen::ArrayXd axis = kGridLow + Eigen::ArrayXd::LinSpaced(kGridPoints, 0, kGridPoints - 1) * kGridStep;
    Eigen::ArrayXd rate0 = (-(axis + decades) * std::log(10.0)).exp();
    Eigen::ArrayXd timeRatio(2 * kGridPoints - 1);
    for (int offset = -(kGridPoints - 1); offset < kGridPoints; ++offset)
        timeRatio[offset + kGridPoints - 1] = std::pow(10.0, offset * kGridStep);

    // Take the fresh state as the equilibrium at zero stress
    Eigen::ArrayXd fresh(2 * kGridPoints - 1), steady(2 * kGridPoints - 1), excess(2 * kGridPoints - 1);
    steadyStates(timeRatio, std::pow(10.0, -parameters.captureAcceleration * config.vref),
                 std::pow(10.0, parameters.emissionAcceleration * config.vref), fresh);

    // Apply eq. 2 interval by interval to A, the occupancy less the fresh one. A cell's exponent is the sum
    // of a capture part (its row) and an emission part (its column), so only the lines need exp and expm1,
    // and the steady state depends on the column minus the row alone.
    Eigen::ArrayXd a = Eigen::ArrayXd::Zero(cells);
    Eigen::ArrayXd captureExponent = Eigen::ArrayXd::Zero(kGridPoints), emissionExponent = Eigen::ArrayXd::Zero(kGridPoints);
    Eigen::ArrayXd captureM1(kGridPoints), captureDecay(kGridPoints), emissionM1(kGridPoints);
    for (const StressInterval& interval : merged) {
        double overdrive = interval.voltage - config.vref;
        double captureScale = std::pow(10.0, parameters.captureAcceleration * overdrive);
        double emissionScale = std::pow(10.0, -parameters.emissionAcceleration * overdrive);
        for (int k = 0; k < kGridPoints; ++k) {
            double capture = rate0[k] * captureScale * interval.duration;
            double emission = rate0[k] * emissionScale * interval.duration;
            captureM1[k] = std::expm1(-capture);
            captureDecay[k] = std::exp(-capture);
            emissionM1[k] = std::expm1(-emission);
            captureExponent[k] += capture;
            emissionExponent[k] += emission;
        }

        steadyStates(timeRatio, captureScale, emissionScale, steady);
        excess = steady - fresh;

        // Use expm1(-x - y) = expm1(-x) + exp(-x) expm1(-y), whose terms share one sign
        for (const Run& run : runs) {
            auto cell = a.segment(run.first, run.size);
            cell += (cell - excess.segment(run.emission - run.capture + kGridPoints - 1, run.size)) *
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

double meanShift(const PdoConfig& config, const TransistorStress& stress, double lifetime)
{
    if (!(stress.gateArea > 0))
        throw FlowError("transistor " + stress.transistor + " has no positive gate area");
    PeriodFold fold;
    try {
        fold = foldPeriod(config, stress.pfet, stress.intervals);
    } catch (const FlowError& error) {
        throw FlowError("transistor " + stress.transistor + ": " + error.what());
    }
    if (!(lifetime >= fold.length))
        throw FlowError("transistor " + stress.transistor + ": lifetime " + formatNumber(lifetime) +
                        " s is shorter than one workload period of " + formatNumber(fold.length) + " s");

    // Scale defect count and shift per defect by the gate area; the mean does not depend on it
    const BtiParameters& parameters = config.polarity(stress.pfet);
    double defects = parameters.defectDensity * stress.gateArea;
    double perDefect = parameters.shiftPerDefect / stress.gateArea;
    Eigen::ArrayXd occupancy = extrapolate(fold, lifetime / fold.length);
    return defects * perDefect * (parameters.grid.weight * occupancy).sum();
}

double dcShift(const PdoConfig& config, bool pfet, double voltage, double time)
{
    if (!(time > 0))
        throw FlowError("DC stress time " + formatNumber(time) + " s is not positive");
    PeriodFold fold = foldPeriod(config, pfet, {{time, voltage}});
    return shiftOf(config.polarity(pfet), fold.a);
}

}  // namespace idle
