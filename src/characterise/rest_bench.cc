// Written timing tables against cells whose related pin has rested
#include "characterise/rest_bench.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "characterise/grid.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/model.h"
#include "spice/deck.h"
#include "spice/echo.h"

namespace idle {

Rest edgeRest(const CharacteriseSetup& setup)
{
    return {"edge", false, setup.settle};
}

Rest dcRest()
{
    return {"dc", true, 0};
}

Rest microsecondRest()
{
    return {"1us", false, 1e-6};
}

std::vector<BenchPoint> offGridPoints(const TimingTable& table, const std::vector<Rest>& rests, const std::string& what)
{
    const std::vector<double>& slews = table.slews;
    const std::vector<double>& loads = table.loads;
    if (slews.size() < 3 || loads.size() < 2)
        throw FlowError(table.where + ": " + what + " has " + std::to_string(slews.size()) + " slews and " +
                        std::to_string(loads.size()) + " loads; the bench needs at least 3 slews and 2 loads");
    size_t lastSlew = slews.size() - 1, lastLoad = loads.size() - 1;
    return {{"P1", {(slews[1] + slews[2]) / 2, (loads[0] + loads[1]) / 2}, rests},
            {"P2", {(slews[lastSlew - 1] + slews[lastSlew]) / 2, (loads[lastLoad - 1] + loads[lastLoad]) / 2}, rests}};
}

PointRequest parsePointRequest(const std::string& text)
{
    auto refuse = [&](const std::string& why) {
        return FlowError("--point " + text + ": " + why + "; give NAME=CELL:PIN:OUTPUT:EDGE:SLEW:LOAD");
    };
    size_t equals = text.find('=');
    if (equals == std::string::npos)
        throw refuse("no NAME=");
    PointRequest request;
    request.name = text.substr(0, equals);
    bool word = !request.name.empty() && std::isalpha(static_cast<unsigned char>(request.name[0]));
    for (char letter : request.name)
        word = word && (std::isalnum(static_cast<unsigned char>(letter)) || letter == '_');
    if (!word)
        throw refuse("the name must be a letter followed by letters, digits or underscores");
    if (request.name == "stack" || request.name == "plain")
        throw refuse("the name " + request.name + " would give the figure " + request.name + "_share of a class");

    std::vector<std::string> fields = split(text.substr(equals + 1), ':');
    if (fields.size() != 6)
        throw refuse(std::to_string(fields.size()) + " fields after the name instead of 6");
    for (std::string& field : fields) {
        field = trim(field);
        if (field.empty())
            throw refuse("an empty field");
    }
    request.cell = fields[0];
    request.relatedPin = fields[1];
    request.outputPin = fields[2];
    if (fields[3] != "rise" && fields[3] != "fall")
        throw refuse("the output edge is '" + fields[3] + "', not rise or fall");
    request.outputRises = fields[3] == "rise";
    try {
        request.slew = parseNumber(fields[4], "the slew");
        request.load = parseNumber(fields[5], "the load");
    } catch (const FlowError& error) {
        throw refuse(error.what());
    }
    if (!(request.slew > 0 && std::isfinite(request.slew)) || !(request.load > 0 && std::isfinite(request.load)))
        throw refuse("the slew and the load must be positive numbers (ns and pF)");
    return request;
}

void checkInsideAxes(const TimingTable& table, const GridPoint& point, const std::string& what)
{
    auto inside = [](const std::vector<double>& axis, double value) {
        double tolerance = 1e-9 * std::max(axis.back() - axis.front(), std::fabs(axis.back()));
        return value >= axis.front() - tolerance && value <= axis.back() + tolerance;
    };
    if (table.slews.empty() || table.loads.empty())
        throw FlowError(table.where + ": " + what + " has an empty axis");
    if (!inside(table.slews, point.slew) || !inside(table.loads, point.load))
        throw FlowError(what + ": the point at " + formatNumber(point.slew) + " ns and " + formatNumber(point.load) +
                        " pF lies outside the table's axes, " + formatNumber(table.slews.front()) + " to " +
                        formatNumber(table.slews.back()) + " ns and " + formatNumber(table.loads.front()) + " to " +
                        formatNumber(table.loads.back()) + " pF (" + table.where + ")");
}

double tableValue(const TimingTable& table, const GridPoint& point)
{
    // Table2D holds no unit of its own, so the ps values interpolate as they stand
    Table2D lookup{table.slews, table.loads, table.values};
    return lookup.at(point.slew, point.load);
}

const LibertyGroup* findTimingGroup(const LibertyGroup& library, const std::string& path, const std::string& cell,
                                    const ArcGroup& group)
{
    std::string wanted = group.when == "1" ? "" : group.when;
    std::string arc = group.relatedPin + " to " + group.outputPin + " " + group.sense +
                      (wanted.empty() ? "" : " when " + wanted);

    // Find the cell, its output pin and the one timing group of this pin, sense and condition
    const LibertyGroup* cellGroup = library.group("cell", cell);
    if (!cellGroup)
        throw FlowError(path + " has no cell " + cell);
    const LibertyGroup* pin = cellGroup->group("pin", group.outputPin);
    if (!pin)
        throw FlowError(cellGroup->where() + ": " + cell + " has no pin " + group.outputPin + " in " + path);
    std::vector<const LibertyGroup*> found;
    for (const LibertyGroup* timing : pin->groups("timing")) {
        const LibertySimpleAttribute* related = timing->simple("related_pin");
        const LibertySimpleAttribute* sense = timing->simple("timing_sense");
        const LibertySimpleAttribute* when = timing->simple("when");
        std::string condition = when && when->value != "1" ? when->value : "";
        if (related && related->value == group.relatedPin && sense && sense->value == group.sense && condition == wanted)
            found.push_back(timing);
    }
    if (found.size() > 1)
        throw FlowError(found[1]->where() + ": " + cell + " has a second timing group of " + arc);
    return found.empty() ? nullptr : found[0];
}

EdgeTables edgeTables(const LibertyGroup& library, const std::string& path, const std::string& cell, const ArcGroup& group,
                      bool outputRises)
{
    std::string wanted = group.when == "1" ? "" : group.when;
    std::string arc = group.relatedPin + " to " + group.outputPin + " " + group.sense +
                      (wanted.empty() ? "" : " when " + wanted);
    const LibertyGroup* timing = findTimingGroup(library, path, cell, group);
    if (!timing)
        throw FlowError(path + ": " + cell + " has no timing group of " + arc);

    // Read its delay and slew tables of this output edge
    EdgeTables tables;
    tables.delayName = outputRises ? "cell_rise" : "cell_fall";
    tables.transitionName = outputRises ? "rise_transition" : "fall_transition";
    for (bool delay : {true, false}) {
        const std::string& name = delay ? tables.delayName : tables.transitionName;
        std::vector<const LibertyGroup*> groups = timing->groups(name);
        if (groups.size() != 1)
            throw FlowError(timing->where() + ": the timing group of " + cell + " " + arc + " holds " +
                            std::to_string(groups.size()) + " " + name + " tables instead of one");
        (delay ? tables.delay : tables.transition) = readTimingTable(library, *groups[0], cell + " " + arc + " " + name);
    }
    return tables;
}

double measuredStart(const CharacteriseSetup& setup, const Rest& rest)
{
    if (rest.fromDc)
        return edgeStart;
    if (!(setup.previousRamp > 0 && rest.seconds > 0))
        throw FlowError(setup.cell + ": the previous ramp and the rest " + rest.name + " must be positive");
    return edgeStart + setup.previousRamp + rest.seconds;
}

std::string restPwl(const CharacteriseSetup& setup, const ArcCase& arcCase, const Rest& rest, double ramp)
{
    double before = arcCase.inputRises ? 0 : setup.vdd, after = setup.vdd - before;
    if (rest.fromDc)
        return edgePwl(before, after, edgeStart, ramp);
    double start = measuredStart(setup, rest), previousEnd = edgeStart + setup.previousRamp;
    return "[ 0 " + deckNumber(after) + " " + deckNumber(edgeStart) + " " + deckNumber(after) + " " +
           deckNumber(previousEnd) + " " + deckNumber(before) + " " + deckNumber(start) + " " + deckNumber(before) + " " +
           deckNumber(start + ramp) + " " + deckNumber(after) + " ]";
}

std::string restDeck(const CharacteriseSetup& setup, const ArcCase& arcCase, const std::vector<GridPoint>& points,
                     const Rest& rest, const std::string& header)
{
    const Thresholds& limits = setup.thresholds;
    auto [inputLevel, outputLevel, lowerLevel, upperLevel] = edgeLevels(setup, arcCase);
    std::string inputEdge = arcCase.inputRises ? " rise=1" : " fall=1";
    std::string outputEdge = arcCase.outputRises ? " rise=1" : " fall=1";
    std::string input = "v(" + arcCase.relatedPin + ")", output = "v(" + arcCase.outputPin + ")";
    double start = measuredStart(setup, rest);
    std::string after = " td=" + deckNumber(start);

    // The output passes the slew threshold nearer its start first
    double firstLevel = arcCase.outputRises ? lowerLevel : upperLevel;
    double secondLevel = arcCase.outputRises ? upperLevel : lowerLevel;
    std::string outputSpan = "trig " + output + " val=" + deckNumber(firstLevel) + outputEdge + after + " targ " + output +
                             " val=" + deckNumber(secondLevel) + outputEdge + after;

    // Run each point from its operating point, which the pin's level at t = 0 sets
    std::ostringstream lines;
    for (size_t k = 0; k < points.size(); ++k) {
        double ramp = rampTime(points[k].slew, limits, arcCase.inputRises) * 1e-9;
        double load = points[k].load * 1e-12;
        double stop = start + ramp + settleTime(load);
        double step = std::max(ramp / 40, 5e-14);
        lines << "alter Cload " << formatNumber(load, 9) << "\n"
              << "alter @V" << arcCase.relatedPin << "[pwl] = " << restPwl(setup, arcCase, rest, ramp) << "\n";

        // Find the output edge on a run at a fortieth of the ramp, then run again at a fortieth of the faster of
        // the two edges. A slow ramp into a light load leaves only a few steps on the output edge otherwise, and
        // the delay comes out 7% long (hd nand3_1 at 1.36 ns and 0.65 fF).
        lines << "tran " << deckNumber(step) << " " << deckNumber(stop) << " 0 " << deckNumber(step) << "\n"
              << "meas tran window " << outputSpan << "\n"
              << "let finemax = " << deckNumber(step) << "\n"
              << "if abs(window) < " << deckNumber(ramp) << "\n  let finemax = abs(window) / 40\nend\n"
              << "if finemax < 5e-14\n  let finemax = 5e-14\nend\n"
              << "tran $&finemax " << deckNumber(stop) << " 0 $&finemax\n";

        // Measure only from the measured ramp on, past the crossings of the opposite edge. Both are spans between
        // two crossings, because a measured time keeps seven digits, 1 ps after a microsecond of rest.
        lines << "meas tran delay trig " << input << " val=" << deckNumber(inputLevel) << inputEdge << after << " targ "
              << output << " val=" << deckNumber(outputLevel) << outputEdge << after << "\n"
              << "meas tran slew " << outputSpan << "\n"
              << "echo \"point " << k << " $&delay $&slew\"\n"
              << "destroy all\n";
    }

    std::map<std::string, bool> state = arcCase.sideState;
    state[arcCase.relatedPin] = rest.fromDc ? !arcCase.inputRises : arcCase.inputRises;
    auto values = commonValues(setup, "rest bench after rest " + rest.name + ", " + arcCase.relatedPin + " " +
                                          (arcCase.inputRises ? "rising" : "falling") + " to " + arcCase.outputPin +
                                          " with " + arcCase.when);
    values["models"] = header.empty() ? setup.models + "\n.temp " + formatNumber(setup.temperature, 6)
                                      : ".include \"" + deckPath(header) + "\"";
    values["input_sources"] = inputSources(setup, state);
    values["output"] = arcCase.outputPin;
    values["points"] = lines.str();
    return fillTemplate(deckTemplate("rest_bench.spice"), values);
}

std::vector<PointResult> readRestLog(const std::string& log, size_t count, double slewDerate, const std::string& folder)
{
    std::vector<PointResult> results(count, {NAN, NAN});
    for (const EchoLine& line : readEchoLines(log, "point", 2, count, folder)) {
        std::string point = "point " + std::to_string(line.index);
        if (!std::isnan(results[line.index].delay))
            throw FlowError("a second line of " + point + " in " + line.log);
        results[line.index] = {line.number(0, point + " delay") * 1e9,
                               std::fabs(line.number(1, point + " slew")) * 1e9 / slewDerate};
    }
    for (size_t k = 0; k < count; ++k)
        if (std::isnan(results[k].delay))
            throw FlowError("no measurement of point " + std::to_string(k) + " in " + folder + "/run.log");
    return results;
}

size_t slowestCase(const std::vector<PointResult>& cases)
{
    if (cases.empty())
        throw FlowError("no side state to pick the slowest of");
    size_t slowest = 0;
    for (size_t k = 1; k < cases.size(); ++k)
        if (cases[k].delay > cases[slowest].delay)
            slowest = k;
    return slowest;
}

double boundShare(double table, double run)
{
    return std::fabs(table - run) / (arcBound(run / 1e3) * 1e3);
}

std::vector<std::string> judgedPoints(const std::vector<std::string>& names, const std::vector<CellPlan>& plans)
{
    std::vector<std::string> judged;
    for (const std::string& name : names)
        if (std::none_of(plans.begin(), plans.end(), [&name](const CellPlan& plan) {
                return std::count(plan.leftOutRequests.begin(), plan.leftOutRequests.end(), name) > 0;
            }))
            judged.push_back(name);
    return judged;
}

std::vector<std::pair<std::string, double>> restFigures(const std::vector<RestComparison>& comparisons,
                                                        const std::vector<std::string>& pointNames)
{
    std::vector<std::pair<std::string, double>> figures;
    for (bool stack : {true, false}) {
        auto worst = worstShare(comparisons, [&](const RestComparison& item) { return item.stack == stack; });
        if (worst)
            figures.push_back({stack ? "stack_share" : "plain_share", *worst});
    }
    figures.push_back({"comparisons", static_cast<double>(comparisons.size())});
    for (const std::string& name : pointNames) {
        auto worst = worstShare(comparisons, [&](const RestComparison& item) { return item.point == name; });
        if (!worst)
            throw FlowError("--point " + name + " was compared nowhere");
        figures.push_back({name + "_share", *worst});
    }
    return figures;
}

std::string comparisonLine(const RestComparison& comparison)
{
    return comparison.cell + " " + comparison.arc + " " + comparison.table + " " + comparison.point + " (" +
           formatNumber(comparison.at.slew) + " ns, " + formatNumber(comparison.at.load) + " pF) after " +
           comparison.rest + ": table " + formatFixed(comparison.tableValue, 2) + " ps, ngspice " +
           formatFixed(comparison.runValue, 2) + " ps, " + formatFixed(comparison.percent(), 1) + "%, share " +
           formatFixed(comparison.share(), 3);
}

std::string restReport(const std::vector<RestComparison>& comparisons, const std::string& command,
                       const std::string& library, const std::string& corner)
{
    std::ostringstream text;
    text << "# Rest bench of " << library << " at " << corner << "\n\n"
         << "Each delay and slew table of the written Liberty is compared with ngspice at points off its grid, after "
         << "the related pin has rested. After the edge rest the pin made its opposite edge one workload period "
         << "earlier, as in the characterisation, and after the dc rest it held its level from the operating point. "
         << "The error is the table's bilinear value minus the run of the slowest side state, and the share is its size "
         << "over the larger of " << formatNumber(arcBoundPercent) << "% of the run and "
         << formatNumber(arcBoundFloor * 1e3) << " ps.\n\n"
         << "The report was written by `" << command << "`.\n\n";

    text << "| Class | Cells | Comparisons | Worst share |\n|---|---|---:|---:|\n";
    for (bool stack : {true, false}) {
        std::vector<std::string> cells;
        size_t count = 0;
        for (const RestComparison& item : comparisons)
            if (item.stack == stack) {
                ++count;
                if (std::find(cells.begin(), cells.end(), item.cell) == cells.end())
                    cells.push_back(item.cell);
            }
        if (!count)
            continue;
        std::string names;
        for (const std::string& cell : cells)
            names += (names.empty() ? "" : ", ") + cell;
        auto worst = worstShare(comparisons, [&](const RestComparison& item) { return item.stack == stack; });
        text << "| " << (stack ? "stack" : "plain") << " | " << names << " | " << count << " | "
             << formatFixed(*worst, 3) << " |\n";
    }

    text << "\n| Cell | Arc | Table | Point | Slew (ns) | Load (pF) | Rest | Table (ps) | ngspice (ps) | Error (%) | Share |\n"
         << "|---|---|---|---|---:|---:|---|---:|---:|---:|---:|\n";
    for (const RestComparison& item : comparisons)
        text << "| " << item.cell << " | " << item.arc << " | " << item.table << " | " << item.point << " | "
             << formatNumber(item.at.slew) << " | " << formatNumber(item.at.load) << " | " << item.rest << " | "
             << formatFixed(item.tableValue, 2) << " | " << formatFixed(item.runValue, 2) << " | "
             << formatFixed(item.percent(), 2) << " | " << formatFixed(item.share(), 3) << " |\n";
    return text.str();
}

CellPlan planCell(const CharacteriseSetup& setup, const CellNetlist& netlist, const LibertyGroup& library,
                  const std::string& libertyPath, const std::vector<PointRequest>& requests)
{
    CellPlan plan;
    plan.setup = setup;
    plan.stackNodes = netlist.stackNets();
    std::vector<Rest> gridRests = {edgeRest(setup), dcRest()};
    std::vector<Rest> requestRests = {edgeRest(setup), dcRest(), microsecondRest()};

    // Refuse a request for a pin or output that the cell lacks
    for (const PointRequest& request : requests) {
        if (request.cell != setup.cell)
            continue;
        if (std::find(setup.inputs.begin(), setup.inputs.end(), request.relatedPin) == setup.inputs.end())
            throw FlowError("--point " + request.name + ": " + setup.cell + " has no input " + request.relatedPin);
        if (!setup.outputs.count(request.outputPin))
            throw FlowError("--point " + request.name + ": " + setup.cell + " has no output " + request.outputPin);
    }

    // Take each group's edges, their tables and points; a group that the liberty step left out is only named
    std::set<std::string> placed;
    for (const ArcGroup& group : arcGroups(setup)) {
        if (!findTimingGroup(library, libertyPath, setup.cell, group)) {
            plan.leftOut.push_back(group);
            for (const PointRequest& request : requests)
                if (request.cell == setup.cell && request.relatedPin == group.relatedPin &&
                    request.outputPin == group.outputPin) {
                    plan.leftOutRequests.push_back(request.name);
                    placed.insert(request.name);
                }
            continue;
        }
        for (bool outputRises : {true, false}) {
            EdgePlan edge;
            edge.group = group;
            edge.outputRises = outputRises;
            for (const ArcCase& arcCase : group.cases)
                if (arcCase.outputRises == outputRises)
                    edge.cases.push_back(arcCase);
            if (edge.cases.empty())
                continue;
            edge.tables = edgeTables(library, libertyPath, setup.cell, group, outputRises);
            std::string what = setup.cell + " " + group.relatedPin + " to " + group.outputPin + " " + group.sense +
                               (group.when.empty() ? "" : " when " + group.when);
            edge.points = offGridPoints(edge.tables.delay, gridRests, what + " " + edge.tables.delayName);
            for (const PointRequest& request : requests)
                if (request.cell == setup.cell && request.relatedPin == group.relatedPin &&
                    request.outputPin == group.outputPin && request.outputRises == outputRises) {
                    edge.points.push_back({request.name, {request.slew, request.load}, requestRests});
                    placed.insert(request.name);
                }
            for (const BenchPoint& point : edge.points) {
                checkInsideAxes(edge.tables.delay, point.at, point.name + " of " + what + " " + edge.tables.delayName);
                checkInsideAxes(edge.tables.transition, point.at,
                                point.name + " of " + what + " " + edge.tables.transitionName);
            }
            plan.edges.push_back(edge);
        }
    }

    for (const PointRequest& request : requests)
        if (request.cell == setup.cell && !placed.count(request.name))
            throw FlowError("--point " + request.name + ": " + setup.cell + " has no timing arc from " + request.relatedPin +
                            " to " + request.outputPin + " with the output " + (request.outputRises ? "rising" : "falling"));
    if (plan.edges.empty())
        throw FlowError(setup.cell + ": no timing arc to bench");
    return plan;
}

std::vector<RestJob> restJobs(const CellPlan& plan, const std::string& header)
{
    std::vector<RestJob> jobs;
    for (size_t e = 0; e < plan.edges.size(); ++e) {
        const EdgePlan& edge = plan.edges[e];

        // Gather the rests of the edge's points in the order they first appear
        std::vector<Rest> rests;
        for (const BenchPoint& point : edge.points)
            for (const Rest& rest : point.rests)
                if (std::none_of(rests.begin(), rests.end(), [&](const Rest& seen) { return seen.name == rest.name; }))
                    rests.push_back(rest);

        // Write one deck a case and rest, with the points that take that rest
        for (size_t c = 0; c < edge.cases.size(); ++c)
            for (const Rest& rest : rests) {
                RestJob job;
                job.edge = e;
                job.caseIndex = c;
                job.rest = rest.name;
                std::vector<GridPoint> points;
                for (size_t p = 0; p < edge.points.size(); ++p)
                    for (const Rest& taken : edge.points[p].rests)
                        if (taken.name == rest.name) {
                            job.points.push_back(p);
                            points.push_back(edge.points[p].at);
                        }
                std::string name = caseFolderName(edge.cases[c]);
                job.job = {plan.setup.runFolder + "/" + name + "/" + rest.name,
                           restDeck(plan.setup, edge.cases[c], points, rest, header),
                           plan.setup.cell + " " + name + " after " + rest.name};
                jobs.push_back(job);
            }
    }
    return jobs;
}

std::vector<RestComparison> compareRests(const CellPlan& plan, const std::vector<RestJob>& jobs,
                                         const std::vector<std::string>& logs)
{
    if (logs.size() != jobs.size())
        throw FlowError(plan.setup.cell + ": " + std::to_string(logs.size()) + " logs for " + std::to_string(jobs.size()) +
                        " runs");

    // Read every run: {(edge, rest, point): one result a case} and the folder of each
    std::map<std::tuple<size_t, std::string, size_t>, std::vector<PointResult>> results;
    std::map<std::tuple<size_t, std::string, size_t>, std::vector<std::string>> folders;
    for (size_t n = 0; n < jobs.size(); ++n) {
        const RestJob& job = jobs[n];
        const EdgePlan& edge = plan.edges.at(job.edge);
        std::vector<PointResult> measured =
            readRestLog(logs[n], job.points.size(), plan.setup.thresholds.slewDerate, job.job.folder);
        for (size_t k = 0; k < job.points.size(); ++k) {
            auto key = std::make_tuple(job.edge, job.rest, job.points[k]);
            results[key].resize(edge.cases.size(), {NAN, NAN});
            folders[key].resize(edge.cases.size());
            results[key][job.caseIndex] = measured[k];
            folders[key][job.caseIndex] = job.job.folder;
        }
    }

    // Compare the slowest case of each edge, point and rest with both tables
    std::vector<RestComparison> comparisons;
    bool stack = !plan.stackNodes.empty();
    for (size_t e = 0; e < plan.edges.size(); ++e) {
        const EdgePlan& edge = plan.edges[e];
        std::string arc = edge.group.relatedPin + " to " + edge.group.outputPin + " " + edge.group.sense +
                          (edge.group.when.empty() ? "" : " when " + edge.group.when);
        for (size_t p = 0; p < edge.points.size(); ++p)
            for (const Rest& rest : edge.points[p].rests) {
                auto key = std::make_tuple(e, rest.name, p);
                auto found = results.find(key);
                if (found == results.end())
                    throw FlowError(plan.setup.cell + " " + arc + ": no run of " + edge.points[p].name + " after " +
                                    rest.name + " below " + plan.setup.runFolder);
                for (size_t c = 0; c < edge.cases.size(); ++c)
                    if (std::isnan(found->second[c].delay))
                        throw FlowError(plan.setup.cell + " " + arc + ": no run of " + caseFolderName(edge.cases[c]) +
                                        " at " + edge.points[p].name + " after " + rest.name + " below " +
                                        plan.setup.runFolder);
                size_t slowest = slowestCase(found->second);
                const PointResult& run = found->second[slowest];
                for (bool delay : {true, false}) {
                    RestComparison item;
                    item.cell = plan.setup.cell;
                    item.stack = stack;
                    item.arc = arc;
                    item.table = delay ? edge.tables.delayName : edge.tables.transitionName;
                    item.point = edge.points[p].name;
                    item.at = edge.points[p].at;
                    item.rest = rest.name;
                    item.tableValue = tableValue(delay ? edge.tables.delay : edge.tables.transition, item.at);
                    item.runValue = (delay ? run.delay : run.transition) * 1e3;
                    item.folder = folders[key][slowest];
                    if (!std::isfinite(item.tableValue) || !std::isfinite(item.runValue))
                        throw FlowError(item.cell + " " + arc + " " + item.table + ": a value at " + item.point +
                                        " is not finite; see " + item.folder);
                    comparisons.push_back(item);
                }
            }
    }
    return comparisons;
}

}  // namespace idle
