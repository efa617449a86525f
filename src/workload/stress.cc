// Stress waveforms per transistor
#include "workload/stress.h"

#include <algorithm>
#include <nlohmann/json.hpp>

#include "common/error.h"
#include "common/text.h"

namespace idle {

double TransistorStress::length() const
{
    double total = 0;
    for (const StressInterval& interval : intervals)
        total += interval.duration;
    return total;
}

double TransistorStress::dutyCycle(double vdd) const
{
    double stressed = 0;
    for (const StressInterval& interval : intervals)
        if (interval.voltage > vdd / 2)
            stressed += interval.duration;
    double total = length();
    if (total <= 0)
        throw FlowError("transistor " + transistor + " has an empty stress waveform");
    return stressed / total;
}

double TransistorStress::stressFraction(double vdd) const
{
    double weighted = 0;
    for (const StressInterval& interval : intervals)
        weighted += interval.duration * std::clamp(interval.voltage, 0.0, vdd);
    double total = length();
    if (total <= 0)
        throw FlowError("transistor " + transistor + " has an empty stress waveform");
    return weighted / total / vdd;
}

void writeStress(const std::string& path, const CellStress& stress)
{
    nlohmann::json document;
    document["cell"] = stress.cell;
    document["workload"] = stress.workload;
    document["golden"] = stress.golden;
    document["vdd"] = stress.vdd;
    for (const TransistorStress& transistor : stress.transistors) {
        nlohmann::json entry;
        entry["transistor"] = transistor.transistor;
        entry["polarity"] = transistor.pfet ? "pfet" : "nfet";
        entry["gate_area_um2"] = transistor.gateArea;
        nlohmann::json durations = nlohmann::json::array(), voltages = nlohmann::json::array();
        for (const StressInterval& interval : transistor.intervals) {
            durations.push_back(interval.duration);
            voltages.push_back(interval.voltage);
        }
        entry["durations_s"] = durations;
        entry["voltages_V"] = voltages;
        document["transistors"].push_back(entry);
    }
    writeFile(path, document.dump(1) + "\n");
}

CellStress readStress(const std::string& path)
{
    CellStress stress;
    try {
        nlohmann::json document = nlohmann::json::parse(readFile(path));
        stress.cell = document.at("cell").get<std::string>();
        stress.workload = document.at("workload").get<std::string>();
        stress.golden = document.at("golden").get<std::string>();
        stress.vdd = document.at("vdd").get<double>();
        for (const auto& entry : document.at("transistors")) {
            TransistorStress transistor;
            transistor.transistor = entry.at("transistor").get<std::string>();
            std::string polarity = entry.at("polarity").get<std::string>();
            if (polarity != "pfet" && polarity != "nfet")
                throw FlowError("polarity '" + polarity + "' of " + transistor.transistor);
            transistor.pfet = polarity == "pfet";
            transistor.gateArea = entry.at("gate_area_um2").get<double>();
            auto durations = entry.at("durations_s").get<std::vector<double>>();
            auto voltages = entry.at("voltages_V").get<std::vector<double>>();
            if (durations.size() != voltages.size() || durations.empty())
                throw FlowError("durations and voltages of " + transistor.transistor + " differ in length or are empty");
            for (size_t i = 0; i < durations.size(); ++i) {
                if (!(durations[i] > 0))
                    throw FlowError("interval " + std::to_string(i) + " of " + transistor.transistor + " has no positive duration");
                transistor.intervals.push_back({durations[i], voltages[i]});
            }
            stress.transistors.push_back(transistor);
        }
    } catch (const nlohmann::json::exception& error) {
        throw FlowError(path + ": " + error.what());
    } catch (const FlowError& error) {
        throw FlowError(path + ": " + error.what());
    }
    return stress;
}

}  // namespace idle
