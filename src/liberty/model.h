// Library model written to Liberty
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace idle {

// A table indexed by input slew (index_1) and output load (index_2), in Liberty units (ns, pF).
struct Table2D {
    std::vector<double> slews;  // ns
    std::vector<double> loads;  // pF
    std::vector<std::vector<double>> values;  // [slew][load], ns

    // Bilinear interpolation as OpenSTA does it; a point outside the axes is an error.
    double at(double slew, double load) const;
};

struct TimingArc {
    std::string relatedPin;
    std::string sense;  // positive_unate, negative_unate, non_unate
    std::string when;   // "1" for an arc that holds the slowest side state
    Table2D cellRise, cellFall, riseTransition, fallTransition;
};

struct PinModel {
    std::string name;
    std::string direction;  // input, output
    std::string function;   // outputs only, in Liberty form
    double capacitance = 0;      // pF, input pins
    double riseCapacitance = 0;  // pF
    double fallCapacitance = 0;  // pF
    double maxCapacitance = 0;   // pF, outputs: the last load of the tables
    double maxTransition = 0;    // ns
    std::vector<TimingArc> arcs;  // outputs only
};

struct LeakageState {
    std::string when;  // A&!B&C
    double power = 0;  // nW
};

struct CellModel {
    std::string name;  // full kit cell name
    double area = 0;   // um2, from the kit LEF
    std::vector<PinModel> pins;  // inputs first, in port order, then outputs
    std::vector<LeakageState> leakage;
    double cellLeakage = 0;  // nW, the mean over the states
};

// Header facts repeated from the kit Liberty of the same corner.
struct LibraryHeader {
    std::vector<std::pair<std::string, std::string>> simpleAttributes;  // name and value as written, in kit order
    std::vector<std::pair<std::string, std::string>> complexAttributes;  // name and argument text, such as capacitive_load_unit "1.0, pf"
    std::string operatingConditionsName;
    std::vector<std::pair<std::string, std::string>> operatingConditions;  // simple attributes of that group, as written, in kit order
    double nomVoltage = 0, nomTemperature = 0, nomProcess = 0;
    double slewDerate = 1;
    double inputThresholdRise = 50, inputThresholdFall = 50;
    double outputThresholdRise = 50, outputThresholdFall = 50;
    double slewLowerRise = 20, slewLowerFall = 20, slewUpperRise = 80, slewUpperFall = 80;
    std::string timeUnit, capacitanceUnit, leakageUnit;
};

struct LibraryModel {
    std::string name;       // idle_stress__tt_025C_1v80_sleep_10y (no library prefix, so both kits share the form)
    std::string generator;  // first comment line: which command wrote the file
    LibraryHeader header;
    std::vector<CellModel> cells;
};

}  // namespace idle
