// Occupancy model tests
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <toml++/toml.hpp>

#include "ageing/occupancy.h"
#include "common/error.h"
#include "support.h"

using namespace idle::support;

namespace {

const std::string defaultConfig = std::string(PROJECT_ROOT) + "/config/pdo_assumed.toml";
constexpr double boltzmann = 8.617333262e-5;

std::string defaultText()
{
    std::ifstream stream(defaultConfig);
    return std::string(std::istreambuf_iterator<char>(stream), {});
}

// Replace the first "key = value" line after the table header
std::string withValue(std::string text, const std::string& table, const std::string& key, const std::string& value)
{
    size_t start = table.empty() ? 0 : text.find("[" + table + "]");
    size_t line = text.find("\n" + key + " =", start) + 1;
    size_t end = text.find('\n', line);
    return text.replace(line, end - line, key + " = " + value);
}

idle::TransistorStress stressOf(bool pfet, std::vector<idle::StressInterval> intervals, double area = 0.0975)
{
    idle::TransistorStress stress;
    stress.transistor = pfet ? "MP0" : "MN0";
    stress.pfet = pfet;
    stress.gateArea = area;
    stress.intervals = std::move(intervals);
    return stress;
}

// Eq. 1 with eq. 2 over the grid, read straight from the TOML file, as a direct double loop
double handDcShift(const std::string& path, const std::string& polarity, double voltage, double time, bool swapped)
{
    toml::table root = toml::parse_file(path);
    const toml::table& table = *root[polarity].as_table();
    double vref = root["vref"].value<double>().value();
    double reference = root["reference_temperature"].value<double>().value() + 273.15;
    double stress = root["stress_temperature"].value<double>().value() + 273.15;
    double meanC = table["mean_log10_capture_s"].value<double>().value();
    double sigmaC = table["sigma_log10_capture"].value<double>().value();
    double meanE = table["mean_log10_emission_s"].value<double>().value();
    double sigmaE = table["sigma_log10_emission"].value<double>().value();
    double rho = table["correlation"].value<double>().value();
    double density = table["defects_per_um2"].value<double>().value();
    double perDefect = table["shift_per_defect_mV_um2"].value<double>().value() * 1e-3;
    double gammaC = table["capture_acceleration_dec_per_V"].value<double>().value();
    double gammaE = table["emission_acceleration_dec_per_V"].value<double>().value();
    double energy = table["activation_energy_eV"].value<double>().value();

    auto density2d = [&](int i, int j) {
        double zc = (-10.0 + 0.1 * i - meanC) / sigmaC;
        double ze = (-10.0 + 0.1 * j - meanE) / sigmaE;
        return std::exp(-0.5 * (zc * zc - 2 * rho * zc * ze + ze * ze) / (1 - rho * rho));
    };
    double largest = 0;
    for (int i = 0; i <= 200; ++i)
        for (int j = 0; j <= 200; ++j)
            largest = std::max(largest, density2d(i, j));

    // Fresh defects sit in their equilibrium at zero stress
    double arrhenius = energy / boltzmann * (1 / stress - 1 / reference) / std::log(10.0);
    double total = 0, occupied = 0;
    for (int i = 0; i <= 200; ++i) {
        for (int j = 0; j <= 200; ++j) {
            double weight = density2d(i, j);
            if (weight < 1e-9 * largest)
                continue;
            double tauC = std::pow(10.0, -10.0 + 0.1 * i + arrhenius - gammaC * (voltage - vref));
            double tauE = std::pow(10.0, -10.0 + 0.1 * j + arrhenius + gammaE * (voltage - vref));
            double tauC0 = std::pow(10.0, -10.0 + 0.1 * i + arrhenius + gammaC * vref);
            double tauE0 = std::pow(10.0, -10.0 + 0.1 * j + arrhenius - gammaE * vref);
            double steady = (swapped ? tauC : tauE) / (tauE + tauC);
            double fresh = (swapped ? tauC0 : tauE0) / (tauE0 + tauC0);
            total += weight;
            occupied += weight * (steady - fresh) * -std::expm1(-time * (1 / tauE + 1 / tauC));
        }
    }
    return density * perDefect * occupied / total;
}

// Apply eq. 2 to every cell `periods` times from its zero-stress equilibrium, in long double
double iteratedShift(const idle::PdoConfig& config, bool pfet, const std::vector<idle::StressInterval>& intervals, int periods)
{
    const idle::BtiParameters& parameters = config.polarity(pfet);
    const idle::DefectGrid& grid = parameters.grid;
    long double arrhenius = parameters.activationEnergy / boltzmann *
                            (1 / (config.stressTemperature + 273.15) - 1 / (config.referenceTemperature + 273.15)) / std::log(10.0);
    long double sum = 0;
    for (Eigen::Index n = 0; n < grid.weight.size(); ++n) {
        long double tauC0 = std::pow(10.0L, grid.logCapture[n] + arrhenius + parameters.captureAcceleration * config.vref);
        long double tauE0 = std::pow(10.0L, grid.logEmission[n] + arrhenius - parameters.emissionAcceleration * config.vref);
        long double fresh = tauE0 / (tauE0 + tauC0);
        long double occupancy = fresh;
        std::vector<long double> steady, exponentM1;
        for (const idle::StressInterval& interval : intervals) {
            long double overdrive = interval.voltage - config.vref;
            long double tauC = std::pow(10.0L, grid.logCapture[n] + arrhenius - parameters.captureAcceleration * overdrive);
            long double tauE = std::pow(10.0L, grid.logEmission[n] + arrhenius + parameters.emissionAcceleration * overdrive);
            steady.push_back(tauE / (tauE + tauC));
            exponentM1.push_back(std::expm1(-(1 / tauE + 1 / tauC) * interval.duration));
        }
        for (int m = 0; m < periods; ++m)
            for (size_t i = 0; i < intervals.size(); ++i)
                occupancy += (occupancy - steady[i]) * exponentM1[i];
        sum += grid.weight[n] * (occupancy - fresh);
    }
    return static_cast<double>(sum * parameters.fullShift());
}

}  // namespace

TEST(OccupancyConfig, DefaultIsAsymmetricAndBelowTheFitLimit)
{
    idle::PdoConfig config = idle::loadPdoConfig(defaultConfig);
    EXPECT_DOUBLE_EQ(config.vref, 1.8);
    EXPECT_DOUBLE_EQ(config.lifetime, 3.156e8);
    for (bool pfet : {true, false}) {
        const idle::BtiParameters& parameters = config.polarity(pfet);
        std::printf("%s: %td defect cells kept, %.1f mV with every defect occupied\n", parameters.name.c_str(),
                    parameters.grid.weight.size(), parameters.fullShift() * 1e3);
        EXPECT_NE(parameters.meanLogCapture, parameters.meanLogEmission);
        EXPECT_LT(parameters.fullShift(), 0.1);
        EXPECT_NEAR(parameters.grid.weight.sum(), 1.0, 1e-12);
        EXPECT_GT(parameters.grid.weight.size(), 30000);
        EXPECT_LE(parameters.grid.weight.size(), 201 * 201);
    }
    EXPECT_EQ(config.polarity(true).name, "nbti");
    EXPECT_EQ(config.polarity(false).name, "pbti");
}

TEST(OccupancyDcStress, TenYearsMatchesHandIntegral)
{
    idle::PdoConfig config = idle::loadPdoConfig(defaultConfig);
    for (bool pfet : {true, false}) {
        std::string polarity = pfet ? "nbti" : "pbti";
        double hand = handDcShift(defaultConfig, polarity, 1.8, config.lifetime, false);
        double swapped = handDcShift(defaultConfig, polarity, 1.8, config.lifetime, true);
        double direct = idle::dcShift(config, pfet, 1.8, config.lifetime);
        double periodic = idle::meanShift(config, stressOf(pfet, {{1e-3, 1.8}}), config.lifetime);
        std::printf("%s 10 y DC at 1.8 V: hand %.9f mV, dcShift %.9f mV, meanShift %.9f mV (relative difference %.1e), "
                    "swapped steady state %.6f mV\n", polarity.c_str(), hand * 1e3, direct * 1e3, periodic * 1e3,
                    std::max(std::abs(direct / hand - 1), std::abs(periodic / hand - 1)), swapped * 1e3);

        // The default must tell a swapped steady state from the right one
        EXPECT_GT(std::abs(swapped - hand), 0.1 * hand);
        EXPECT_NEAR(direct, hand, 1e-9 * hand);
        EXPECT_NEAR(periodic, hand, 1e-9 * hand);
        EXPECT_GT(hand, 0.01);
        EXPECT_LT(hand, 0.1);
    }
}

TEST(OccupancySeries, IteratedEquationTwoEqualsEquationFour)
{
    idle::PdoConfig config = idle::loadPdoConfig(defaultConfig);
    std::vector<idle::StressInterval> wave = {{0.3, 1.8}, {0.2, 0.9}, {0.5, 0.0}};
    const int periods = 300;
    for (bool pfet : {true, false}) {
        double iterated = iteratedShift(config, pfet, wave, periods);
        double series = idle::meanShift(config, stressOf(pfet, wave), periods * 1.0);
        idle::PeriodFold fold = idle::foldPeriod(config, pfet, wave);
        double steady = idle::shiftOf(config.polarity(pfet), idle::extrapolate(fold, 1e15));
        double single = idle::shiftOf(config.polarity(pfet), fold.a);
        std::printf("%s: %d periods iterated %.12f mV, eq. 4 %.12f mV (relative difference %.1e), one period %.6f mV, "
                    "periodic steady state %.6f mV\n", config.polarity(pfet).name.c_str(), periods, iterated * 1e3,
                    series * 1e3, std::abs(series / iterated - 1), single * 1e3, steady * 1e3);

        EXPECT_NEAR(series, iterated, 1e-9 * iterated);
        EXPECT_GT(std::abs(steady - series), 0.05 * series);
        EXPECT_GT(std::abs(series - single), 0.05 * series);
    }
}

TEST(OccupancyVoltage, DcShiftAt1v44IsBelowThatAt1v8)
{
    idle::PdoConfig config = idle::loadPdoConfig(defaultConfig);
    for (bool pfet : {true, false}) {
        double low = idle::dcShift(config, pfet, 1.44, config.lifetime);
        double high = idle::dcShift(config, pfet, 1.8, config.lifetime);
        std::printf("%s 10 y DC: %.3f mV at 1.44 V, %.3f mV at 1.8 V\n", config.polarity(pfet).name.c_str(), low * 1e3, high * 1e3);
        EXPECT_LT(low, 0.9 * high);
        EXPECT_GT(low, 0.0);
    }
}

TEST(OccupancyDuty, ShiftGrowsWithDutyAndStaysBelowTheLimit)
{
    idle::PdoConfig config = idle::loadPdoConfig(defaultConfig);
    for (bool pfet : {true, false}) {
        double previous = 0;
        for (double duty : {0.1, 0.5, 0.9}) {
            double shift = idle::meanShift(config, stressOf(pfet, {{duty * 1e-8, 1.8}, {(1 - duty) * 1e-8, 0.0}}), config.lifetime);
            std::printf("%s duty %.1f: %.3f mV\n", config.polarity(pfet).name.c_str(), duty, shift * 1e3);
            EXPECT_GT(shift, previous);
            EXPECT_LT(shift, 0.1);
            previous = shift;
        }
    }
}

TEST(OccupancyNearUnityB, SlowDefectFollowsTheAnalyticAnswer)
{
    // One cell at log10 tau_c = 9, log10 tau_e = 9.5, at the reference temperature
    std::string text = defaultText();
    text = withValue(text, "", "stress_temperature", "25.0");
    text = withValue(text, "nbti", "mean_log10_capture_s", "9.0");
    text = withValue(text, "nbti", "mean_log10_emission_s", "9.5");
    text = withValue(text, "nbti", "sigma_log10_capture", "0.01");
    text = withValue(text, "nbti", "sigma_log10_emission", "0.01");
    text = withValue(text, "nbti", "capture_acceleration_dec_per_V", "3.5");
    text = withValue(text, "nbti", "emission_acceleration_dec_per_V", "1.5");
    std::string folder = scratchFolder("occupancy-slow");
    idle::PdoConfig config = idle::loadPdoConfig(writeScratch(folder, "slow.toml", text));
    std::filesystem::remove_all(folder);
    ASSERT_EQ(config.nbti.grid.weight.size(), 1);
    const double lifetime = 1e8;

    // Hold 1.8 V in periods of 1 ns, so B = 1 - 1.3e-18
    idle::PeriodFold fold = idle::foldPeriod(config, true, {{1e-9, 1.8}});
    EXPECT_LT(-fold.logB[0], 1e-17);
    EXPECT_EQ(1.0 - std::exp(fold.logB[0]), 0.0);
    double capture = 1e-9, emission = std::pow(10.0, -9.5);
    double captureOff = capture * std::pow(10.0, -3.5 * 1.8), emissionOff = emission * std::pow(10.0, 1.5 * 1.8);
    double fresh = captureOff / (captureOff + emissionOff);
    double exact = (capture / (capture + emission) - fresh) * -std::expm1(-(capture + emission) * lifetime);
    double constant = idle::meanShift(config, stressOf(true, {{1e-9, 1.8}}), lifetime);
    EXPECT_NEAR(constant, config.nbti.fullShift() * exact, 1e-12 * constant);

    // Alternate 1.8 V and 0 V; to first order in the tiny exponents the occupancy is the rate-weighted steady state
    double exponent = 0.5e-9 * (capture + emission) + 0.5e-9 * (captureOff + emissionOff);
    double filled = 0.5e-9 * (capture - fresh * (capture + emission));
    double alternating = filled / exponent * -std::expm1(-exponent * 1e17);
    double shift = idle::meanShift(config, stressOf(true, {{0.5e-9, 1.8}, {0.5e-9, 0.0}}), lifetime);
    std::printf("slow cell: constant %.15g mV, alternating %.15g mV, analytic %.15g mV\n", constant * 1e3, shift * 1e3,
                config.nbti.fullShift() * alternating * 1e3);
    EXPECT_NEAR(shift, config.nbti.fullShift() * alternating, 1e-12 * shift);
}

TEST(OccupancyGateArea, MeanShiftDoesNotDependOnSize)
{
    idle::PdoConfig config = idle::loadPdoConfig(defaultConfig);
    std::vector<idle::StressInterval> wave = {{4e-9, 1.8}, {6e-9, 0.0}};
    double small = idle::meanShift(config, stressOf(false, wave, 0.0975), config.lifetime);
    double large = idle::meanShift(config, stressOf(false, wave, 1.3), config.lifetime);
    EXPECT_NEAR(small, large, 1e-12 * large);
    EXPECT_NE(failureText([&] { idle::meanShift(config, stressOf(false, wave, 0.0), config.lifetime); }).find("MN0"), std::string::npos);
}

TEST(OccupancyStress, BadWaveformsFailNamingTheTransistor)
{
    idle::PdoConfig config = idle::loadPdoConfig(defaultConfig);
    EXPECT_NE(failureText([&] { idle::meanShift(config, stressOf(true, {}), 1.0); }).find("MP0"), std::string::npos);
    EXPECT_NE(failureText([&] { idle::meanShift(config, stressOf(true, {{0.0, 1.8}}), 1.0); }).find("MP0"), std::string::npos);
    EXPECT_NE(failureText([&] { idle::meanShift(config, stressOf(true, {{1.0, NAN}}), 1.0); }).find("MP0"), std::string::npos);

    // Lifetime just short of one period, then exactly one
    EXPECT_NE(failureText([&] { idle::meanShift(config, stressOf(true, {{1.0, 1.8}}), 0.999); }).find("MP0"), std::string::npos);
    EXPECT_NEAR(idle::meanShift(config, stressOf(true, {{1.0, 1.8}}), 1.0), idle::dcShift(config, true, 1.8, 1.0), 1e-15);
    EXPECT_THROW(idle::dcShift(config, true, 1.8, 0.0), idle::FlowError);
}

TEST(OccupancyStress, UnstressedTransistorDoesNotShift)
{
    idle::PdoConfig config = idle::loadPdoConfig(defaultConfig);
    for (bool pfet : {true, false}) {
        EXPECT_EQ(idle::dcShift(config, pfet, 0.0, config.lifetime), 0.0);
        EXPECT_EQ(idle::meanShift(config, stressOf(pfet, {{4e-9, 0.0}, {6e-9, -0.05}}), config.lifetime), 0.0);

        // A millivolt of stress already shifts, by less than the DC shift at 10 mV
        double small = idle::dcShift(config, pfet, 0.001, config.lifetime);
        EXPECT_GT(small, 0.0);
        EXPECT_LT(small, idle::dcShift(config, pfet, 0.01, config.lifetime));
    }
}

TEST(OccupancyConfig, MissingOrGarbledFileFailsNamingIt)
{
    std::string folder = scratchFolder("occupancy-files");
    std::string missing = folder + "/absent.toml";
    EXPECT_NE(failureText([&] { idle::loadPdoConfig(missing); }).find(missing), std::string::npos);

    std::string garbled = writeScratch(folder, "garbled.toml", "vref = = 1.8\n[nbti\n");
    EXPECT_NE(failureText([&] { idle::loadPdoConfig(garbled); }).find(garbled), std::string::npos);

    std::string text = defaultText();
    size_t line = text.find("correlation", text.find("[pbti]"));
    std::string noKey = writeScratch(folder, "nokey.toml", text.substr(0, line) + text.substr(text.find('\n', line) + 1));
    std::string message = failureText([&] { idle::loadPdoConfig(noKey); });
    EXPECT_NE(message.find(noKey), std::string::npos);
    EXPECT_NE(message.find("correlation"), std::string::npos);
    std::filesystem::remove_all(folder);
}

TEST(OccupancyConfig, LimitsOfTheParameters)
{
    std::string text = defaultText();
    std::string folder = scratchFolder("occupancy-limits");
    auto load = [&](const std::string& name, const std::string& table, const std::string& key, const std::string& value) {
        return failureText([&] { idle::loadPdoConfig(writeScratch(folder, name, withValue(text, table, key, value))); });
    };
    EXPECT_EQ(load("rho_inside.toml", "nbti", "correlation", "0.999"), "");
    EXPECT_NE(load("rho_past.toml", "nbti", "correlation", "1.0"), "");
    EXPECT_NE(load("rho_negative.toml", "pbti", "correlation", "-1.0"), "");
    EXPECT_NE(load("sigma_zero.toml", "pbti", "sigma_log10_emission", "0.0"), "");
    EXPECT_NE(load("density_zero.toml", "nbti", "defects_per_um2", "0.0"), "");
    EXPECT_NE(load("lifetime_zero.toml", "", "lifetime_s", "0.0"), "");
    std::filesystem::remove_all(folder);
}

TEST(OccupancyConfig, VanishingWeightsFail)
{
    std::string text = defaultText();
    text = withValue(text, "pbti", "sigma_log10_capture", "0.5");
    std::string folder = scratchFolder("occupancy-weights");

    // Centred on the grid edge, the distribution keeps weight
    std::string edge = writeScratch(folder, "edge.toml", withValue(text, "pbti", "mean_log10_capture_s", "10.0"));
    EXPECT_EQ(failureText([&] { idle::loadPdoConfig(edge); }), "");

    // Fifty sigmas off the grid, every weight underflows
    std::string far = writeScratch(folder, "far.toml", withValue(text, "pbti", "mean_log10_capture_s", "35.0"));
    std::string message = failureText([&] { idle::loadPdoConfig(far); });
    EXPECT_NE(message.find(far), std::string::npos);
    EXPECT_NE(message.find("pbti"), std::string::npos);
    std::filesystem::remove_all(folder);
}

TEST(OccupancyBenchmark, AnalogGoldenOfOneTransistor)
{
    // Build 26,000 intervals whose neighbours all differ, about 10 us in all
    idle::PdoConfig config = idle::loadPdoConfig(defaultConfig);
    std::vector<idle::StressInterval> wave;
    for (int k = 0; k < 26000; ++k)
        wave.push_back({(1.0 + 0.5 * std::cos(k * 0.71)) * 0.385e-9, 0.9 + 0.9 * std::sin(k * 0.37)});

    auto start = std::chrono::steady_clock::now();
    double shift = idle::meanShift(config, stressOf(true, wave), config.lifetime);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    double cells = static_cast<double>(config.nbti.grid.weight.size());
    std::printf("occupancy_intervals = %zu\noccupancy_cells = %.0f\noccupancy_seconds = %.3f\n"
                "occupancy_ns_per_cell_interval = %.3f\nshift_mV = %.4f\n",
                wave.size(), cells, seconds, seconds / (cells * wave.size()) * 1e9, shift * 1e3);

    // Any waveform between 0 V and 1.8 V ages between the two DC holds
    EXPECT_GT(shift, idle::dcShift(config, true, 0.0, config.lifetime));
    EXPECT_LT(shift, idle::dcShift(config, true, 1.8, config.lifetime));
}
