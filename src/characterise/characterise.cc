// Cell characterisation in ngspice
#include "characterise/characterise.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <nlohmann/json.hpp>
#include <sstream>

#include "common/error.h"
#include "common/text.h"
#include "spice/deck.h"
#include "spice/echo.h"
#include "spice/runs.h"

namespace idle {

namespace {

std::string volts(double value)
{
    return deckNumber(value);
}

std::string seconds(double value)
{
    return deckNumber(value);
}

}  // namespace

std::map<std::string, std::string> commonValues(const CharacteriseSetup& setup, const std::string& purpose)
{
    std::string ports;
    for (const std::string& port : setup.ports)
        ports += (ports.empty() ? "" : " ") + port;
    auto values = modelFields({setup.models, setup.options, setup.temperature});
    values.insert({{"purpose", purpose},
                   {"cell", setup.cell},
                   {"netlist", deckPath(setup.netlist)},
                   {"vdd", volts(setup.vdd)},
                   {"ports", ports}});
    return values;
}

std::string inputSources(const CharacteriseSetup& setup, const std::map<std::string, bool>& state)
{
    std::string text;
    for (const std::string& pin : setup.inputs) {
        auto found = state.find(pin);
        double level = found != state.end() && found->second ? setup.vdd : 0.0;
        text += "V" + pin + " " + pin + " 0 pwl(0 " + volts(level) + ")\n";
    }
    return text;
}

std::string edgePwl(double startLevel, double endLevel, double start, double ramp)
{
    return "[ 0 " + volts(startLevel) + " " + seconds(start) + " " + volts(startLevel) + " " + seconds(start + ramp) +
           " " + volts(endLevel) + " ]";
}

namespace {

// Alter lines that set every input of a case: the side inputs held, the pin making one edge
std::string caseInputs(const CharacteriseSetup& setup, const ArcCase& arcCase, double pinStart, double start, double ramp)
{
    std::ostringstream lines;
    for (const std::string& pin : setup.inputs) {
        if (pin == arcCase.relatedPin)
            lines << "alter @V" << pin << "[pwl] = " << edgePwl(pinStart, setup.vdd - pinStart, start, ramp) << "\n";
        else
            lines << "alter @V" << pin << "[pwl] = [ 0 " << volts(arcCase.sideState.at(pin) ? setup.vdd : 0) << " ]\n";
    }
    return lines.str();
}

// Hold inner nets at these voltages while the operating point is found; they are free from t = 0
std::string initialConditions(const InnerState& inner)
{
    std::string text;
    for (const auto& [net, value] : inner)
        text += ".ic v(xdut." + net + ")=" + formatNumber(value, 9) + "\n";
    return text;
}

}  // namespace

double settleTime(double load)
{
    return 3e-9 + 60e-9 * (load / 1e-12);
}

double rampTime(double slew, const Thresholds& thresholds, bool rising)
{
    double span = rising ? thresholds.upperRise - thresholds.lowerRise : thresholds.upperFall - thresholds.lowerFall;
    if (!(span > 0 && span <= 100))
        throw FlowError("slew thresholds span " + formatNumber(span) + "% of the swing");
    return slew * thresholds.slewDerate * 100.0 / span;
}

EdgeLevels edgeLevels(const CharacteriseSetup& setup, const ArcCase& arcCase)
{
    const Thresholds& limits = setup.thresholds;
    double swing = setup.vdd;
    return {swing * (arcCase.inputRises ? limits.inputRise : limits.inputFall) / 100,
            swing * (arcCase.outputRises ? limits.outputRise : limits.outputFall) / 100,
            swing * (arcCase.outputRises ? limits.lowerRise : limits.lowerFall) / 100,
            swing * (arcCase.outputRises ? limits.upperRise : limits.upperFall) / 100};
}

std::string delayDeck(const CharacteriseSetup& setup, const ArcCase& arcCase, const std::vector<GridPoint>& points,
                      const InnerState& inner)
{
    const Thresholds& limits = setup.thresholds;
    double swing = setup.vdd;
    auto [inputLevel, outputLevel, lowerLevel, upperLevel] = edgeLevels(setup, arcCase);
    std::string inputEdge = arcCase.inputRises ? "rise=1" : "fall=1";
    std::string outputEdge = arcCase.outputRises ? "rise=1" : "fall=1";
    double startLevel = arcCase.inputRises ? 0 : swing, endLevel = arcCase.inputRises ? swing : 0;

    std::map<std::string, bool> state = arcCase.sideState;
    state[arcCase.relatedPin] = !arcCase.inputRises;

    std::ostringstream lines;
    for (size_t k = 0; k < points.size(); ++k) {
        double ramp = rampTime(points[k].slew, limits, arcCase.inputRises) * 1e-9;
        double load = points[k].load * 1e-12;
        double stop = edgeStart + ramp + settleTime(load);
        double step = std::clamp(ramp / 20, 1e-12, 10e-12);
        double maximum = std::max(step, stop / 400);
        std::string output = "v(" + arcCase.outputPin + ")";
        std::string later = arcCase.outputRises ? "upper0" : "lower0";
        lines << "alter Cload " << formatNumber(load, 9) << "\n"
              << "alter @V" << arcCase.relatedPin << "[pwl] = " << edgePwl(startLevel, endLevel, edgeStart, ramp) << "\n";

        // Find the output edge on a coarse run, then resolve it with steps of a fortieth of the faster of the
        // two edges; ngspice's step control alone leaves millivolt kinks on 5 ps edges.
        lines << "tran " << seconds(step) << " " << seconds(stop) << " 0 " << seconds(maximum) << "\n"
              << "meas tran lower0 when " << output << "=" << volts(lowerLevel) << " " << outputEdge << "\n"
              << "meas tran upper0 when " << output << "=" << volts(upperLevel) << " " << outputEdge << "\n"
              << "let window = abs(upper0 - lower0)\n"
              << "let finemax = " << seconds(ramp / 40) << "\n"
              << "if window < " << seconds(ramp) << "\n  let finemax = window / 40\nend\n"
              << "if finemax < 5e-14\n  let finemax = 5e-14\nend\n"
              << "let finestop = " << later << " + 3 * window + 2e-11\n"
              << "tran $&finemax $&finestop 0 $&finemax\n";

        // Measure on the fine run
        lines << "meas tran delay trig v(" << arcCase.relatedPin << ") val=" << volts(inputLevel) << " " << inputEdge
              << " targ " << output << " val=" << volts(outputLevel) << " " << outputEdge << "\n"
              << "meas tran lower when " << output << "=" << volts(lowerLevel) << " " << outputEdge << "\n"
              << "meas tran upper when " << output << "=" << volts(upperLevel) << " " << outputEdge << "\n"
              << "echo \"point " << k << " $&delay $&lower $&upper\"\n"
              << "destroy all\n";
    }

    auto values = commonValues(setup, "delay and transition, " + arcCase.relatedPin + " " +
                                          (arcCase.inputRises ? "rising" : "falling") + " to " + arcCase.outputPin +
                                          " with " + arcCase.when);
    values["input_sources"] = inputSources(setup, state);
    values["output"] = arcCase.outputPin;
    values["points"] = lines.str();
    values["initial_conditions"] = initialConditions(inner);
    return fillTemplate(deckTemplate("transient.spice"), values);
}

std::string preconditionDeck(const CharacteriseSetup& setup, const std::vector<ArcCase>& cases)
{
    if (!(setup.settle > 0 && setup.previousRamp > 0))
        throw FlowError(setup.cell + ": the settle time and the previous ramp must be positive");
    std::ostringstream lines;
    double edgeEnd = edgeStart + setup.previousRamp, stop = edgeEnd + setup.settle;
    for (size_t k = 0; k < cases.size(); ++k) {
        double after = cases[k].inputRises ? setup.vdd : 0;
        lines << caseInputs(setup, cases[k], after, edgeStart, setup.previousRamp)
              << "alter Cload " << formatNumber(setup.loads.front() * 1e-12, 9) << "\n"
              << "tran " << seconds(setup.previousRamp / 20) << " " << seconds(stop) << "\n";
        for (const std::string& net : setup.innerNets)
            lines << "meas tran level find v(xdut." << net << ") at=" << seconds(stop) << "\n"
                  << "echo \"node " << k << " " << net << " $&level\"\n";
        lines << "destroy all\n";
    }
    auto values = commonValues(setup, "inner nodes before each measured edge");
    values["input_sources"] = inputSources(setup, {});
    values["output"] = setup.outputs.begin()->first;
    values["points"] = lines.str();
    values["initial_conditions"] = "";
    return fillTemplate(deckTemplate("transient.spice"), values);
}

std::vector<InnerState> readPreconditionLog(const std::string& log, const CharacteriseSetup& setup, size_t count,
                                            const std::string& folder)
{
    std::vector<InnerState> states(count);
    for (const EchoLine& line : readEchoLines(log, "node", 2, count, folder)) {
        const std::string& net = line.fields[0];
        if (std::find(setup.innerNets.begin(), setup.innerNets.end(), net) == setup.innerNets.end())
            throw FlowError("unknown net " + net + " in " + line.log);
        states[line.index][net] = line.number(1, "net " + net);
    }
    for (size_t k = 0; k < count; ++k)
        if (states[k].size() != setup.innerNets.size())
            throw FlowError("case " + std::to_string(k) + " lacks an inner net voltage in " + folder + "/run.log");
    return states;
}

std::vector<PointResult> readDelayLog(const std::string& log, size_t count, double slewDerate, const std::string& folder)
{
    std::vector<PointResult> results(count, {NAN, NAN});
    for (const EchoLine& line : readEchoLines(log, "point", 3, count, folder)) {
        std::string point = "point " + std::to_string(line.index);
        double delay = line.number(0, point + " delay");
        double lower = line.number(1, point + " lower crossing");
        double upper = line.number(2, point + " upper crossing");
        results[line.index] = {delay * 1e9, std::fabs(upper - lower) * 1e9 / slewDerate};
    }
    for (size_t k = 0; k < count; ++k)
        if (std::isnan(results[k].delay))
            throw FlowError("no measurement of point " + std::to_string(k) + " in " + folder + "/run.log");
    return results;
}

std::string caseFolderName(const ArcCase& arcCase)
{
    std::string name = arcCase.relatedPin + (arcCase.inputRises ? "_rise_" : "_fall_") + arcCase.outputPin + "_" +
                       (arcCase.when == "1" ? std::string("all") : arcCase.when);
    std::replace(name.begin(), name.end(), '&', '_');
    std::replace(name.begin(), name.end(), '!', 'n');
    return name;
}

Thresholds thresholdsOf(const LibraryHeader& header)
{
    Thresholds limits;
    limits.inputRise = header.inputThresholdRise;
    limits.inputFall = header.inputThresholdFall;
    limits.outputRise = header.outputThresholdRise;
    limits.outputFall = header.outputThresholdFall;
    limits.lowerRise = header.slewLowerRise;
    limits.lowerFall = header.slewLowerFall;
    limits.upperRise = header.slewUpperRise;
    limits.upperFall = header.slewUpperFall;
    limits.slewDerate = header.slewDerate;
    return limits;
}

std::vector<ArcGroup> arcGroups(const CharacteriseSetup& setup)
{
    std::vector<ArcGroup> groups;
    for (const auto& [output, function] : setup.outputs) {
        std::vector<ArcGroup> fromFunction = arcsOf(output, function, setup.inputs);
        auto kit = setup.timing.find(output);
        if (kit != setup.timing.end())
            fromFunction = followTimingGroups(fromFunction, kit->second, setup.cell);
        groups.insert(groups.end(), fromFunction.begin(), fromFunction.end());
    }
    return groups;
}

namespace {

SpiceJob preconditionJob(const CharacteriseSetup& setup, const std::vector<ArcCase>& cases)
{
    return {setup.runFolder + "/precondition", preconditionDeck(setup, cases), setup.cell + " inner nodes before each edge"};
}

// Read the inner nodes of every case and print them, a line a case
std::vector<InnerState> readInnerStates(const CharacteriseSetup& setup, const std::vector<ArcCase>& cases,
                                        const std::string& log, const std::string& folder)
{
    std::vector<InnerState> inner = readPreconditionLog(log, setup, cases.size(), folder);
    for (size_t k = 0; k < cases.size(); ++k) {
        std::string levels;
        for (const auto& [net, value] : inner[k])
            levels += " " + net + "=" + formatFixed(value, 3);
        std::printf("%s %s inner nodes%s\n", setup.cell.c_str(), caseFolderName(cases[k]).c_str(), levels.c_str());
    }
    std::fflush(stdout);
    return inner;
}

std::vector<SpiceJob> caseJobs(const CharacteriseSetup& setup, const std::vector<ArcCase>& cases,
                               const std::vector<GridPoint>& points, const std::vector<InnerState>& inner)
{
    std::vector<SpiceJob> jobs;
    for (size_t k = 0; k < cases.size(); ++k)
        jobs.push_back({setup.runFolder + "/" + caseFolderName(cases[k]), delayDeck(setup, cases[k], points, inner[k]),
                        setup.cell + " " + cases[k].relatedPin + "->" + cases[k].outputPin + " when " + cases[k].when});
    return jobs;
}

// Delay runs from the DC operating point, a folder CASE_rested each; none for a cell without inner nets
std::vector<SpiceJob> restedJobs(const CharacteriseSetup& setup, const std::vector<ArcCase>& cases,
                                 const std::vector<GridPoint>& points)
{
    std::vector<SpiceJob> jobs;
    if (setup.innerNets.empty())
        return jobs;
    for (const ArcCase& arcCase : cases)
        jobs.push_back({setup.runFolder + "/" + caseFolderName(arcCase) + "_rested", delayDeck(setup, arcCase, points, {}),
                        setup.cell + " " + arcCase.relatedPin + "->" + arcCase.outputPin + " when " + arcCase.when +
                            " at rest"});
    return jobs;
}

// Run the delay decks of both histories and read them back, case by case
std::vector<CaseMeasures> runHistories(const CharacteriseSetup& setup, const std::vector<ArcCase>& cases,
                                       const std::vector<GridPoint>& points, const std::vector<InnerState>& inner,
                                       int workers)
{
    std::vector<SpiceJob> jobs = caseJobs(setup, cases, points, inner);
    std::vector<SpiceJob> rested = restedJobs(setup, cases, points);
    jobs.insert(jobs.end(), rested.begin(), rested.end());
    std::vector<std::string> logs = runSpiceJobs(jobs, workers);

    std::vector<CaseMeasures> measures(cases.size());
    double derate = setup.thresholds.slewDerate;
    for (size_t k = 0; k < cases.size(); ++k) {
        measures[k].recent = readDelayLog(logs[k], points.size(), derate, jobs[k].folder);
        measures[k].rested = rested.empty() ? measures[k].recent
                                            : readDelayLog(logs[cases.size() + k], points.size(), derate,
                                                           jobs[cases.size() + k].folder);
    }
    return measures;
}

}  // namespace

std::vector<CaseMeasures> measureCases(const CharacteriseSetup& setup, const std::vector<ArcCase>& cases,
                                       const std::vector<GridPoint>& points, int workers)
{
    // Find the inner nodes first, where the cell has any
    std::vector<InnerState> inner(cases.size());
    if (!setup.innerNets.empty()) {
        SpiceJob job = preconditionJob(setup, cases);
        inner = readInnerStates(setup, cases, runSpiceJobs({job}, 1)[0], job.folder);
    }
    return runHistories(setup, cases, points, inner, workers);
}

std::string capacitanceDeck(const CharacteriseSetup& setup, const std::vector<ArcCase>& cases, double slew, double load)
{
    std::ostringstream points;
    for (size_t k = 0; k < cases.size(); ++k) {
        const ArcCase& arcCase = cases[k];
        double ramp = rampTime(slew, setup.thresholds, arcCase.inputRises) * 1e-9;
        double stop = edgeStart + ramp + settleTime(load * 1e-12);
        points << caseInputs(setup, arcCase, arcCase.inputRises ? 0 : setup.vdd, edgeStart, ramp);
        points << "alter Cload " << formatNumber(load * 1e-12, 9) << "\n"
               << "tran " << seconds(std::clamp(ramp / 20, 1e-12, 10e-12)) << " " << seconds(stop) << " 0 "
               << seconds(stop / 400) << "\n"
               << "let charge = integ(-i(V" << arcCase.relatedPin << "))\n"
               << "let total = charge[length(charge) - 1]\n"
               << "echo \"charge " << k << " $&total\"\n"
               << "destroy all\n";
    }
    auto values = commonValues(setup, "input pin charge");
    values["input_sources"] = inputSources(setup, {});
    values["output"] = setup.outputs.begin()->first;
    values["points"] = points.str();
    values["initial_conditions"] = "";
    return fillTemplate(deckTemplate("transient.spice"), values);
}

std::string leakageDeck(const CharacteriseSetup& setup)
{
    std::ostringstream states;
    size_t count = setup.inputs.size();
    for (unsigned state = 0; state < (1u << count); ++state) {
        std::string power = "-(v(VPWR)*i(Vvpwr) + v(VPB)*i(Vvpb)";
        for (size_t k = 0; k < count; ++k) {
            bool level = (state >> (count - 1 - k)) & 1u;
            const std::string& pin = setup.inputs[k];
            states << "alter @V" << pin << "[pwl] = [ 0 " << volts(level ? setup.vdd : 0) << " ]\n";
            power += " + v(" + pin + ")*i(V" + pin + ")";
        }
        power += ")";
        states << "op\n"
               << "let power = " << power << "\n"
               << "echo \"state " << state << " $&power\"\n"
               << "destroy all\n";
    }
    auto values = commonValues(setup, "leakage in every input state");
    values["input_sources"] = inputSources(setup, {});
    values["states"] = states.str();
    return fillTemplate(deckTemplate("leakage.spice"), values);
}

std::map<std::string, PinCharge> readChargeLog(const std::string& log, const CharacteriseSetup& setup,
                                              const std::vector<ArcCase>& cases, const std::string& folder)
{
    std::map<std::string, std::vector<double>> rises, falls;
    std::vector<bool> seen(cases.size(), false);
    for (const EchoLine& line : readEchoLines(log, "charge", 1, cases.size(), folder)) {
        const ArcCase& arcCase = cases[line.index];
        double farads = std::fabs(line.number(0, "charge")) / setup.vdd;
        (arcCase.inputRises ? rises : falls)[arcCase.relatedPin].push_back(farads * 1e12);
        seen[line.index] = true;
    }
    if (std::find(seen.begin(), seen.end(), false) != seen.end())
        throw FlowError("a pin charge is missing in " + folder + "/run.log");

    // Average each pin's edges over its side states
    auto mean = [](const std::vector<double>& values) {
        double total = 0;
        for (double value : values)
            total += value;
        return total / values.size();
    };
    std::map<std::string, PinCharge> charges;
    for (const std::string& pin : setup.inputs) {
        if (rises[pin].empty() || falls[pin].empty())
            throw FlowError(setup.cell + ": input " + pin + " moves no output, so its capacitance was not measured");
        charges[pin] = {mean(rises[pin]), mean(falls[pin])};
    }
    return charges;
}

std::vector<std::pair<std::string, double>> readLeakageLog(const std::string& log, const CharacteriseSetup& setup,
                                                           const std::string& folder)
{
    size_t count = setup.inputs.size();
    std::vector<double> powers(1u << count, NAN);
    for (const EchoLine& line : readEchoLines(log, "state", 1, powers.size(), folder))
        powers[line.index] = line.number(0, "state " + std::to_string(line.index));

    std::vector<std::pair<std::string, double>> leakage;
    for (unsigned state = 0; state < powers.size(); ++state) {
        if (std::isnan(powers[state]))
            throw FlowError("leakage of state " + std::to_string(state) + " is missing in " + folder + "/run.log");
        if (powers[state] < 0)
            throw FlowError("negative leakage in state " + std::to_string(state) + " in " + folder + "/run.log");
        std::map<std::string, bool> values;
        for (size_t k = 0; k < count; ++k)
            values[setup.inputs[k]] = (state >> (count - 1 - k)) & 1u;
        leakage.push_back({whenText(setup.inputs, values), powers[state] * 1e9});
    }
    return leakage;
}

CellResult characteriseCell(const CharacteriseSetup& setup, int workers)
{
    if (setup.slews.empty() || setup.loads.empty())
        throw FlowError(setup.cell + ": empty index grid");
    if (setup.outputs.empty() || setup.inputs.empty())
        throw FlowError(setup.cell + ": no input or no output pin");

    CellResult result;
    result.cell = setup.cell;
    result.corner = setup.corner;
    result.vdd = setup.vdd;
    result.slews = setup.slews;
    result.loads = setup.loads;
    result.runFolder = setup.runFolder;
    result.stackNets = setup.stackNets;

    // Enumerate arcs, their side states and the grid
    std::vector<ArcCase> cases;
    for (const ArcGroup& group : arcGroups(setup)) {
        result.groups.push_back({group.relatedPin, group.outputPin, group.sense, group.when, {}});
        for (const ArcCase& arcCase : group.cases) {
            result.groups.back().cases.push_back({arcCase, {}, {}, {}, {}});
            cases.push_back(arcCase);
        }
    }
    std::vector<GridPoint> points;
    for (double slew : setup.slews)
        for (double load : setup.loads)
            points.push_back({slew, load});

    // Run the pin charge, leakage and inner node runs, then the delay runs of both histories
    double quickSlew = setup.slews.front(), lightLoad = setup.loads.front();
    std::vector<SpiceJob> first = {{setup.runFolder + "/capacitance", capacitanceDeck(setup, cases, quickSlew, lightLoad),
                                    setup.cell + " pin capacitance"},
                                   {setup.runFolder + "/leakage", leakageDeck(setup), setup.cell + " leakage"}};
    if (!setup.innerNets.empty())
        first.push_back(preconditionJob(setup, cases));
    size_t delayRuns = cases.size() * (setup.innerNets.empty() ? 1 : 2);
    std::printf("%s at %s: %zu ngspice runs\n", setup.cell.c_str(), setup.corner.c_str(), first.size() + delayRuns);
    std::fflush(stdout);
    std::vector<std::string> firstLogs = runSpiceJobs(first, workers);
    std::vector<InnerState> inner(cases.size());
    if (!setup.innerNets.empty())
        inner = readInnerStates(setup, cases, firstLogs[2], first[2].folder);
    std::vector<CaseMeasures> measures = runHistories(setup, cases, points, inner, workers);

    // Gather the delay tables
    auto fill = [&](const std::vector<PointResult>& measured, CaseResult& caseResult, bool rested) {
        auto& delay = rested ? caseResult.restedDelay : caseResult.delay;
        auto& transition = rested ? caseResult.restedTransition : caseResult.transition;
        delay.assign(setup.slews.size(), std::vector<double>(setup.loads.size()));
        transition = delay;
        for (size_t i = 0; i < setup.slews.size(); ++i)
            for (size_t j = 0; j < setup.loads.size(); ++j) {
                delay[i][j] = measured[i * setup.loads.size() + j].delay;
                transition[i][j] = measured[i * setup.loads.size() + j].transition;
            }
    };
    size_t next = 0;
    for (GroupResult& group : result.groups)
        for (CaseResult& caseResult : group.cases) {
            fill(measures[next].recent, caseResult, false);
            fill(measures[next].rested, caseResult, true);
            ++next;
        }
    result.capacitance = readChargeLog(firstLogs[0], setup, cases, first[0].folder);
    result.leakage = readLeakageLog(firstLogs[1], setup, first[1].folder);
    return result;
}

namespace {

// Throw when a value lies outside its range; `least` itself lies inside only where `leastInside` says so
void checkRange(double value, double least, bool leastInside, double greatest, const std::string& what,
                const std::string& unit, const std::string& folder)
{
    bool inside = (leastInside ? value >= least : value > least) && value <= greatest;
    if (!inside)
        throw FlowError(what + " is " + formatNumber(value) + " " + unit + "; it must lie " +
                        (leastInside ? "from " + formatNumber(least) + " to " : "above " + formatNumber(least) + " and up to ") +
                        formatNumber(greatest) + " " + unit + "; see " + folder);
}

}  // namespace

void checkCellResult(const CellResult& result)
{
    std::string cell = result.cell + " at " + result.corner + ": ";
    size_t rows = result.slews.size(), columns = result.loads.size();
    if (rows == 0 || columns == 0)
        throw FlowError(cell + "empty index grid; see " + result.runFolder);

    // Delay and slew tables of every case
    for (const GroupResult& group : result.groups)
        for (const CaseResult& caseResult : group.cases) {
            const ArcCase& arcCase = caseResult.arcCase;
            std::string caseFolder = result.runFolder + "/" + caseFolderName(arcCase);
            std::string arc = arcCase.relatedPin + (arcCase.inputRises ? " rising" : " falling") + " to " +
                              arcCase.outputPin + " when " + arcCase.when;
            for (int kind = 0; kind < 4; ++kind) {
                bool delay = kind % 2 == 0, rested = kind >= 2;
                const auto& table = rested ? (delay ? caseResult.restedDelay : caseResult.restedTransition)
                                           : (delay ? caseResult.delay : caseResult.transition);
                std::string name = cell + (delay ? "delay of " : "slew of ") + arc + (rested ? " at rest" : "");
                std::string folder = caseFolder + (rested ? "_rested" : "");
                if (table.size() != rows)
                    throw FlowError(name + " does not match the slew axis; see " + folder);
                for (size_t i = 0; i < rows; ++i) {
                    if (table[i].size() != columns)
                        throw FlowError(name + " does not match the load axis; see " + folder);
                    std::string slew = " at slew " + formatNumber(result.slews[i]) + " ns";
                    for (size_t j = 0; j < columns; ++j) {
                        std::string what = name + slew + " and load " + formatNumber(result.loads[j]) + " pF";
                        if (delay)
                            checkRange(table[i][j], leastDelay, true, greatestDelay, what, "ns", folder);
                        else
                            checkRange(table[i][j], 0, false, greatestSlew, what, "ns", folder);
                        if (j > 0 && table[i][j] < table[i][j - 1])
                            throw FlowError(name + slew + " falls from " + formatNumber(table[i][j - 1]) + " to " +
                                            formatNumber(table[i][j]) + " ns as the load grows from " +
                                            formatNumber(result.loads[j - 1]) + " to " + formatNumber(result.loads[j]) +
                                            " pF; see " + folder);
                    }
                }
            }
        }

    // Pin capacitance and leakage
    for (const auto& [pin, charge] : result.capacitance) {
        std::string folder = result.runFolder + "/capacitance";
        checkRange(charge.rise, 0, false, greatestCapacitance, cell + "rise capacitance of " + pin, "pF", folder);
        checkRange(charge.fall, 0, false, greatestCapacitance, cell + "fall capacitance of " + pin, "pF", folder);
    }
    for (const auto& [when, power] : result.leakage)
        checkRange(power, 0, true, greatestLeakage, cell + "leakage when " + when, "nW", result.runFolder + "/leakage");
}

void writeCellResult(const std::string& path, const CellResult& result)
{
    checkCellResult(result);
    nlohmann::json document;
    document["cell"] = result.cell;
    document["corner"] = result.corner;
    document["run_folder"] = result.runFolder;
    document["vdd"] = result.vdd;
    document["slews_ns"] = result.slews;
    document["loads_pF"] = result.loads;
    document["stack_nets"] = result.stackNets;
    for (const GroupResult& group : result.groups) {
        nlohmann::json entry;
        entry["related_pin"] = group.relatedPin;
        entry["output_pin"] = group.outputPin;
        entry["sense"] = group.sense;
        entry["when"] = group.when;
        for (const CaseResult& caseResult : group.cases) {
            nlohmann::json item;
            item["when"] = caseResult.arcCase.when;
            item["input_rises"] = caseResult.arcCase.inputRises;
            item["output_rises"] = caseResult.arcCase.outputRises;
            nlohmann::json side;
            for (const auto& [pin, level] : caseResult.arcCase.sideState)
                side[pin] = level;
            item["side_state"] = side;
            item["delay_ns"] = caseResult.delay;
            item["transition_ns"] = caseResult.transition;
            item["rested_delay_ns"] = caseResult.restedDelay;
            item["rested_transition_ns"] = caseResult.restedTransition;
            entry["cases"].push_back(item);
        }
        document["arcs"].push_back(entry);
    }
    for (const auto& [pin, charge] : result.capacitance)
        document["capacitance_pF"][pin] = {{"rise", charge.rise}, {"fall", charge.fall}};
    for (const auto& [when, power] : result.leakage)
        document["leakage_nW"].push_back({{"when", when}, {"power", power}});
    writeFile(path, document.dump(1) + "\n");
}

CellResult readCellResult(const std::string& path)
{
    CellResult result;
    try {
        nlohmann::json document = nlohmann::json::parse(readFile(path));
        result.cell = document.at("cell").get<std::string>();
        result.corner = document.at("corner").get<std::string>();
        result.runFolder = document.at("run_folder").get<std::string>();
        result.vdd = document.at("vdd").get<double>();
        result.slews = document.at("slews_ns").get<std::vector<double>>();
        result.loads = document.at("loads_pF").get<std::vector<double>>();
        result.stackNets = document.at("stack_nets").get<std::vector<std::string>>();
        for (const auto& entry : document.at("arcs")) {
            GroupResult group;
            group.relatedPin = entry.at("related_pin").get<std::string>();
            group.outputPin = entry.at("output_pin").get<std::string>();
            group.sense = entry.at("sense").get<std::string>();
            group.when = entry.at("when").get<std::string>();
            for (const auto& item : entry.at("cases")) {
                CaseResult caseResult;
                caseResult.arcCase.relatedPin = group.relatedPin;
                caseResult.arcCase.outputPin = group.outputPin;
                caseResult.arcCase.when = item.at("when").get<std::string>();
                caseResult.arcCase.inputRises = item.at("input_rises").get<bool>();
                caseResult.arcCase.outputRises = item.at("output_rises").get<bool>();
                for (const auto& [pin, level] : item.at("side_state").items())
                    caseResult.arcCase.sideState[pin] = level.get<bool>();
                caseResult.delay = item.at("delay_ns").get<std::vector<std::vector<double>>>();
                caseResult.transition = item.at("transition_ns").get<std::vector<std::vector<double>>>();
                caseResult.restedDelay = item.at("rested_delay_ns").get<std::vector<std::vector<double>>>();
                caseResult.restedTransition = item.at("rested_transition_ns").get<std::vector<std::vector<double>>>();
                for (const auto* table : {&caseResult.delay, &caseResult.transition, &caseResult.restedDelay,
                                          &caseResult.restedTransition}) {
                    if (table->size() != result.slews.size())
                        throw FlowError("a table of " + group.relatedPin + " does not match the slew axis");
                    for (const std::vector<double>& row : *table)
                        if (row.size() != result.loads.size())
                            throw FlowError("a table of " + group.relatedPin + " does not match the load axis");
                }
                group.cases.push_back(caseResult);
            }
            result.groups.push_back(group);
        }
        for (const auto& [pin, charge] : document.at("capacitance_pF").items())
            result.capacitance[pin] = {charge.at("rise").get<double>(), charge.at("fall").get<double>()};
        for (const auto& item : document.at("leakage_nW"))
            result.leakage.push_back({item.at("when").get<std::string>(), item.at("power").get<double>()});
        checkCellResult(result);
    } catch (const nlohmann::json::exception& error) {
        throw FlowError(path + ": " + error.what());
    } catch (const FlowError& error) {
        throw FlowError(path + ": " + error.what());
    }
    return result;
}

}  // namespace idle
