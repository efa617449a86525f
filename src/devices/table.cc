// Device tables
#include "devices/table.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstring>
#include <map>
#include <sstream>

#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

const char* const kFirstLine = "idle-stress device table";
const char* const kLayout = "Vg fastest, then Vds = |Vd - Vs| on its levels, then the source level; normal mode; little-endian doubles";
const char* const kUnits = "V, A, C and F; channel, common and gate as asinh(I / 1e-15 A)";
const char* const kBlocks = "channel common gate qg qd qs cgg cgd cgs cdg cdd cds csg csd css";
const char* const kTerminals = "gds";
const char* const kHeaderKeys[] = {"device", "model", "polarity", "parameters", "condition", "temperature", "vdd", "body",
                                   "current_grid", "charge_grid", "vds_grid", "layout", "units", "blocks", "command"};

std::string axisText(const UniformAxis& axis)
{
    return formatNumber(axis.start, 12) + " " + formatNumber(axis.step, 12) + " " + std::to_string(axis.count);
}

size_t currentCount(const DeviceTable& table)
{
    return table.currentAxis.count * table.currentAxis.count * table.deltas.count;
}

size_t chargeCount(const DeviceTable& table)
{
    return table.chargeAxis.count * table.chargeAxis.count * table.deltas.count;
}

enum BlockKind { kCurrentBlock, kChargeBlock, kCapacitanceBlock };

// Every block in file order, with its name, what it holds and the grid it lies on
struct Block {
    std::string name;
    const std::vector<double>* values;
    std::vector<double>* target;
    BlockKind kind;

    bool current() const { return kind == kCurrentBlock; }
};

std::vector<Block> blocks(const DeviceTable& table, DeviceTable* target)
{
    std::vector<Block> list = {{"channel", &table.channel, target ? &target->channel : nullptr, kCurrentBlock},
                               {"common", &table.common, target ? &target->common : nullptr, kCurrentBlock},
                               {"gate", &table.gate, target ? &target->gate : nullptr, kCurrentBlock}};
    for (int i = 0; i < 3; ++i)
        list.push_back(
            {std::string("q") + kTerminals[i], &table.charge[i], target ? &target->charge[i] : nullptr, kChargeBlock});
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            list.push_back({std::string("c") + kTerminals[i] + kTerminals[j], &table.capacitance[i][j],
                            target ? &target->capacitance[i][j] : nullptr, kCapacitanceBlock});
    return list;
}

// What makes a stored value impossible for its block, or nothing
std::string impossibleValue(const Block& block, double value, double chargeLimit)
{
    if (!std::isfinite(value))
        return "is not finite (" + formatNumber(value) + ")";
    switch (block.kind) {
    case kCurrentBlock: {
        // Compare in the stored form, where the bound itself reads back exactly
        if (std::fabs(value) <= std::asinh(kCurrentBound / kCurrentScale))
            return "";
        double current = kCurrentScale * std::sinh(value);
        if (!std::isfinite(current))
            return "holds asinh(I / 1 fA) = " + formatNumber(value) + ", a current that overflows a double";
        return "is a current of " + formatNumber(current, 9) + " A, beyond the " + formatNumber(kCurrentBound) +
               " A that no device of the kit passes";
    }
    case kChargeBlock:
        if (std::fabs(value) <= chargeLimit)
            return "";
        return "is a charge of " + formatNumber(value, 9) + " C, beyond the " + formatNumber(chargeLimit) +
               " C that 1 pF a terminal pair holds over the grid's swing";
    case kCapacitanceBlock:
        if (std::fabs(value) <= kCapacitanceBound)
            return "";
        return "is a capacitance of " + formatNumber(value, 9) + " F, beyond the " + formatNumber(kCapacitanceBound) +
               " F that no device of the kit holds";
    }
    return "";
}

// Three numbers "START STEP COUNT" of a grid line in the header
UniformAxis parseAxis(const std::string& text, const std::string& where)
{
    auto words = splitWords(text);
    if (words.size() != 3)
        throw FlowError(where + " must hold a start, a step and a count, not '" + text + "'");
    double start = parseNumber(words[0], where + " start");
    double step = parseNumber(words[1], where + " step");
    double count = parseNumber(words[2], where + " count");
    if (!(step > 0) || count < 4 || count != std::floor(count) || count > 10000)
        throw FlowError(where + " has a step of " + words[1] + " and a count of " + words[2]);
    return {start, step, static_cast<size_t>(count)};
}

}  // namespace

double DeltaGrid::level(size_t k) const
{
    double u = step * double(k);
    return u + u * u / (2 * bend);
}

double DeltaGrid::coordinate(double delta) const
{
    // The root of u + u^2 / 2 bend = delta, in the form that keeps its digits for a large bend
    return 2 * delta / (std::sqrt(1 + 2 * delta / bend) + 1);
}

double DeltaGrid::slope(double u) const
{
    return 1 + u / bend;
}

double drainSide(const std::string& polarity)
{
    if (polarity == "nfet")
        return 1.0;
    if (polarity == "pfet")
        return -1.0;
    throw FlowError("polarity must be nfet or pfet, not '" + polarity + "'");
}

double thermalVoltage(double temperature)
{
    const double boltzmann = 1.380649e-23, charge = 1.602176634e-19;
    return boltzmann * (temperature + 273.15) / charge;
}

double chargeBound(const DeviceTable& table)
{
    double span = table.chargeAxis.end() - table.chargeAxis.start;
    double widest = table.deltas.level(table.deltas.count - 1);
    return kCapacitanceBound * (3 * span + widest);
}

std::string deviceTablePath(const std::string& folder, const std::string& condition, const std::string& device)
{
    return folder + "/" + condition + "/" + device + ".tbl";
}

namespace {

// Every charge-grid node, with whether its source lies on the reverse side of the body's rail and its
// drain on the grid's span
template <typename Take>
std::vector<bool> chargeNodes(const DeviceTable& table, Take take)
{
    const UniformAxis& axis = table.chargeAxis;
    double side = drainSide(table.polarity);
    size_t n = axis.count, levels = table.deltas.count;
    std::vector<bool> nodes(n * levels * n);
    for (size_t s = 0; s < n; ++s)
        for (size_t d = 0; d < levels; ++d) {
            double sourceLevel = axis.start + axis.step * double(s);
            double drainLevel = sourceLevel + side * table.deltas.level(d);
            bool reverse = side < 0 ? sourceLevel <= table.body + 1e-9 : sourceLevel >= table.body - 1e-9;
            bool onGrid = drainLevel >= axis.start - 1e-9 && drainLevel <= axis.end() + 1e-9;
            for (size_t g = 0; g < n; ++g)
                nodes[(s * levels + d) * n + g] = take(reverse, onGrid);
        }
    return nodes;
}

}  // namespace

std::vector<bool> reverseSide(const DeviceTable& table)
{
    return chargeNodes(table, [](bool reverse, bool) { return reverse; });
}

std::vector<bool> chargeRegion(const DeviceTable& table)
{
    return chargeNodes(table, [](bool reverse, bool onGrid) { return reverse && onGrid; });
}

void writeDeviceTable(const std::string& path, const DeviceTable& table)
{
    // Check every block against its grid and every value against its bound
    double chargeLimit = chargeBound(table);
    for (const Block& block : blocks(table, nullptr)) {
        size_t expected = block.current() ? currentCount(table) : chargeCount(table);
        if (block.values->size() != expected)
            throw FlowError(table.device + ": block " + block.name + " holds " + std::to_string(block.values->size()) +
                            " values, its grid " + std::to_string(expected) + "; nothing written to " + path);
        for (size_t k = 0; k < block.values->size(); ++k) {
            std::string fault = impossibleValue(block, (*block.values)[k], chargeLimit);
            if (!fault.empty())
                throw FlowError(table.device + ": block " + block.name + " value " + std::to_string(k) + " " + fault +
                                "; nothing written to " + path);
        }
    }

    // Write the header, then the blocks
    std::ostringstream text;
    text << kFirstLine << "\n"
         << "device " << table.device << "\n"
         << "model " << table.model << "\n"
         << "polarity " << table.polarity << "\n"
         << "parameters " << table.parameters << "\n"
         << "condition " << table.condition << "\n"
         << "temperature " << formatNumber(table.temperature, 12) << "\n"
         << "vdd " << formatNumber(table.vdd, 12) << "\n"
         << "body " << formatNumber(table.body, 12) << "\n"
         << "current_grid " << axisText(table.currentAxis) << "\n"
         << "charge_grid " << axisText(table.chargeAxis) << "\n"
         << "vds_grid " << formatNumber(table.deltas.step, 12) << " " << table.deltas.count << " "
         << formatNumber(table.deltas.bend, 12) << "\n"
         << "layout " << kLayout << "\n"
         << "units " << kUnits << "\n"
         << "blocks " << kBlocks << "\n"
         << "command " << table.command << "\n"
         << "binary\n";
    std::string bytes = text.str();
    for (const Block& block : blocks(table, nullptr)) {
        for (double value : *block.values) {
            unsigned char raw[8];
            uint64_t bits;
            std::memcpy(&bits, &value, 8);
            for (int k = 0; k < 8; ++k)
                raw[k] = static_cast<unsigned char>(bits >> (8 * k));
            bytes.append(reinterpret_cast<const char*>(raw), 8);
        }
    }
    writeFile(path, bytes);
}

bool sameNumber(double a, double b)
{
    return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::fabs(b));
}

namespace {

void checkCondition(const DeviceTable& table, const StressCondition& condition, const std::string& path)
{
    if (table.condition != condition.name || !sameNumber(table.temperature, condition.temperature) ||
        !sameNumber(table.vdd, condition.vdd))
        throw FlowError(path + " is a table of " + table.condition + " (" + formatNumber(table.temperature) + " C, " +
                        formatNumber(table.vdd) + " V), not of " + condition.name + " (" +
                        formatNumber(condition.temperature) + " C, " + formatNumber(condition.vdd) + " V)");
}

// Every axis must reach past both rails, so that no bias of a cell between its rails falls off the grid
void checkCoverage(const DeviceTable& table, const std::string& path)
{
    auto refuse = [&](const std::string& grid, double low, double high) {
        throw FlowError(path + ": the " + grid + " spans " + formatNumber(low) + " to " + formatNumber(high) +
                        " V, which does not reach from below 0 V to above VDD = " + formatNumber(table.vdd) + " V");
    };
    for (const auto& [grid, axis] : {std::pair{"current_grid", table.currentAxis}, std::pair{"charge_grid", table.chargeAxis}}) {
        double high = axis.start + axis.step * double(axis.count - 1);
        if (!(axis.start < 0) || !(high > table.vdd))
            refuse(grid, axis.start, high);
    }
    double widest = table.deltas.level(table.deltas.count - 1);
    if (!(widest > table.vdd))
        throw FlowError(path + ": the vds_grid ends at " + formatNumber(widest) + " V, which is not above VDD = " +
                        formatNumber(table.vdd) + " V");
}

}  // namespace

DeviceTable readDeviceTable(const std::string& path, const StressCondition& condition)
{
    std::string bytes = readFile(path);

    // Read the header lines up to "binary"
    std::map<std::string, std::string> header;
    size_t position = 0, line = 0;
    bool binary = false;
    while (position < bytes.size()) {
        size_t end = bytes.find('\n', position);
        if (end == std::string::npos)
            break;
        std::string text = bytes.substr(position, end - position);
        position = end + 1;
        ++line;
        std::string where = path + ":" + std::to_string(line);
        if (line == 1) {
            if (text != kFirstLine)
                throw FlowError(where + ": not an idle-stress device table");
            continue;
        }
        if (text == "binary") {
            binary = true;
            break;
        }
        size_t space = text.find(' ');
        std::string key = text.substr(0, space), value = space == std::string::npos ? "" : text.substr(space + 1);
        if (std::find(std::begin(kHeaderKeys), std::end(kHeaderKeys), key) == std::end(kHeaderKeys))
            throw FlowError(where + ": unknown header line '" + text + "'");
        if (header.count(key))
            throw FlowError(where + ": '" + key + "' is given twice");
        header[key] = value;
    }
    if (line == 0)
        throw FlowError(path + ": empty file, not a device table");
    if (!binary)
        throw FlowError(path + ": the header ends without its 'binary' line; the file is truncated or garbled");
    for (const char* key : kHeaderKeys)
        if (!header.count(key) || header[key].empty())
            throw FlowError(path + ": the header has no '" + key + "' line");
    if (header["layout"] != kLayout || header["units"] != kUnits || header["blocks"] != kBlocks)
        throw FlowError(path + ": the layout, units or blocks differ from this tool's; rebuild the table");

    DeviceTable table;
    table.device = header["device"];
    table.model = header["model"];
    table.polarity = header["polarity"];
    if (table.polarity != "nfet" && table.polarity != "pfet")
        throw FlowError(path + ": polarity must be nfet or pfet, not '" + table.polarity + "'");
    table.parameters = header["parameters"];
    table.condition = header["condition"];
    table.temperature = parseNumber(header["temperature"], path + " temperature");
    table.vdd = parseNumber(header["vdd"], path + " vdd");
    table.body = parseNumber(header["body"], path + " body");
    table.command = header["command"];
    table.currentAxis = parseAxis(header["current_grid"], path + " current_grid");
    table.chargeAxis = parseAxis(header["charge_grid"], path + " charge_grid");
    auto vds = splitWords(header["vds_grid"]);
    if (vds.size() != 3)
        throw FlowError(path + " vds_grid must hold a step, a count and a bend, not '" + header["vds_grid"] + "'");
    table.deltas.step = parseNumber(vds[0], path + " vds_grid step");
    double count = parseNumber(vds[1], path + " vds_grid count");
    table.deltas.bend = parseNumber(vds[2], path + " vds_grid bend");
    if (!(table.deltas.step > 0) || !(table.deltas.bend > 0) || count < 4 || count > 10000 || count != std::floor(count))
        throw FlowError(path + " vds_grid has a step of " + vds[0] + ", a count of " + vds[1] + " and a bend of " + vds[2]);
    table.deltas.count = static_cast<size_t>(count);
    checkCondition(table, condition, path);
    checkCoverage(table, path);

    // Read the blocks, which must fill the rest of the file exactly
    size_t expected = 0;
    auto list = blocks(table, &table);
    for (const Block& block : list)
        expected += block.current() ? currentCount(table) : chargeCount(table);
    size_t have = bytes.size() - position;
    if (have != expected * 8)
        throw FlowError(path + ": the blocks need " + std::to_string(expected * 8) + " bytes after the header, the file has " +
                        std::to_string(have) + "; it is truncated or garbled");
    const unsigned char* data = reinterpret_cast<const unsigned char*>(bytes.data()) + position;
    double chargeLimit = chargeBound(table);
    for (const Block& block : list) {
        size_t count = block.current() ? currentCount(table) : chargeCount(table);
        block.target->resize(count);
        for (size_t k = 0; k < count; ++k, data += 8) {
            uint64_t bits = 0;
            for (int b = 0; b < 8; ++b)
                bits |= uint64_t(data[b]) << (8 * b);
            double value;
            std::memcpy(&value, &bits, 8);
            std::string fault = impossibleValue(block, value, chargeLimit);
            if (!fault.empty())
                throw FlowError(path + ": block " + block.name + " value " + std::to_string(k) + " " + fault);
            (*block.target)[k] = value;
        }
    }
    return table;
}

namespace {

// Charge of one terminal on the normal-mode axes, its slopes from its own values
HermiteTable3 chargeTable(const DeviceTable& table, const std::vector<bool>& region, int terminal)
{
    return HermiteTable3::fromValues(table.chargeAxis, table.deltas.axis(), table.chargeAxis, table.charge[terminal],
                                     region, table.device + " charge q" + std::string(1, kTerminals[terminal]));
}

SplineTable3 currentTable(const DeviceTable& table, const std::vector<double>& values, const std::string& what)
{
    const UniformAxis& axis = table.currentAxis;
    return SplineTable3(axis, table.deltas.axis(), axis, values, table.device + " " + what);
}

}  // namespace

DeviceModel::DeviceModel(const DeviceTable& table)
    : device_(table.device),
      thermal_(thermalVoltage(table.temperature)),
      side_(drainSide(table.polarity)),
      deltas_(table.deltas),
      channel_(currentTable(table, table.channel, "channel current")),
      common_(currentTable(table, table.common, "common current")),
      gate_(currentTable(table, table.gate, "gate current")),
      charges_{chargeTable(table, reverseSide(table), kGate), chargeTable(table, reverseSide(table), kDrain),
               chargeTable(table, reverseSide(table), kSource)}
{
}

DeviceSample DeviceModel::evaluate(double vg, double vd, double vs) const
{
    // Fold the bias into normal mode: the table's drain and source are the physical ones, or swapped
    bool mirrored = side_ * (vd - vs) < 0;
    int drain = mirrored ? kSource : kDrain, source = mirrored ? kDrain : kSource;
    double delta = std::fabs(vd - vs), level = mirrored ? vd : vs;
    double u = deltas_.coordinate(delta), stretch = 1 / deltas_.slope(u);

    // Hold the drain to the grid too, because the Vds axis alone reaches further
    const UniformAxis& span = channel_.axis(0);
    double drainLevel = level + side_ * delta;
    if (drainLevel > span.end() + 1e-9 * span.step || drainLevel < span.start - 1e-9 * span.step)
        throw FlowError(device_ + ": Vd = " + formatNumber(vd, 9) + " and Vs = " + formatNumber(vs, 9) +
                        " must lie within the grid from " + formatNumber(span.start) + " to " + formatNumber(span.end()) + " V");

    // Turn a gradient on (Vg, u, Vsource) into one on (Vg, Vd, Vs)
    auto terminals = [&](const double folded[3], double out[3]) {
        double alongDelta = folded[1] * stretch;
        out[kGate] = folded[0];
        out[drain] = side_ * alongDelta;
        out[source] = folded[2] - side_ * alongDelta;
    };

    // Undo the asinh form: I = scale sinh(u), dI = scale cosh(u) du
    auto current = [&](const Sample& stored, double& value, double gradient[3]) {
        value = kCurrentScale * std::sinh(stored.value);
        double slope = kCurrentScale * std::cosh(stored.value), folded[3];
        for (int j = 0; j < 3; ++j)
            folded[j] = slope * stored.gradient[j];
        terminals(folded, gradient);
    };
    double ratio, ratioGradient[3], common, commonGradient[3], gate, gateGradient[3];
    current(channel_.evaluate(vg, u, level), ratio, ratioGradient);
    current(common_.evaluate(vg, u, level), common, commonGradient);
    current(gate_.evaluate(vg, u, level), gate, gateGradient);

    // Restore the channel part, from drain to source, by its tanh factor
    double shape = std::tanh(side_ * delta / (2 * thermal_));
    double shapeSlope = (1 - shape * shape) / (2 * thermal_);
    double channel = ratio * shape;
    double channelGradient[3];
    for (int j = 0; j < 3; ++j)
        channelGradient[j] = ratioGradient[j] * shape;
    channelGradient[drain] += ratio * shapeSlope;
    channelGradient[source] -= ratio * shapeSlope;

    // Assemble the terminal currents; the body's closes the balance
    DeviceSample sample;
    sample.current[kGate] = gate;
    sample.current[drain] = common + channel;
    sample.current[source] = common - channel;
    sample.current[kBody] = -(sample.current[kGate] + sample.current[kDrain] + sample.current[kSource]);
    for (int j = 0; j < 3; ++j) {
        sample.conductance[kGate][j] = gateGradient[j];
        sample.conductance[drain][j] = commonGradient[j] + channelGradient[j];
        sample.conductance[source][j] = commonGradient[j] - channelGradient[j];
        sample.conductance[kBody][j] =
            -(sample.conductance[kGate][j] + sample.conductance[kDrain][j] + sample.conductance[kSource][j]);
    }

    // Take the charges and their gradients, the capacitances
    const int table[3] = {kGate, drain, source};
    for (int i = 0; i < 3; ++i) {
        Sample charge = charges_[i].evaluate(vg, u, level);
        sample.charge[table[i]] = charge.value;
        terminals(charge.gradient, sample.capacitance[table[i]].data());
    }
    return sample;
}

}  // namespace idle
