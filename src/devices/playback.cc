// Device table playback
#include "devices/playback.h"

#include <algorithm>
#include <cmath>
#include <random>
#include <sstream>

#include "common/error.h"
#include "common/text.h"
#include "spice/echo.h"

namespace idle {

namespace {

constexpr double kQuantum = 1e-7;          // V, the resolution of a drawn coordinate
constexpr double kGridClearance = 1e-6;    // V
constexpr double kDiagonalWindow = 0.05;   // V
constexpr size_t kDrawTries = 1000000;

// Class bounds of the playback
constexpr double kLargeCurrent = 1e-6;     // A
constexpr double kSmallCurrent = 1e-12;    // A
constexpr double kCapacitanceFloor = 0.005;  // fF
constexpr double kCapacitanceShare = 0.003;  // of |C|

const ClassLimit kLimits[kPlaybackClasses] = {
    {"current_above_1uA_pct", "%", 0.3, "Current above 1 uA"},
    {"current_1pA_to_1uA_pct", "%", 1.0, "Current from 1 pA to 1 uA"},
    {"current_below_1pA_fA", "fA", 10.0, "Current below 1 pA"},
    {"capacitance_fF", "fF", kCapacitanceFloor, "Capacitance, scaled to 0.005 fF or 0.3%"},
};

const char kTerminalNames[] = "gdsb";

// A uniform number in [0, 1) from the top 53 bits of one draw
double unitDraw(std::mt19937_64& engine)
{
    return double(engine() >> 11) * 0x1.0p-53;
}

bool onGridLine(double x, const UniformAxis& axis)
{
    double nearest = axis.start + std::round((x - axis.start) / axis.step) * axis.step;
    return std::fabs(x - nearest) < kGridClearance;
}

// Draws within [low, high] and off both grids, on the 0.1 uV raster
struct Drawer {
    std::mt19937_64 engine;
    const DeviceTable& table;

    double draw(double low, double high)
    {
        for (size_t attempt = 0; attempt < kDrawTries; ++attempt) {
            double x = std::round((low + unitDraw(engine) * (high - low)) / kQuantum) * kQuantum;
            if (x < low || x > high || onGridLine(x, table.currentAxis) || onGridLine(x, table.chargeAxis))
                continue;
            return x;
        }
        throw FlowError(table.device + ": no bias off the grid lines between " + formatNumber(low, 9) + " and " +
                        formatNumber(high, 9) + " V");
    }
};

std::string terminalLabel(size_t row, size_t column)
{
    return std::string(1, kTerminalNames[row]) + kTerminalNames[column];
}

std::string valueName(const std::string& terminals)
{
    if (terminals.size() == 1)
        return std::string("I") + terminals;
    return "C(" + terminals.substr(0, 1) + ", " + terminals.substr(1) + ")";
}

std::string physicalValue(double value, bool capacitance)
{
    if (capacitance)
        return formatNumber(value * 1e15, 6) + " fF";
    return formatNumber(value, 6) + " A";
}

// Stop at a value or error that is not finite, since no sign-off line or report row may hold one
void refuseNonFinite(const std::string& device, const std::vector<BiasPoint>& points, const Deviation& deviation)
{
    if (std::isfinite(deviation.error) && std::isfinite(deviation.model) && std::isfinite(deviation.reference))
        return;
    const BiasPoint& point = points.at(deviation.point);
    std::string unit = deviation.terminals.size() == 2 ? " F" : " A";
    throw FlowError(device + ": point " + std::to_string(deviation.point) + " (Vg " + formatNumber(point.vg, 8) + ", Vd " +
                    formatNumber(point.vd, 8) + ", Vs " + formatNumber(point.vs, 8) + " V) gives " +
                    valueName(deviation.terminals) + " = " + formatNumber(deviation.model) + unit + " from the table and " +
                    formatNumber(deviation.reference) + unit +
                    " from ngspice, an error that is not finite; playback writes no figure of it");
}

}  // namespace

std::vector<BiasPoint> drawBiasPoints(const DeviceTable& table, size_t count, uint64_t seed)
{
    if (table.polarity != "nfet" && table.polarity != "pfet")
        throw FlowError(table.device + ": polarity '" + table.polarity + "' is neither nfet nor pfet");
    bool pfet = table.polarity == "pfet";

    // Take the span that both grids cover
    double low = std::max(table.currentAxis.start, table.chargeAxis.start);
    double high = std::min(table.currentAxis.end(), table.chargeAxis.end());
    if (table.currentAxis.count < 2 || table.chargeAxis.count < 2 || !(high > low))
        throw FlowError(table.device + ": the current and charge grids share no span to draw bias points from");
    double railLow = std::max(low, 0.0), railHigh = std::min(high, table.vdd);
    if (!(railHigh > railLow))
        throw FlowError(table.device + ": the rails 0 and " + formatNumber(table.vdd) + " V lie outside the grid");

    Drawer drawer{std::mt19937_64(seed), table};
    std::vector<BiasPoint> points;
    size_t diagonal = count / 10;

    // Draw uniform points between the rails, where a cell's nodes and inputs lie
    while (points.size() < count - diagonal) {
        BiasPoint point;
        point.vg = drawer.draw(railLow, railHigh);
        point.vd = drawer.draw(railLow, railHigh);
        point.vs = drawer.draw(railLow, railHigh);
        points.push_back(point);
    }

    // Draw on devices near Vd = Vs, rejecting pairs that leave the rails or no room for the gate
    size_t attempts = 0;
    while (points.size() < count) {
        if (++attempts > kDrawTries)
            throw FlowError(table.device + ": no on bias near Vd = Vs fits within the grid");
        BiasPoint point;
        point.nearDiagonal = true;
        point.vs = drawer.draw(railLow, railHigh);
        point.vd = drawer.draw(point.vs - kDiagonalWindow, point.vs + kDiagonalWindow);
        if (point.vd < railLow || point.vd > railHigh || !(std::fabs(point.vd - point.vs) < kDiagonalWindow))
            continue;
        double gateLow = railLow, gateHigh = railHigh;
        if (pfet)
            gateHigh = std::max(point.vd, point.vs) - table.vdd / 2;
        else
            gateLow = std::min(point.vd, point.vs) + table.vdd / 2;
        // Leave room for a gate value clear of a grid line
        if (!(gateHigh - gateLow > 4 * kGridClearance))
            continue;
        point.vg = drawer.draw(gateLow, gateHigh);
        points.push_back(point);
    }
    return points;
}

std::string playbackDeck(const DeviceTable& table, const std::vector<BiasPoint>& points, const PlaybackModels& models)
{
    std::string modelLines;
    if (!models.header.empty())
        modelLines = ".include \"" + deckPath(models.header) + "\"";
    else if (!models.lines.empty())
        modelLines = models.lines + "\n.temp " + formatNumber(table.temperature, 6);
    else
        throw FlowError(table.device + ": the playback deck needs a model header or model lines");

    // Bias, operating point and currents, then the small-signal capacitances of every point
    std::ostringstream text;
    for (size_t k = 0; k < points.size(); ++k) {
        const BiasPoint& point = points[k];
        text << "alter vg dc = " << deckNumber(point.vg) << "\n"
             << "alter vd dc = " << deckNumber(point.vd) << "\n"
             << "alter vs dc = " << deckNumber(point.vs) << "\n"
             << "op\n";
        std::string currents;
        for (size_t terminal = 0; terminal < 4; ++terminal) {
            std::string name = std::string("i") + kTerminalNames[terminal];
            text << "let " << name << " = -i(vatg_" << kTerminalNames[terminal] << ")\n";
            currents += " $&" + name;
        }
        text << "echo \"current " << k << currents << "\"\n"
             << "ac lin 1 1e6 1e6\n";
        std::string capacitances;
        for (size_t row = 0; row < 3; ++row)
            for (size_t column = 0; column < 3; ++column) {
                std::string name = "c" + terminalLabel(row, column);
                text << "let " << name << " = -imag(i(vat" << kTerminalNames[column] << "_" << kTerminalNames[row]
                     << "))/(2*pi*1e6)\n";
                capacitances += " $&" + name;
            }
        text << "echo \"capacitance " << k << capacitances << "\"\n"
             << "destroy all\n";
    }

    std::string pointLines = text.str();
    if (!pointLines.empty())
        pointLines.pop_back();
    return fillTemplate(deckTemplate("device_playback.spice"), {{"device", table.device},
                                                                {"condition", table.condition},
                                                                {"models", modelLines},
                                                                {"options", deckPath(models.options)},
                                                                {"body", deckNumber(table.body)},
                                                                {"model", table.model},
                                                                {"parameters", table.parameters},
                                                                {"points", pointLines}});
}

std::vector<ReferenceSample> readPlaybackLog(const std::string& log, size_t count, const std::string& folder)
{
    std::string name = folder + "/run.log";
    std::vector<ReferenceSample> samples(count);
    std::vector<bool> currentSeen(count), capacitanceSeen(count);

    // Read the four currents of every point
    for (const EchoLine& line : readEchoLines(log, "current", 4, count, folder)) {
        if (currentSeen[line.index])
            throw FlowError("point " + std::to_string(line.index) + " has two current lines in " + name);
        currentSeen[line.index] = true;
        for (size_t terminal = 0; terminal < 4; ++terminal)
            samples[line.index].current[terminal] = line.number(
                terminal, "point " + std::to_string(line.index) + " I" + kTerminalNames[terminal]);
    }

    // Read the nine capacitances of every point
    for (const EchoLine& line : readEchoLines(log, "capacitance", 9, count, folder)) {
        if (capacitanceSeen[line.index])
            throw FlowError("point " + std::to_string(line.index) + " has two capacitance lines in " + name);
        capacitanceSeen[line.index] = true;
        for (size_t row = 0; row < 3; ++row)
            for (size_t column = 0; column < 3; ++column)
                samples[line.index].capacitance[row][column] = line.number(
                    row * 3 + column, "point " + std::to_string(line.index) + " C" + terminalLabel(row, column));
    }

    for (size_t k = 0; k < count; ++k) {
        if (!currentSeen[k])
            throw FlowError("point " + std::to_string(k) + " has no current line in " + name);
        if (!capacitanceSeen[k])
            throw FlowError("point " + std::to_string(k) + " has no capacitance line in " + name);
    }
    return samples;
}

const ClassLimit& classLimit(PlaybackClass kind)
{
    return kLimits[kind];
}

Judgement judgeCurrent(double model, double reference)
{
    double size = std::fabs(reference);
    double difference = std::fabs(model - reference);
    if (size > kLargeCurrent)
        return {kCurrentAbove1uA, 100 * difference / size};
    if (size >= kSmallCurrent)
        return {kCurrent1pATo1uA, 100 * difference / size};
    return {kCurrentBelow1pA, difference * 1e15};
}

Judgement judgeCapacitance(double model, double reference)
{
    double size = std::fabs(reference) * 1e15;
    double difference = std::fabs(model - reference) * 1e15;
    double allowance = std::max(kCapacitanceShare * size, kCapacitanceFloor);
    return {kCapacitance, difference * kCapacitanceFloor / allowance};
}

std::optional<Deviation> worstDeviation(const std::vector<Deviation>& deviations)
{
    std::optional<Deviation> worst;
    for (const Deviation& deviation : deviations) {
        if (worst && std::isnan(worst->error))
            break;
        if (!worst || std::isnan(deviation.error) || deviation.error > worst->error)
            worst = deviation;
    }
    return worst;
}

size_t PlaybackResult::nearDiagonal() const
{
    return size_t(std::count_if(points.begin(), points.end(), [](const BiasPoint& point) { return point.nearDiagonal; }));
}

PlaybackResult comparePlayback(const std::string& device, const std::vector<BiasPoint>& points,
                               const std::vector<DeviceSample>& model, const std::vector<ReferenceSample>& reference)
{
    if (model.size() != points.size() || reference.size() != points.size())
        throw FlowError(device + ": " + std::to_string(points.size()) + " points, but " + std::to_string(model.size()) +
                        " table samples and " + std::to_string(reference.size()) + " ngspice samples");

    // Sort every value into its class
    std::array<std::vector<Deviation>, kPlaybackClasses> classes;
    for (size_t k = 0; k < points.size(); ++k) {
        for (size_t terminal = 0; terminal < 4; ++terminal) {
            double ours = model[k].current[terminal], theirs = reference[k].current[terminal];
            Judgement judgement = judgeCurrent(ours, theirs);
            classes[judgement.kind].push_back({judgement.error, k, std::string(1, kTerminalNames[terminal]), ours, theirs});
            refuseNonFinite(device, points, classes[judgement.kind].back());
        }
        for (size_t row = 0; row < 3; ++row)
            for (size_t column = 0; column < 3; ++column) {
                double ours = model[k].capacitance[row][column], theirs = reference[k].capacitance[row][column];
                Judgement judgement = judgeCapacitance(ours, theirs);
                classes[judgement.kind].push_back({judgement.error, k, terminalLabel(row, column), ours, theirs});
                refuseNonFinite(device, points, classes[judgement.kind].back());
            }
    }

    PlaybackResult result;
    result.device = device;
    result.points = points;
    for (size_t kind = 0; kind < kPlaybackClasses; ++kind)
        result.worst[kind] = worstDeviation(classes[kind]);
    return result;
}

std::string signoffName(const std::string& device)
{
    std::string name = device;
    std::replace(name.begin(), name.end(), '.', 'p');
    return name;
}

std::string signoffLines(const PlaybackResult& result)
{
    std::string name = signoffName(result.device);
    std::string text = name + "_points = " + std::to_string(result.points.size()) + "\n" + name +
                       "_near_diagonal_points = " + std::to_string(result.nearDiagonal()) + "\n";
    for (size_t kind = 0; kind < kPlaybackClasses; ++kind)
        if (result.worst[kind]) {
            refuseNonFinite(result.device, result.points, *result.worst[kind]);
            text += name + "_" + kLimits[kind].name + " = " + formatNumber(result.worst[kind]->error, 6) + "\n";
        }
    return text;
}

void checkEveryClass(const std::vector<PlaybackResult>& results)
{
    std::string missing;
    for (const PlaybackResult& result : results)
        for (size_t kind = 0; kind < kPlaybackClasses; ++kind)
            if (!result.worst[kind])
                missing += (missing.empty() ? "" : ", ") + result.device + " " + kLimits[kind].name;
    if (!missing.empty())
        throw FlowError("playback has no value in " + missing);
}

std::string playbackReport(const std::vector<PlaybackResult>& results, const std::string& condition,
                           const std::string& command)
{
    std::ostringstream text;
    text << "# Device table playback at " << condition << "\n\n"
         << "The table model of every device type is compared with direct ngspice runs at random bias points off "
            "the grid, every terminal between the rails. A tenth of the points lie within 50 mV of Vd = Vs on a "
            "device that is on. Each of the four terminal currents and nine capacitances is judged on its own. A current falls in the class that the "
            "magnitude of the ngspice value selects. Every capacitance falls in one class, whose error is the "
            "difference in fF scaled by 0.005 fF / max(0.3% of |C|, 0.005 fF), C being the ngspice value. Below "
            "1.667 fF it is the plain difference, and above it an error of 0.3% reads as 0.005 fF. The tables give "
            "the worst error of every class, with the bias and both values where it occurred.\n\n"
         << "The model's capacitances are the gradient of its charges, which are fitted to ngspice's AC capacitances. "
            "Those are not exactly the gradient of any charge (PlaybackSpice.DrainChargeSlopesOfTheHdPfetCurlAroundAFace), "
            "so a capacitance error remains on the grid as well as between its levels.\n\n"
         << "The report was made by `" << command << "`.\n";

    for (const PlaybackResult& result : results) {
        text << "\n## " << result.device << "\n\n"
             << result.points.size() << " points, " << result.nearDiagonal() << " of them near Vd = Vs."
             << (result.tableCommand.empty() ? "" : " The table was made by `" + result.tableCommand + "`.") << "\n\n"
             << "| Class | Worst | Bound | Point | Vg (V) | Vd (V) | Vs (V) | Value | Table | ngspice |\n"
             << "|---|---|---|---|---|---|---|---|---|---|\n";
        for (size_t kind = 0; kind < kPlaybackClasses; ++kind) {
            const ClassLimit& limit = kLimits[kind];
            std::string bound = formatNumber(limit.bound, 4) + " " + limit.unit;
            const std::optional<Deviation>& worst = result.worst[kind];
            if (!worst) {
                text << "| " << limit.label << " | no value | " << bound << " | | | | | | | |\n";
                continue;
            }
            refuseNonFinite(result.device, result.points, *worst);
            const BiasPoint& point = result.points.at(worst->point);
            bool capacitance = worst->terminals.size() == 2;
            text << "| " << limit.label << " | " << formatNumber(worst->error, 4) << " " << limit.unit << " | " << bound
                 << " | " << worst->point << " | " << formatNumber(point.vg, 8) << " | " << formatNumber(point.vd, 8)
                 << " | " << formatNumber(point.vs, 8) << " | " << valueName(worst->terminals) << " | "
                 << physicalValue(worst->model, capacitance) << " | " << physicalValue(worst->reference, capacitance)
                 << " |\n";
        }
    }
    return text.str();
}

}  // namespace idle
