// Occupancy model tests
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <set>
#include <utility>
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

// Eq. 1 with eq. 2 as a direct double loop, read straight from the TOML file, on a grid of its own: half
// the product's step, ten sigmas each way and no cell dropped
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
    double energyC = table["capture_activation_energy_eV"].value<double>().value();
    double energyE = table["emission_activation_energy_eV"].value<double>().value();

    // Fresh defects sit in their equilibrium at zero stress, at the mission temperature
    const double step = 0.05;
    double arrheniusC = energyC / boltzmann * (1 / stress - 1 / reference) / std::log(10.0);
    double arrheniusE = energyE / boltzmann * (1 / stress - 1 / reference) / std::log(10.0);
    double total = 0, occupied = 0;
    for (double logC = meanC - 10 * sigmaC; logC <= meanC + 10 * sigmaC; logC += step) {
        for (double logE = meanE - 10 * sigmaE; logE <= meanE + 10 * sigmaE; logE += step) {
            double zc = (logC - meanC) / sigmaC, ze = (logE - meanE) / sigmaE;
            double weight = std::exp(-0.5 * (zc * zc - 2 * rho * zc * ze + ze * ze) / (1 - rho * rho));
            double tauC = std::pow(10.0, logC + arrheniusC - gammaC * (voltage - vref));
            double tauE = std::pow(10.0, logE + arrheniusE + gammaE * (voltage - vref));
            double tauC0 = std::pow(10.0, logC + arrheniusC + gammaC * vref);
            double tauE0 = std::pow(10.0, logE + arrheniusE - gammaE * vref);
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
    long double inverse = 1 / (config.stressTemperature + 273.15) - 1 / (config.referenceTemperature + 273.15);
    long double arrheniusC = parameters.captureActivation / boltzmann * inverse / std::log(10.0);
    long double arrheniusE = parameters.emissionActivation / boltzmann * inverse / std::log(10.0);
    long double sum = 0;
    for (Eigen::Index n = 0; n < grid.weight.size(); ++n) {
        long double tauC0 = std::pow(10.0L, grid.logCapture[n] + arrheniusC + parameters.captureAcceleration * config.vref);
        long double tauE0 = std::pow(10.0L, grid.logEmission[n] + arrheniusE - parameters.emissionAcceleration * config.vref);
        long double fresh = tauE0 / (tauE0 + tauC0);
        long double occupancy = fresh;
        std::vector<long double> steady, exponentM1;
        for (const idle::StressInterval& interval : intervals) {
            long double overdrive = interval.voltage - config.vref;
            long double tauC = std::pow(10.0L, grid.logCapture[n] + arrheniusC - parameters.captureAcceleration * overdrive);
            long double tauE = std::pow(10.0L, grid.logEmission[n] + arrheniusE + parameters.emissionAcceleration * overdrive);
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
    EXPECT_EQ(config.reportYears, (std::vector<double>{1.0, 3.0}));
    for (bool pfet : {true, false}) {
        const idle::BtiParameters& parameters = config.polarity(pfet);
        const idle::DefectGrid& grid = parameters.grid;
        std::printf("%s: %td defect cells kept, log10 tau_c %g to %g, log10 tau_e %g to %g, %.3g of the weight outside, "
                    "%.1f mV with every defect occupied\n", parameters.name.c_str(), grid.weight.size(),
                    grid.captureFirst * idle::kGridStep, (grid.captureFirst + grid.capturePoints - 1) * idle::kGridStep,
                    grid.emissionFirst * idle::kGridStep, (grid.emissionFirst + grid.emissionPoints - 1) * idle::kGridStep,
                    grid.outside, parameters.fullShift() * 1e3);
        EXPECT_NE(parameters.meanLogCapture, parameters.meanLogEmission);
        EXPECT_NE(parameters.captureActivation, parameters.emissionActivation);
        EXPECT_LT(parameters.fullShift(), 0.1);
        EXPECT_NEAR(grid.weight.sum(), 1.0, 1e-12);
        EXPECT_LT(std::abs(grid.outside), idle::kOutsideLimit);
        EXPECT_GT(grid.weight.size(), 30000);
        EXPECT_LE(grid.weight.size(), grid.capturePoints * grid.emissionPoints);
    }
    EXPECT_EQ(config.polarity(true).name, "nbti");
    EXPECT_EQ(config.polarity(false).name, "pbti");
}

TEST(OccupancyDcStress, TenYearsMatchesHandIntegral)
{
    idle::PdoConfig config = idle::loadPdoConfig(defaultConfig);
    for (bool pfet : {true, false}) {
        std::string polarity = pfet ? "nbti" : "pbti";
        for (double age : {idle::kSecondsPerYear, config.lifetime}) {
            double hand = handDcShift(defaultConfig, polarity, 1.8, age, false);
            double swapped = handDcShift(defaultConfig, polarity, 1.8, age, true);
            double direct = idle::dcShift(config, pfet, 1.8, age);
            double periodic = idle::meanShift(config, stressOf(pfet, {{1e-3, 1.8}}), age);
            std::printf("%s DC at 1.8 V for %.4g s: hand %.9f mV, dcShift %.9f mV, meanShift %.9f mV (relative difference "
                        "%.1e), swapped steady state %.6f mV\n", polarity.c_str(), age, hand * 1e3, direct * 1e3,
                        periodic * 1e3, std::max(std::abs(direct / hand - 1), std::abs(periodic / hand - 1)), swapped * 1e3);

            // The default must tell a swapped steady state from the right one
            EXPECT_GT(std::abs(swapped - hand), 0.1 * hand);
            EXPECT_NEAR(direct, hand, 1e-9 * hand);
            EXPECT_NEAR(periodic, hand, 1e-9 * hand);
            EXPECT_GT(hand, 0.005);
            EXPECT_LT(hand, 0.1);
        }
    }
}

// The kept cells on the rim of the grid carry a negligible share of the ten-year occupancy change
TEST(OccupancyGrid, RimCarriesNoOccupancy)
{
    idle::PdoConfig config = idle::loadPdoConfig(defaultConfig);
    for (bool pfet : {true, false}) {
        const idle::DefectGrid& grid = config.polarity(pfet).grid;
        std::set<std::pair<int, int>> kept;
        for (Eigen::Index n = 0; n < grid.weight.size(); ++n)
            kept.insert({grid.captureIndex[n], grid.emissionIndex[n]});

        // Sum w dPocc over every cell and over those with a neighbour that is not kept
        idle::PeriodFold fold = idle::foldPeriod(config, pfet, {{config.lifetime, 1.8}});
        double total = 0, rim = 0;
        for (Eigen::Index n = 0; n < grid.weight.size(); ++n) {
            int i = grid.captureIndex[n], j = grid.emissionIndex[n];
            double share = grid.weight[n] * fold.a[n];
            total += share;
            if (!kept.count({i - 1, j}) || !kept.count({i + 1, j}) || !kept.count({i, j - 1}) || !kept.count({i, j + 1}))
                rim += std::abs(share);
        }
        std::printf("%s: rim share of the ten-year occupancy change %.3g\n", config.polarity(pfet).name.c_str(), rim / total);
        EXPECT_GT(total, 0.0);
        EXPECT_LT(rim, 1e-9 * total);

        // No kept cell sits on the outer lines of the span
        EXPECT_GT(grid.captureIndex.minCoeff(), 0);
        EXPECT_LT(grid.captureIndex.maxCoeff(), grid.capturePoints - 1);
        EXPECT_GT(grid.emissionIndex.minCoeff(), 0);
        EXPECT_LT(grid.emissionIndex.maxCoeff(), grid.emissionPoints - 1);
    }
}

// The product's grid misses at most 1e-9 of the weight; a sigma past the 100-decade span or below a step fails
TEST(OccupancyGrid, WeightOutsideStaysBelowItsBound)
{
    auto grid = [](double sigmaCapture, double correlation = 0.5, double meanEmission = 13.0) {
        idle::BtiParameters parameters;
        parameters.name = "nbti";
        parameters.meanLogCapture = 10.5;
        parameters.sigmaLogCapture = sigmaCapture;
        parameters.meanLogEmission = meanEmission;
        parameters.sigmaLogEmission = sigmaCapture < 1 ? sigmaCapture : 2.0;
        parameters.correlation = correlation;
        std::string message = failureText([&] { idle::buildDefectGrid(parameters, "case.toml [nbti]"); });
        std::printf("sigma_log10_capture %.2f, correlation %.3f: outside %.3g %s\n", sigmaCapture, correlation,
                    parameters.grid.outside, message.c_str());
        return std::make_pair(parameters.grid.outside, message);
    };

    // Just inside and just past the bound, as the 100-decade span cuts the capture axis
    auto inside = grid(8.17);
    EXPECT_EQ(inside.second, "");
    EXPECT_LT(inside.first, idle::kOutsideLimit);
    EXPECT_GT(inside.first, 0.5 * idle::kOutsideLimit);
    auto past = grid(8.18);
    EXPECT_NE(past.second.find("case.toml [nbti]"), std::string::npos);
    EXPECT_NE(past.second.find("misses 1.01e-09"), std::string::npos) << past.second;
    EXPECT_NE(past.second.find("100 decades"), std::string::npos) << past.second;

    // The floor alone drops its own share of the weight
    auto usual = grid(2.5);
    EXPECT_NEAR(usual.first, idle::kWeightFloor, 0.1 * idle::kWeightFloor);
    EXPECT_EQ(grid(2.5, 0.999).second, "");

    // Too narrow for the lattice: centred on a lattice point the cells hold more than the whole, centred
    // between two they hold less, and neither is a span cut
    auto narrow = grid(0.10);
    EXPECT_NE(narrow.second.find("holds 1 + "), std::string::npos) << narrow.second;
    EXPECT_NE(narrow.second.find("too narrow"), std::string::npos) << narrow.second;
    auto between = grid(0.10, 0.5, 13.05);
    EXPECT_GT(between.first, idle::kOutsideLimit);
    EXPECT_NE(between.second.find("too narrow"), std::string::npos) << between.second;
    EXPECT_EQ(between.second.find("decades"), std::string::npos) << between.second;
    EXPECT_EQ(grid(0.15).second, "");
}

// The committed file's figures lie inside every band
TEST(OccupancyBands, CommittedFileInsideEveryBand)
{
    idle::PdoConfig config = idle::loadPdoConfig(defaultConfig);
    for (bool pfet : {true, false}) {
        const idle::BtiBands& bands = config.polarity(pfet).bands;
        std::vector<double> shifts;
        for (double years : {1.0, 3.0, 10.0})
            shifts.push_back(idle::dcShift(config, pfet, config.vref, years * idle::kSecondsPerYear));
        std::printf("%s DC at vref: %.3f, %.3f, %.3f mV at 1, 3, 10 years, growth %.4f\n", config.polarity(pfet).name.c_str(),
                    shifts[0] * 1e3, shifts[1] * 1e3, shifts[2] * 1e3, bands.growth);
        EXPECT_DOUBLE_EQ(bands.growth, shifts[2] / shifts[0]);
        EXPECT_GT(bands.growth, idle::kGrowthLow);
        EXPECT_LT(bands.growth, idle::kGrowthHigh);

        // Exponents over each decade, against a difference of the DC shift
        ASSERT_EQ(bands.exponents.size(), 5u);
        for (const idle::TimeExponent& decade : bands.exponents) {
            double slope = std::log(idle::dcShift(config, pfet, config.vref, decade.to) /
                                    idle::dcShift(config, pfet, config.vref, decade.from)) /
                           std::log(decade.to / decade.from);
            std::printf("  time exponent from %.4g to %.4g s: %.4f\n", decade.from, decade.to, decade.exponent);
            EXPECT_NEAR(decade.exponent, slope, 1e-12);
            EXPECT_GT(decade.exponent, idle::kExponentLow);
            EXPECT_LT(decade.exponent, idle::kExponentHigh);
        }
        EXPECT_EQ(bands.exponents.front().from, 1e4);
        EXPECT_EQ(bands.exponents.back().to, 10 * idle::kSecondsPerYear);

        // Recovery after 1e4 s of stress, against eq. 2 applied cell by cell in long double
        double stressed = iteratedShift(config, pfet, {{1e4, config.vref}}, 1);
        for (double rest : {1.0, 1e3}) {
            double left = iteratedShift(config, pfet, {{1e4, config.vref}, {rest, 0.0}}, 1);
            double share = rest == 1.0 ? bands.recoveredInASecond : bands.recoveredInAKilosecond;
            std::printf("  after 1e4 s of stress (%.3f mV), %g s of rest removes %.2f%%, by eq. 2 cell by cell %.2f%%\n",
                        stressed * 1e3, rest, share * 100, (1 - left / stressed) * 100);
            EXPECT_NEAR(share, 1 - left / stressed, 1e-6);
        }

        // Share of the ten-year DC occupancy change on defects that capture within one 10 us workload period
        const idle::BtiParameters& parameters = config.polarity(pfet);
        double decades = parameters.captureActivation / (boltzmann * std::log(10.0)) *
                         (1 / (config.stressTemperature + 273.15) - 1 / (config.referenceTemperature + 273.15));
        idle::PeriodFold fold = idle::foldPeriod(config, pfet, {{10 * idle::kSecondsPerYear, config.vref}});
        double fast = 0, all = 0;
        for (Eigen::Index n = 0; n < fold.a.size(); ++n) {
            double share = parameters.grid.weight[n] * fold.a[n];
            all += share;
            if (parameters.grid.logCapture[n] + decades < -5)
                fast += share;
        }
        std::printf("  defects that capture within 10 us carry %.2g of the ten-year DC shift\n", fast / all);
        EXPECT_LT(fast / all, 1e-3);

        // The report's year of stress and 1e3 s of rest, the same way
        double year = iteratedShift(config, pfet, {{idle::kSecondsPerYear, config.vref}, {1e3, 0.0}}, 1);
        EXPECT_NEAR(idle::restedShift(config, pfet, idle::kSecondsPerYear, 1e3), year, 1e-6 * year);
        EXPECT_GE(bands.recoveredInASecond, idle::kRecoveredInASecondLeast);
        EXPECT_GT(bands.recoveredInAKilosecond, idle::kRecoveredInAKilosecondLow);
        EXPECT_LT(bands.recoveredInAKilosecond, idle::kRecoveredInAKilosecondHigh);
    }
}

// A file just inside and one just outside each end of each band, made by moving one nbti time
TEST(OccupancyBands, FileJustOutsideEachBandIsRefused)
{
    struct Case {
        const char* band;
        const char* key;
        const char* inside;
        const char* outside;
        const char* names;  // in the message of the file outside, and not in that of the one inside
        const char* figure;
    };
    const Case cases[] = {
        {"growth, low end", "mean_log10_capture_s", "9.40", "9.38", "times from one to ten years", "grows 1.1994 times"},
        {"growth, high end", "mean_log10_capture_s", "14.38", "14.40", "times from one to ten years", "grows 1.8018 times"},
        {"time exponent, low end", "mean_log10_capture_s", "9.66", "9.64", "time exponent", "exponent of 0.07959"},
        {"time exponent, high end", "mean_log10_capture_s", "12.80", "12.82", "time exponent", "exponent of 0.30089"},
        {"1 s of rest", "mean_log10_emission_s", "15.20", "15.22", "1 s of rest", "removes 4.9736%"},
        {"1e3 s of rest, low end", "mean_log10_emission_s", "15.96", "15.98", "1e3 s of rest", "removes 19.802%"},
        {"1e3 s of rest, high end", "mean_log10_capture_s", "11.72", "11.74", "1e3 s of rest", "removes 60.051%"},
    };
    std::string folder = scratchFolder("occupancy-bands");
    auto load = [&](const std::string& key, const std::string& value) {
        return failureText([&] {
            idle::loadPdoConfig(writeScratch(folder, key + "_" + value + ".toml", withValue(defaultText(), "nbti", key, value)));
        });
    };
    for (const Case& test : cases) {
        std::string inside = load(test.key, test.inside), outside = load(test.key, test.outside);
        std::printf("%s: %s %s and %s\n  %s\n", test.band, test.key, test.inside, test.outside, outside.c_str());
        EXPECT_EQ(inside.find(test.names), std::string::npos) << inside;
        EXPECT_NE(outside.find(test.names), std::string::npos) << outside;
        EXPECT_NE(outside.find(test.figure), std::string::npos) << outside;
        EXPECT_NE(outside.find("[nbti]"), std::string::npos) << outside;
    }
    std::filesystem::remove_all(folder);
}

// The bands themselves, at and past both ends, and a figure that is not a number
TEST(OccupancyBands, CheckAtAndPastEachEnd)
{
    idle::BtiBands good;
    good.growth = 1.3;
    good.exponents = {{1e4, 1e5, 0.2}, {1e5, 1e6, 0.15}};
    good.recoveredInASecond = 0.1;
    good.recoveredInAKilosecond = 0.4;
    auto check = [](const idle::BtiBands& bands) { return failureText([&] { idle::checkBands(bands, "x"); }); };
    EXPECT_EQ(check(good), "");

    std::printf("each band at its ends passes, and just past them fails\n");
    auto with = [&](auto change) {
        idle::BtiBands bands = good;
        change(bands);
        return check(bands);
    };
    EXPECT_EQ(with([](idle::BtiBands& b) { b.growth = 1.2; }), "");
    EXPECT_EQ(with([](idle::BtiBands& b) { b.growth = 1.8; }), "");
    EXPECT_NE(with([](idle::BtiBands& b) { b.growth = 1.1999; }).find("grows 1.1999 times"), std::string::npos);
    EXPECT_NE(with([](idle::BtiBands& b) { b.growth = 1.8001; }).find("grows 1.8001 times"), std::string::npos);
    EXPECT_NE(with([](idle::BtiBands& b) { b.growth = NAN; }).find("times"), std::string::npos);
    EXPECT_EQ(with([](idle::BtiBands& b) { b.exponents[1].exponent = 0.08; }), "");
    EXPECT_EQ(with([](idle::BtiBands& b) { b.exponents[0].exponent = 0.3; }), "");
    EXPECT_NE(with([](idle::BtiBands& b) { b.exponents[1].exponent = 0.0799; }).find("from 1e+05 to 1e+06 s"), std::string::npos);
    EXPECT_NE(with([](idle::BtiBands& b) { b.exponents[0].exponent = 0.3001; }).find("exponent of 0.3001"), std::string::npos);
    EXPECT_EQ(with([](idle::BtiBands& b) { b.recoveredInASecond = 0.05; }), "");
    EXPECT_NE(with([](idle::BtiBands& b) { b.recoveredInASecond = 0.0499; }).find("1 s of rest"), std::string::npos);
    EXPECT_EQ(with([](idle::BtiBands& b) { b.recoveredInAKilosecond = 0.2; }), "");
    EXPECT_EQ(with([](idle::BtiBands& b) { b.recoveredInAKilosecond = 0.6; }), "");
    EXPECT_NE(with([](idle::BtiBands& b) { b.recoveredInAKilosecond = 0.1999; }).find("1e3 s of rest"), std::string::npos);
    EXPECT_NE(with([](idle::BtiBands& b) { b.recoveredInAKilosecond = 0.6001; }).find("1e3 s of rest"), std::string::npos);

    // Two figures outside are both named
    std::string both = with([](idle::BtiBands& b) {
        b.growth = 1.9;
        b.recoveredInASecond = 0.01;
    });
    EXPECT_NE(both.find("grows 1.9 times"), std::string::npos) << both;
    EXPECT_NE(both.find("removes 1% of it"), std::string::npos) << both;
}

// A 125 C mission ages more than a 25 C one, because capture is the more strongly activated time
TEST(OccupancyTemperature, HotterMissionAgesMore)
{
    std::string folder = scratchFolder("occupancy-temperature");
    idle::PdoConfig hot = idle::loadPdoConfig(defaultConfig);
    idle::PdoConfig cool = idle::loadPdoConfig(writeScratch(folder, "cool.toml", withValue(defaultText(), "", "stress_temperature", "25.0")));
    std::string equal = withValue(defaultText(), "nbti", "emission_activation_energy_eV", "0.5");
    equal = withValue(equal, "pbti", "emission_activation_energy_eV", "0.4");
    idle::PdoConfig equalHot = idle::loadPdoConfig(writeScratch(folder, "equal_hot.toml", equal));
    idle::PdoConfig equalCool = idle::loadPdoConfig(writeScratch(folder, "equal_cool.toml", withValue(equal, "", "stress_temperature", "25.0")));
    std::filesystem::remove_all(folder);

    std::vector<idle::StressInterval> wave = {{5e-9, 1.8}, {5e-9, 0.0}};
    for (bool pfet : {true, false}) {
        double dcHot = idle::dcShift(hot, pfet, 1.8, hot.lifetime), dcCool = idle::dcShift(cool, pfet, 1.8, cool.lifetime);
        double acHot = idle::meanShift(hot, stressOf(pfet, wave), hot.lifetime);
        double acCool = idle::meanShift(cool, stressOf(pfet, wave), cool.lifetime);

        // Take the steady state as the shift after 1e30 s
        double steadyHot = idle::dcShift(hot, pfet, 1.8, 1e30), steadyCool = idle::dcShift(cool, pfet, 1.8, 1e30);
        double equalSteadyHot = idle::dcShift(equalHot, pfet, 1.8, 1e30);
        double equalSteadyCool = idle::dcShift(equalCool, pfet, 1.8, 1e30);
        std::printf("%s 10 y: DC %.3f mV at 125 C, %.3f mV at 25 C; 50%% duty %.3f mV and %.3f mV; steady state %.3f and "
                    "%.3f mV, with equal energies %.6f and %.6f mV\n", hot.polarity(pfet).name.c_str(), dcHot * 1e3,
                    dcCool * 1e3, acHot * 1e3, acCool * 1e3, steadyHot * 1e3, steadyCool * 1e3, equalSteadyHot * 1e3,
                    equalSteadyCool * 1e3);
        EXPECT_GT(dcHot, 1.5 * dcCool);
        EXPECT_GT(acHot, 1.5 * acCool);
        EXPECT_GT(steadyHot, steadyCool);
        EXPECT_NEAR(equalSteadyHot, equalSteadyCool, 1e-9 * equalSteadyHot);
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

// A period cut into many short intervals ages as one long interval, so no slow defect loses its fill to
// rounding in a per-interval exponent of 1e-17
TEST(OccupancySeries, ManyShortIntervalsAgeAsOneLong)
{
    idle::PdoConfig config = idle::loadPdoConfig(defaultConfig);
    std::vector<idle::StressInterval> wave;
    for (int k = 0; k < 2000; ++k)
        wave.push_back({5e-9, k % 2 == 0 ? 1.8 : 1.8 - 1e-12});
    for (bool pfet : {true, false}) {
        double pieces = idle::meanShift(config, stressOf(pfet, wave), config.lifetime);
        double whole = idle::dcShift(config, pfet, 1.8, config.lifetime);
        std::printf("%s: 2000 intervals of 5 ns %.9f mV, one DC interval %.9f mV\n", config.polarity(pfet).name.c_str(),
                    pieces * 1e3, whole * 1e3);
        EXPECT_NEAR(pieces, whole, 1e-8 * whole);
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
    idle::PdoConfig config = idle::loadPdoConfig(defaultConfig);
    config.stressTemperature = config.referenceTemperature;
    idle::DefectGrid& grid = config.nbti.grid;
    grid.captureFirst = 90;
    grid.capturePoints = 1;
    grid.emissionFirst = 95;
    grid.emissionPoints = 1;
    grid.captureIndex = Eigen::ArrayXi::Zero(1);
    grid.emissionIndex = Eigen::ArrayXi::Zero(1);
    grid.logCapture = Eigen::ArrayXd::Constant(1, 9.0);
    grid.logEmission = Eigen::ArrayXd::Constant(1, 9.5);
    grid.weight = Eigen::ArrayXd::Ones(1);
    ASSERT_EQ(config.nbti.captureAcceleration, 3.5);
    ASSERT_EQ(config.nbti.emissionAcceleration, 1.5);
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
    EXPECT_EQ(load("rho_inside.toml", "nbti", "correlation", "0.99"), "");
    EXPECT_NE(load("rho_past.toml", "nbti", "correlation", "1.0"), "");
    EXPECT_NE(load("rho_negative.toml", "pbti", "correlation", "-1.0"), "");
    EXPECT_NE(load("sigma_zero.toml", "pbti", "sigma_log10_emission", "0.0"), "");
    EXPECT_NE(load("density_zero.toml", "nbti", "defects_per_um2", "0.0"), "");
    EXPECT_NE(load("lifetime_zero.toml", "", "lifetime_s", "0.0"), "");
    // At 50 decades the mean passes its range check, and the growth band then refuses so slow an emission
    std::string edge = load("mean_edge.toml", "pbti", "mean_log10_emission_s", "50.0");
    EXPECT_EQ(edge.find("50 decades"), std::string::npos) << edge;
    EXPECT_NE(edge.find("grows"), std::string::npos) << edge;
    EXPECT_NE(load("mean_far.toml", "pbti", "mean_log10_emission_s", "50.1").find("50 decades"), std::string::npos);
    EXPECT_NE(load("energy_negative.toml", "nbti", "emission_activation_energy_eV", "-0.01").find("activation"), std::string::npos);
    EXPECT_EQ(load("energy_zero.toml", "nbti", "emission_activation_energy_eV", "0.0").find("activation"), std::string::npos);

    // Report ages rise and stay below the lifetime
    EXPECT_EQ(load("ages_inside.toml", "", "report_years", "[1.0, 9.99]"), "");
    EXPECT_NE(load("ages_lifetime.toml", "", "report_years", "[1.0, 10.0]").find("report_years"), std::string::npos);
    EXPECT_NE(load("ages_falling.toml", "", "report_years", "[3.0, 1.0]").find("does not rise"), std::string::npos);
    EXPECT_NE(load("ages_zero.toml", "", "report_years", "[0.0, 1.0]").find("not positive"), std::string::npos);
    EXPECT_NE(load("ages_infinite.toml", "", "report_years", "[1.0, inf]").find("finite"), std::string::npos);
    EXPECT_NE(load("ages_missing.toml", "", "report_years", "1.0").find("missing list 'report_years'"), std::string::npos);
    EXPECT_NE(load("ages_text.toml", "", "report_years", "[1.0, \"3\"]").find("report_years"), std::string::npos);
    EXPECT_EQ(load("ages_none.toml", "", "report_years", "[]"), "");

    // The single activation energy of earlier files is no longer read
    std::string old = text;
    size_t line = old.find("capture_activation_energy_eV");
    old.replace(line, old.find('\n', line) - line, "activation_energy_eV = 0.5");
    std::string message = failureText([&] { idle::loadPdoConfig(writeScratch(folder, "old.toml", old)); });
    EXPECT_NE(message.find("capture_activation_energy_eV"), std::string::npos) << message;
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
