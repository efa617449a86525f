// Device sweeps in ngspice
#include "devices/sweeps.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "common/error.h"
#include "common/text.h"
#include "spice/raw.h"

namespace idle {

namespace {

const char* const kTerminals = "gds";

// Limits of the charge fit: iterations by count, and the residual against the right-hand side
constexpr int kChargeIterations = 20000;
constexpr double kChargeTolerance = 1e-11;

// How far the source level at the body's rail is taken to the reverse side (V)
constexpr double kRailOffset = 1e-6;

UniformAxis axisOf(const DeviceSweepSetup& setup, double step)
{
    double low = -setup.grid.margin, high = setup.condition.vdd + setup.grid.margin;
    double intervals = (high - low) / step;
    if (!(step > 0) || std::fabs(intervals - std::round(intervals)) > 1e-6 || std::round(intervals) < 3)
        throw FlowError(setup.type.key + ": a step of " + formatNumber(step) + " V does not divide the span from " +
                        formatNumber(low) + " to " + formatNumber(high) + " V into three or more intervals");
    return {low, step, static_cast<size_t>(std::round(intervals)) + 1};
}

// Copy names: the Vds level's index and the excited terminal
std::string copyName(size_t level, char excited)
{
    return std::to_string(level) + excited;
}

std::string senseName(char terminal, const std::string& copy)
{
    return std::string("vt") + terminal + copy;
}

double body(const DeviceSweepSetup& setup)
{
    return setup.type.pfet ? setup.condition.vdd : 0.0;
}

double side(const DeviceSweepSetup& setup)
{
    return setup.type.pfet ? -1.0 : 1.0;
}

std::string parameterText(const DeviceType& type)
{
    std::string text;
    for (const auto& [key, value] : type.parameters)
        text += (text.empty() ? "" : " ") + key + "=" + value;
    return text;
}

// Vds as simulated: the first level lies just off 0, on the normal side
double simulatedDelta(const DeltaGrid& deltas, size_t level)
{
    return level == 0 ? kDeltaFloor : deltas.level(level);
}

}  // namespace

UniformAxis currentAxis(const DeviceSweepSetup& setup)
{
    return axisOf(setup, setup.grid.currentStep);
}

UniformAxis chargeAxis(const DeviceSweepSetup& setup)
{
    return axisOf(setup, setup.grid.chargeStep);
}

DeltaGrid deltaGrid(const DeviceSweepSetup& setup)
{
    const DeviceGrid& grid = setup.grid;
    if (!(grid.deltaStep > 0) || !(grid.deltaBend > 0))
        throw FlowError(setup.type.key + ": the Vds step and bend must be positive");
    DeltaGrid deltas{grid.deltaStep, 0, grid.deltaBend};
    double end = deltas.coordinate(setup.condition.vdd + 2 * grid.margin);
    deltas.count = static_cast<size_t>(std::ceil(end / grid.deltaStep - 1e-9)) + 1;
    if (deltas.count < 4)
        throw FlowError(setup.type.key + ": the Vds grid needs four or more levels");
    return deltas;
}

std::string sweepDeck(const DeviceSweepSetup& setup)
{
    UniformAxis currents = currentAxis(setup), charges = chargeAxis(setup);
    DeltaGrid deltas = deltaGrid(setup);
    std::string parameters = parameterText(setup.type);

    // Write the Vds levels, each a drain that follows the source on its normal-mode side, and three
    // copies a level, each excited at one terminal; the copy excited at the gate gives the currents
    std::ostringstream copies, currentVectors, chargeVectors;
    for (size_t level = 0; level < deltas.count; ++level) {
        copies << "Ed" << level << " e" << level << " 0 s 0 1\n"
               << "Vd" << level << " d" << level << " e" << level << " "
               << deckNumber(side(setup) * simulatedDelta(deltas, level)) << "\n";
        for (char terminal : std::string(kTerminals)) {
            std::string copy = copyName(level, terminal);
            for (char sensed : std::string(kTerminals)) {
                std::string bias = sensed == 'd' ? "d" + std::to_string(level) : std::string(1, sensed);
                copies << senseName(sensed, copy) << " t" << sensed << copy << " " << bias << " dc 0"
                       << (sensed == terminal ? " ac 1" : "") << "\n";
                if (terminal == 'g')
                    currentVectors << " i(" << senseName(sensed, copy) << ")";
                chargeVectors << " i(" << senseName(sensed, copy) << ")";
            }
            copies << "X" << copy << " td" << copy << " tg" << copy << " ts" << copy << " b " << setup.type.model << " "
                   << parameters << "\n";
        }
    }

    auto values = modelFields(setup.models);
    values.insert({{"device", setup.type.key},
                   {"condition", setup.condition.name},
                   {"body", deckNumber(body(setup))},
                   {"reverse", deckNumber(side(setup) * kRailOffset)},
                   {"copies", copies.str()},
                   {"low", deckNumber(currents.start)},
                   {"high", deckNumber(currents.end())},
                   {"current_step", deckNumber(currents.step)},
                   {"current_vectors", trim(currentVectors.str())},
                   {"charge_count", std::to_string(charges.count)},
                   {"charge_step", deckNumber(charges.step)},
                   {"frequency", deckNumber(setup.grid.frequency)},
                   {"charge_vectors", trim(chargeVectors.str())}});
    return fillTemplate(deckTemplate("device_sweeps.spice"), values);
}

std::vector<double> channelPart(const std::vector<double>& drain, const std::vector<double>& source,
                                const UniformAxis& axis, const DeltaGrid& deltas, double thermal, double side)
{
    size_t n = axis.count;
    if (drain.size() != n * n * deltas.count || source.size() != drain.size())
        throw FlowError("channel part: the currents do not fill the grid");
    std::vector<double> stored(drain.size());
    for (size_t low = 0; low < n; ++low)
        for (size_t level = 0; level < deltas.count; ++level) {
            double shape = std::tanh(side * simulatedDelta(deltas, level) / (2 * thermal));
            for (size_t g = 0; g < n; ++g) {
                size_t k = (low * deltas.count + level) * n + g;
                stored[k] = std::asinh((drain[k] - source[k]) / 2 / shape / kCurrentScale);
            }
        }
    return stored;
}

std::array<std::vector<double>, 3> integrateCharges(const std::array<std::array<std::vector<double>, 3>, 3>& slopes,
                                                    const std::array<UniformAxis, 3>& axes, const std::vector<bool>& inside,
                                                    const std::function<double(double)>& stretch)
{
    const size_t count[3] = {axes[0].count, axes[1].count, axes[2].count};
    const size_t stride[3] = {1, count[0], count[0] * count[1]};
    size_t nodes = count[0] * count[1] * count[2];
    auto at = [&](size_t x, size_t y, size_t z) { return (z * count[1] + y) * count[0] + x; };
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            if (slopes[i][j].size() != nodes || inside.size() != nodes)
                throw FlowError("charges: the capacitances do not fill the grid");

    // Fit the gate's charge, the sum of the second and third charges and their difference, which is held
    // at 0 on the first plane of the second axis
    std::array<std::vector<double>, 3> charges;
    for (int i = 0; i < 3; ++i) {
        std::array<std::vector<double>, 3> field = slopes[i];
        bool difference = i == 2;
        if (i > 0)
            for (int j = 0; j < 3; ++j)
                for (size_t k = 0; k < nodes; ++k)
                    field[j][k] = slopes[1][j][k] + (difference ? -1 : 1) * slopes[2][j][k];

        // Integrate every grid edge on its own: trapezoid less h^2/12 times the change of the slope. The
        // slope of a node takes only neighbours on its own side of the border of `inside`, so that a
        // forward junction's capacitance does not reach an edge inside.
        std::array<std::vector<double>, 3> edges;
        for (int j = 0; j < 3; ++j) {
            const std::vector<double>& c = field[j];
            size_t n = count[j], s = stride[j];
            double h = axes[j].step;
            auto usable = [&](size_t node, size_t along, long offset) {
                long index = long(along) + offset;
                return index >= 0 && index < long(n) && inside[size_t(long(node) + offset * long(s))] == inside[node];
            };
            auto slope = [&](size_t node, size_t along) {
                if (usable(node, along, -1) && usable(node, along, 1))
                    return (c[node + s] - c[node - s]) / (2 * h);
                if (usable(node, along, 1) && usable(node, along, 2))
                    return (-3 * c[node] + 4 * c[node + s] - c[node + 2 * s]) / (2 * h);
                if (usable(node, along, -1) && usable(node, along, -2))
                    return (3 * c[node] - 4 * c[node - s] + c[node - 2 * s]) / (2 * h);
                return std::nan("");
            };
            edges[j].assign(nodes, 0.0);
            for (size_t k = 0; k < nodes; ++k) {
                size_t index = (k / s) % n;
                if (index + 1 >= n)
                    continue;
                double correction = h * h / 12 * (slope(k, index) - slope(k + s, index + 1));
                edges[j][k] = h / 2 * (c[k] + c[k + s]) + (std::isfinite(correction) ? correction : 0.0);
            }
        }

        // Start from the charges integrated along the first axis, then the third, then the second; the
        // difference stays 0 on the first plane of the second axis
        std::vector<double>& charge = charges[i];
        charge.assign(nodes, 0.0);
        if (!difference) {
            for (size_t x = 1; x < count[0]; ++x)
                charge[at(x, 0, 0)] = charge[at(x - 1, 0, 0)] + edges[0][at(x - 1, 0, 0)];
            for (size_t x = 0; x < count[0]; ++x)
                for (size_t z = 1; z < count[2]; ++z)
                    charge[at(x, 0, z)] = charge[at(x, 0, z - 1)] + edges[2][at(x, 0, z - 1)];
        }
        for (size_t x = 0; x < count[0]; ++x)
            for (size_t z = 0; z < count[2]; ++z)
                for (size_t y = 1; y < count[1]; ++y)
                    charge[at(x, y, z)] = charge[at(x, y - 1, z)] + edges[1][at(x, y - 1, z)];

        // Weigh each edge's misfit r by (r / L)^2 times the volume that the edge stands for, L being its
        // length in volts, so the fit minimises the slope error per volt over the grid's volume. Per unit
        // of the plain volume: an edge along the stretched axis weighs 1 / (h^2 stretch) at its middle,
        // any other edge stretch / h^2 at its node.
        auto weight = [&](size_t k, int j) {
            double h = axes[j].step, u = axes[1].start + axes[1].step * double((k / stride[1]) % count[1]);
            if (j == 1)
                return 1 / (h * h * stretch(u + h / 2));
            return stretch(u) / (h * h);
        };

        // Fit the free nodes to the used edges in least squares, every other node held: solve the weighted
        // grid Laplacian of the free nodes against the divergence of the edges by conjugate gradients
        auto fit = [&](const std::vector<bool>& free, auto used) {
            auto edge = [&](size_t k, int j) { return (k / stride[j]) % count[j] + 1 < count[j] && used(k, k + stride[j]); };
            std::vector<double> right(nodes, 0.0), degree(nodes, 0.0);
            for (int j = 0; j < 3; ++j)
                for (size_t k = 0; k < nodes; ++k) {
                    if (!edge(k, j))
                        continue;
                    size_t next = k + stride[j];
                    double w = weight(k, j);
                    if (free[k]) {
                        right[k] -= w * (edges[j][k] - (free[next] ? 0.0 : charge[next]));
                        degree[k] += w;
                    }
                    if (free[next]) {
                        right[next] += w * (edges[j][k] + (free[k] ? 0.0 : charge[k]));
                        degree[next] += w;
                    }
                }
            for (size_t k = 0; k < nodes; ++k)
                if (!free[k] || degree[k] == 0) {
                    right[k] = 0;
                    degree[k] = 1;
                }
            struct Coupling {
                size_t a, b;
                double weight;
            };
            std::vector<Coupling> couplings;
            for (int j = 0; j < 3; ++j)
                for (size_t k = 0; k < nodes; ++k)
                    if (edge(k, j) && free[k] && free[k + stride[j]])
                        couplings.push_back({k, k + stride[j], weight(k, j)});
            auto laplacian = [&](const std::vector<double>& q, std::vector<double>& out) {
                for (size_t k = 0; k < nodes; ++k)
                    out[k] = free[k] ? degree[k] * q[k] : 0.0;
                for (const Coupling& coupling : couplings) {
                    out[coupling.a] -= coupling.weight * q[coupling.b];
                    out[coupling.b] -= coupling.weight * q[coupling.a];
                }
            };

            std::vector<double> residual(nodes), direction(nodes), product(nodes), preconditioned(nodes);
            std::vector<double> start(nodes);
            for (size_t k = 0; k < nodes; ++k)
                start[k] = free[k] ? charge[k] : 0.0;
            laplacian(start, product);
            double norm = 0, rho = 0;
            for (size_t k = 0; k < nodes; ++k) {
                residual[k] = free[k] ? right[k] - product[k] : 0.0;
                norm += right[k] * right[k];
                direction[k] = preconditioned[k] = residual[k] / degree[k];
                rho += residual[k] * preconditioned[k];
            }
            if (norm == 0 || rho == 0)
                return;
            int iteration = 0;
            for (; iteration < kChargeIterations; ++iteration) {
                laplacian(direction, product);
                double curvature = 0;
                for (size_t k = 0; k < nodes; ++k)
                    curvature += direction[k] * product[k];
                double alpha = rho / curvature, left = 0;
                for (size_t k = 0; k < nodes; ++k) {
                    charge[k] += alpha * direction[k];
                    residual[k] -= alpha * product[k];
                    left += residual[k] * residual[k];
                }
                if (left <= kChargeTolerance * kChargeTolerance * norm)
                    break;
                double next = 0;
                for (size_t k = 0; k < nodes; ++k) {
                    preconditioned[k] = residual[k] / degree[k];
                    next += residual[k] * preconditioned[k];
                }
                for (size_t k = 0; k < nodes; ++k)
                    direction[k] = preconditioned[k] + next / rho * direction[k];
                rho = next;
            }
            if (iteration == kChargeIterations)
                throw FlowError("charges: the least-squares fit did not settle in " + std::to_string(kChargeIterations) +
                                " iterations");
        };

        // Fit the nodes inside to the edges between them, so that the small error of each edge stays local
        // instead of adding up along a path, with the first corner held at 0. Then fit the nodes outside
        // to their own edges, the inside held, so that a junction biased forward out there pulls on nothing
        // inside and the charge still runs on smoothly across the border.
        std::vector<bool> first(inside), second(nodes);
        first[0] = false;
        for (size_t k = 0; k < nodes; ++k) {
            second[k] = !inside[k];
            if (difference && k / stride[1] % count[1] == 0)
                first[k] = second[k] = false;
        }
        fit(first, [&](size_t a, size_t b) { return inside[a] && inside[b]; });
        fit(second, [&](size_t a, size_t b) { return !inside[a] || !inside[b]; });
    }

    // Take the second and third charges apart again
    for (size_t k = 0; k < nodes; ++k) {
        double sum = charges[1][k], difference = charges[2][k];
        charges[1][k] = (sum + difference) / 2;
        charges[2][k] = (sum - difference) / 2;
    }
    return charges;
}

DeviceTable readSweeps(const DeviceSweepSetup& setup)
{
    UniformAxis currents = currentAxis(setup), charges = chargeAxis(setup);
    DeltaGrid deltas = deltaGrid(setup);
    size_t n = currents.count, nc = charges.count, nd = deltas.count;
    const std::string& folder = setup.folder;

    DeviceTable table;
    table.device = setup.type.key;
    table.model = setup.type.model;
    table.polarity = setup.type.pfet ? "pfet" : "nfet";
    table.parameters = parameterText(setup.type);
    table.condition = setup.condition.name;
    table.temperature = setup.condition.temperature;
    table.vdd = setup.condition.vdd;
    table.body = body(setup);
    table.command = setup.command;
    table.currentAxis = currents;
    table.chargeAxis = charges;
    table.deltas = deltas;

    // Read the DC sweep: Vg inner, Vs outer, one copy a Vds level
    std::vector<RawPlot> dc = readRawFile(folder + "/dc.raw");
    if (dc.size() != 1 || dc[0].complex || dc[0].points != n * n)
        throw FlowError(folder + "/dc.raw must hold one real plot of " + std::to_string(n * n) + " points; the run is incomplete");
    const RawPlot& sweep = dc[0];
    for (size_t point = 0; point < n * n; ++point) {
        double expected = currents.start + currents.step * double(point % n);
        if (std::fabs(sweep.at(point, 0) - expected) > 1e-9)
            throw FlowError(folder + "/dc.raw point " + std::to_string(point) + " has Vg = " +
                            formatNumber(sweep.at(point, 0), 9) + " V where the grid has " + formatNumber(expected, 9));
    }
    size_t count = n * nd * n;
    std::vector<double> gate(count), drain(count), source(count);
    for (size_t d = 0; d < nd; ++d) {
        std::string copy = copyName(d, 'g');
        size_t columns[3];
        for (int t = 0; t < 3; ++t)
            columns[t] = sweep.column("i(" + senseName(kTerminals[t], copy) + ")");
        for (size_t s = 0; s < n; ++s)
            for (size_t g = 0; g < n; ++g) {
                size_t point = s * n + g, k = (s * nd + d) * n + g;
                gate[k] = -sweep.at(point, columns[0]);
                drain[k] = -sweep.at(point, columns[1]);
                source[k] = -sweep.at(point, columns[2]);
            }
    }
    table.channel = channelPart(drain, source, currents, deltas, thermalVoltage(setup.condition.temperature), side(setup));
    table.common.resize(count);
    table.gate.resize(count);
    for (size_t k = 0; k < count; ++k) {
        table.common[k] = std::asinh((drain[k] + source[k]) / 2 / kCurrentScale);
        table.gate[k] = std::asinh(gate[k] / kCurrentScale);
    }

    // Read the AC points: Vg outer, Vs inner, three excited copies a Vds level
    std::vector<RawPlot> ac = readRawFile(folder + "/ac.raw");
    if (ac.size() != nc * nc)
        throw FlowError(folder + "/ac.raw holds " + std::to_string(ac.size()) + " AC points of " + std::to_string(nc * nc) +
                        "; the run is incomplete");
    double omega = 2 * M_PI * setup.grid.frequency;
    size_t nodes = nc * nd * nc;
    for (auto& row : table.capacitance)
        for (auto& block : row)
            block.assign(nodes, 0.0);
    for (size_t plot = 0; plot < ac.size(); ++plot) {
        const RawPlot& point = ac[plot];
        if (!point.complex || point.points != 1 ||
            std::fabs(point.at(0, point.column("frequency")) - setup.grid.frequency) > 1e-6 * setup.grid.frequency)
            throw FlowError(folder + "/ac.raw point " + std::to_string(plot + 1) + " is not one complex point at " +
                            formatNumber(setup.grid.frequency) + " Hz");
        size_t g = plot / nc, s = plot % nc;
        for (size_t d = 0; d < nd; ++d)
            for (int j = 0; j < 3; ++j) {
                std::string copy = copyName(d, kTerminals[j]);
                for (int i = 0; i < 3; ++i) {
                    size_t column = point.column("i(" + senseName(kTerminals[i], copy) + ")");
                    table.capacitance[i][j][(s * nd + d) * nc + g] = -point.imaginary[column] / omega;
                }
            }
    }

    // Integrate along Vg, u (the drain alone) and the source level (drain and source together), inside
    // the chargeRegion() first
    std::array<std::array<std::vector<double>, 3>, 3> slopes;
    for (int i = 0; i < 3; ++i) {
        slopes[i][0] = table.capacitance[i][kGate];
        slopes[i][1] = table.capacitance[i][kDrain];
        slopes[i][2] = table.capacitance[i][kDrain];
        for (size_t k = 0; k < nodes; ++k) {
            double u = deltas.step * double((k / nc) % nd);
            slopes[i][1][k] *= side(setup) * deltas.slope(u);
            slopes[i][2][k] += table.capacitance[i][kSource][k];
        }
    }
    table.charge = integrateCharges(slopes, {charges, deltas.axis(), charges}, chargeRegion(table),
                                    [&](double u) { return deltas.slope(u); });
    return table;
}

}  // namespace idle
