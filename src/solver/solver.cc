// Transient solver on the device tables
#include "solver/solver.h"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>

#include "common/error.h"
#include "common/text.h"

namespace idle {

double Waveform::at(double time) const
{
    if (corners.empty())
        throw FlowError("a waveform needs at least one corner");
    if (time <= corners.front().first)
        return corners.front().second;
    for (size_t k = 1; k < corners.size(); ++k) {
        const auto& [t1, v1] = corners[k];
        if (time <= t1) {
            const auto& [t0, v0] = corners[k - 1];
            return t1 > t0 ? v0 + (v1 - v0) * (time - t0) / (t1 - t0) : v1;
        }
    }
    return corners.back().second;
}

int Circuit::add(const std::string& name, std::unique_ptr<Waveform> wave)
{
    if (std::find(names_.begin(), names_.end(), name) != names_.end())
        throw FlowError("circuit: node " + name + " is given twice");
    int index = int(names_.size());
    names_.push_back(name);
    position_.push_back(wave ? -1 : int(free_.size()));
    if (!wave)
        free_.push_back(index);
    waves_.push_back(std::move(wave));
    return index;
}

int Circuit::addNode(const std::string& name)
{
    return add(name, nullptr);
}

int Circuit::addFixedNode(const std::string& name, const Waveform& waveform)
{
    if (waveform.corners.empty())
        throw FlowError("circuit: fixed node " + name + " has no waveform");
    for (size_t k = 1; k < waveform.corners.size(); ++k)
        if (!(waveform.corners[k].first >= waveform.corners[k - 1].first))
            throw FlowError("circuit: the waveform of " + name + " goes back in time at corner " + std::to_string(k));
    return add(name, std::make_unique<Waveform>(waveform));
}

int Circuit::node(const std::string& name) const
{
    auto found = std::find(names_.begin(), names_.end(), name);
    if (found == names_.end())
        throw FlowError("circuit: no node " + name);
    return int(found - names_.begin());
}

void Circuit::checkNode(int index, const std::string& element) const
{
    if (index < 0 || size_t(index) >= names_.size())
        throw FlowError("circuit: " + element + " names node " + std::to_string(index) + " of " +
                        std::to_string(names_.size()));
}

void Circuit::addTransistor(const std::string& name, const DeviceModel& model, int drain, int gate, int source, int body,
                            double multiplier)
{
    for (int index : {drain, gate, source, body})
        checkNode(index, name);
    if (!fixed(body))
        throw FlowError("circuit: the body of " + name + " is on " + names_[body] + ", and a body must lie on a rail");
    if (!(multiplier > 0))
        throw FlowError("circuit: " + name + " has a multiplier of " + formatNumber(multiplier));
    transistors_.push_back({name, &model, {drain, gate, source, body}, multiplier});
}

void Circuit::addCapacitor(const std::string& name, int a, int b, double farads)
{
    checkNode(a, name);
    checkNode(b, name);
    if (!(farads >= 0) || !std::isfinite(farads))
        throw FlowError("circuit: " + name + " has " + formatNumber(farads) + " F");
    capacitors_.push_back({name, a, b, farads});
}

void Circuit::addResistor(const std::string& name, int a, int b, double ohms)
{
    checkNode(a, name);
    checkNode(b, name);
    if (!(ohms > 0) || !std::isfinite(ohms))
        throw FlowError("circuit: " + name + " has " + formatNumber(ohms) + " ohm");
    resistors_.push_back({name, a, b, ohms});
}

std::vector<double> Circuit::breakpoints() const
{
    std::vector<double> times;
    for (const auto& wave : waves_)
        if (wave)
            for (const auto& corner : wave->corners)
                times.push_back(corner.first);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    return times;
}

void Circuit::fixedVoltages(double time, std::vector<double>& voltages) const
{
    voltages.resize(names_.size(), 0.0);
    for (size_t k = 0; k < names_.size(); ++k)
        if (waves_[k])
            voltages[k] = waves_[k]->at(time);
}

Circuit::Evaluation Circuit::evaluate(const std::vector<double>& voltages) const
{
    size_t n = free_.size();
    Evaluation result;
    result.charge.assign(n, 0.0);
    result.current.assign(n, 0.0);
    result.capacitance.assign(n, std::vector<double>(n, 0.0));
    result.conductance.assign(n, std::vector<double>(n, 0.0));

    // Add each transistor's terminals: table order g, d, s, b
    for (const Transistor& device : transistors_) {
        const int node[4] = {device.terminal[1], device.terminal[0], device.terminal[2], device.terminal[3]};
        DeviceSample sample = device.model->evaluate(voltages[node[kGate]], voltages[node[kDrain]], voltages[node[kSource]]);
        double m = device.multiplier;
        double bodyCharge = -(sample.charge[0] + sample.charge[1] + sample.charge[2]);
        for (int t = 0; t < 4; ++t) {
            result.largestCurrent = std::max(result.largestCurrent, std::fabs(m * sample.current[t]));
            int row = position_[node[t]];
            if (row < 0)
                continue;
            result.current[row] += m * sample.current[t];
            result.charge[row] += m * (t < 3 ? sample.charge[t] : bodyCharge);
            for (int j = 0; j < 3; ++j) {
                int column = position_[node[j]];
                if (column < 0)
                    continue;
                double capacitance = t < 3 ? sample.capacitance[t][j]
                                           : -(sample.capacitance[0][j] + sample.capacitance[1][j] + sample.capacitance[2][j]);
                result.conductance[row][column] += m * sample.conductance[t][j];
                result.capacitance[row][column] += m * capacitance;
            }
        }
    }

    // Add the linear elements
    auto stamp = [&](const TwoTerminal& element, bool resistor) {
        double difference = voltages[element.a] - voltages[element.b];
        double value = resistor ? 1 / element.value : element.value;
        int ends[2] = {position_[element.a], position_[element.b]};
        for (int side = 0; side < 2; ++side) {
            int row = ends[side];
            if (row < 0)
                continue;
            double sign = side == 0 ? 1 : -1;
            (resistor ? result.current : result.charge)[row] += sign * value * difference;
            for (int other = 0; other < 2; ++other)
                if (ends[other] >= 0)
                    (resistor ? result.conductance : result.capacitance)[row][ends[other]] += (side == other ? 1 : -1) * value;
        }
        if (resistor)
            result.largestCurrent = std::max(result.largestCurrent, std::fabs(value * difference));
    };
    for (const TwoTerminal& capacitor : capacitors_)
        stamp(capacitor, false);
    for (const TwoTerminal& resistor : resistors_)
        stamp(resistor, true);
    return result;
}

namespace {

// One implicit step from charges and currents (q0, i0) to time t over h: backward Euler (theta 1) or
// trapezoidal (theta 1/2). `voltages` holds the start and, on success, the solution. On failure `worst`
// gives the free node with the largest residual.
struct StepResult {
    bool converged = false;
    int worst = 0;
    Circuit::Evaluation evaluation;
    std::string offTables;  // why a bias could not be evaluated, when that stopped Newton
};

StepResult newtonStep(const Circuit& circuit, std::vector<double>& voltages, double time, double h, double theta,
                      const std::vector<double>& q0, const std::vector<double>& i0, const SolverLimits& limits)
{
    const std::vector<int>& free = circuit.freeNodes();
    size_t n = free.size();
    std::vector<double> trial = voltages;
    circuit.fixedVoltages(time, trial);
    StepResult result;
    Eigen::MatrixXd jacobian(n, n);
    Eigen::VectorXd residual(n);
    for (int iteration = 0; iteration < limits.newtonIterations; ++iteration) {
        // Evaluate the residual of every free node's charge balance, in amperes
        try {
            result.evaluation = circuit.evaluate(trial);
        } catch (const FlowError& error) {
            result.offTables = error.what();  // a bias off the tables counts as a failed step
            return result;
        }
        const Circuit::Evaluation& e = result.evaluation;
        double worst = 0;
        for (size_t r = 0; r < n; ++r) {
            residual[r] = (e.charge[r] - q0[r]) / h + theta * e.current[r] + (1 - theta) * i0[r];
            if (std::fabs(residual[r]) > worst) {
                worst = std::fabs(residual[r]);
                result.worst = int(r);
            }
            for (size_t c = 0; c < n; ++c)
                jacobian(r, c) = e.capacitance[r][c] / h + theta * e.conductance[r][c];
        }

        // Solve for the update, at most 0.2 V a node
        Eigen::VectorXd update = jacobian.partialPivLu().solve(-residual);
        double largest = update.cwiseAbs().maxCoeff();
        if (!std::isfinite(largest))
            return result;
        double scale = largest > 0.2 ? 0.2 / largest : 1.0;
        for (size_t r = 0; r < n; ++r)
            trial[free[r]] += scale * update[r];
        double allowed = limits.currentTolerance + 1e-6 * e.largestCurrent;
        if (largest <= limits.updateTolerance && worst <= allowed) {
            try {
                result.evaluation = circuit.evaluate(trial);
            } catch (const FlowError& error) {
                result.offTables = error.what();
                return result;
            }
            voltages = trial;
            result.converged = true;
            return result;
        }
    }
    return result;
}

[[noreturn]] void failAt(const Circuit& circuit, double time, int worst, const std::string& why)
{
    throw FlowError("solver: " + why + " at t = " + formatNumber(time * 1e9, 9) + " ns, node " +
                    circuit.nodeName(circuit.freeNodes().at(size_t(worst))));
}

// The third divided difference of four (time, value) pairs
double thirdDifference(const double (&t)[4], const double (&q)[4])
{
    double d1[3], d2[2];
    for (int k = 0; k < 3; ++k)
        d1[k] = (q[k + 1] - q[k]) / (t[k + 1] - t[k]);
    for (int k = 0; k < 2; ++k)
        d2[k] = (d1[k + 1] - d1[k]) / (t[k + 2] - t[k]);
    return (d2[1] - d2[0]) / (t[3] - t[0]);
}

}  // namespace

std::vector<double> settle(const Circuit& circuit, const SolverLimits& limits)
{
    // Start every free node midway between the lowest and highest fixed voltage
    std::vector<double> voltages;
    circuit.fixedVoltages(0, voltages);
    double low = 0, high = 0;
    bool any = false;
    for (size_t k = 0; k < circuit.nodeCount(); ++k)
        if (circuit.fixed(int(k))) {
            low = any ? std::min(low, voltages[k]) : voltages[k];
            high = any ? std::max(high, voltages[k]) : voltages[k];
            any = true;
        }
    for (int node : circuit.freeNodes())
        voltages[node] = (low + high) / 2;
    if (circuit.freeNodes().empty())
        return voltages;

    // Step backward Euler with growing steps until no node moves 1 uV at the longest step
    Circuit::Evaluation start = circuit.evaluate(voltages);
    std::vector<double> q0 = start.charge, none(q0.size(), 0.0);
    double h = limits.firstStep;
    int worst = 0;
    for (int step = 0; step < limits.settlingSteps; ++step) {
        std::vector<double> next = voltages;
        StepResult result = newtonStep(circuit, next, 0, h, 1.0, q0, none, limits);
        if (!result.converged) {
            worst = result.worst;
            h /= 2;
            continue;
        }
        double moved = 0;
        for (int node : circuit.freeNodes())
            moved = std::max(moved, std::fabs(next[node] - voltages[node]));
        voltages = next;
        q0 = result.evaluation.charge;
        if (h >= limits.lastStep && moved < limits.updateTolerance)
            return voltages;
        h = std::min(2 * h, limits.lastStep);
    }
    failAt(circuit, 0, worst, "the start did not settle in " + std::to_string(limits.settlingSteps) + " steps");
}

std::vector<SolverPoint> simulate(const Circuit& circuit, double end, const SolverLimits& limits,
                                  const std::vector<double>& start)
{
    if (!start.empty() && start.size() != circuit.nodeCount())
        throw FlowError("solver: the start holds " + std::to_string(start.size()) + " voltages for " +
                        std::to_string(circuit.nodeCount()) + " nodes");
    std::vector<double> voltages = start.empty() ? settle(circuit, limits) : start;
    circuit.fixedVoltages(0, voltages);
    std::vector<SolverPoint> points = {{0.0, voltages}};
    if (circuit.freeNodes().empty() || !(end > 0))
        return points;
    size_t n = circuit.freeNodes().size();

    // Every breakpoint after the start, and the end
    std::vector<double> breakpoints;
    for (double time : circuit.breakpoints())
        if (time > 0 && time < end)
            breakpoints.push_back(time);
    breakpoints.push_back(end);

    Circuit::Evaluation state = circuit.evaluate(voltages);
    std::vector<std::pair<double, std::vector<double>>> history = {{0.0, state.charge}};
    double time = 0, h = limits.settledStep;
    bool afterBreakpoint = true, capped = true;
    size_t next = 0;
    while (time < end) {
        while (breakpoints[next] <= time * (1 + 1e-12) + 1e-24)
            ++next;
        double target = breakpoints[next];
        if (capped)
            h = std::min(h, limits.settledStep);
        bool landing = time + h >= target - limits.smallestStep;
        double step = landing ? target - time : h;

        // Take the step, halving it until Newton converges and the truncation error is within bounds
        int halvings = 0;
        std::vector<double> solution;
        StepResult result;
        double growth = 2;
        for (;;) {
            solution = voltages;
            double theta = afterBreakpoint ? 1.0 : 0.5;
            result = newtonStep(circuit, solution, time + step, step, theta, state.charge, state.current, limits);
            bool accepted = result.converged;
            if (accepted && !afterBreakpoint && history.size() >= 3) {
                // Estimate the trapezoidal error h^3 / 12 q''' of every node's charge, in volts
                double worstError = 0;
                size_t last = history.size();
                double t[4] = {history[last - 3].first, history[last - 2].first, history[last - 1].first, time + step};
                for (size_t r = 0; r < n; ++r) {
                    double q[4] = {history[last - 3].second[r], history[last - 2].second[r], history[last - 1].second[r],
                                   result.evaluation.charge[r]};
                    double third = 6 * thirdDifference(t, q);
                    double capacitance = std::max(std::fabs(result.evaluation.capacitance[r][r]), 1e-18);
                    worstError = std::max(worstError, step * step * step / 12 * std::fabs(third) / capacitance);
                }
                double ratio = worstError > 0 ? limits.truncationTolerance / worstError : 8.0;
                growth = std::clamp(0.9 * std::cbrt(ratio), 0.25, 2.0);
                // Shorten a step whose error is too large, unless it is as short as a step may be
                if (worstError > limits.truncationTolerance && step * growth >= limits.smallestStep) {
                    step *= growth;
                    landing = false;
                    continue;
                }
            }
            if (accepted)
                break;
            if (++halvings > limits.halvings)
                failAt(circuit, time + step, result.worst,
                       "the step did not converge after " + std::to_string(limits.halvings) + " halvings" +
                           (result.offTables.empty() ? "" : " (" + result.offTables + ")"));
            step *= 0.5;
            landing = false;
        }

        // Accept the point
        double moved = 0;
        for (int node : circuit.freeNodes())
            moved = std::max(moved, std::fabs(solution[node] - voltages[node]));
        time = landing ? target : time + step;
        voltages = solution;
        state = result.evaluation;
        points.push_back({time, voltages});
        if (landing && time < end) {
            // A ramp corner: restart with backward Euler and the 1 ps cap
            afterBreakpoint = true;
            capped = true;
            history.clear();
            h = limits.settledStep;
        } else {
            afterBreakpoint = false;
            if (capped && moved / step < limits.settledSlope)
                capped = false;
            h = std::max(step * growth, limits.smallestStep);
        }
        history.push_back({time, state.charge});
        if (history.size() > 3)
            history.erase(history.begin());
    }
    return points;
}

Circuit cellCircuit(const CellNetlist& cell, const std::map<std::string, DeviceModel>& models,
                    const std::map<std::string, Waveform>& inputs, double vdd, double load)
{
    Circuit circuit;

    // Fix the rails and the inputs, then add every other net as a free node
    for (const auto& [rail, level] : {std::pair{"VPWR", vdd}, std::pair{"VPB", vdd}, std::pair{"VGND", 0.0},
                                      std::pair{"VNB", 0.0}}) {
        auto wave = inputs.find(rail);
        circuit.addFixedNode(rail, wave == inputs.end() ? Waveform{{{0.0, level}}} : wave->second);
    }
    for (const std::string& pin : cell.inputPins()) {
        auto wave = inputs.find(pin);
        if (wave == inputs.end())
            throw FlowError(cell.name + ": input " + pin + " has no waveform");
        circuit.addFixedNode(pin, wave->second);
    }
    auto nodeOf = [&](const std::string& net) {
        try {
            return circuit.node(net);
        } catch (const FlowError&) {
            return circuit.addNode(net);
        }
    };

    // Add every transistor on its device type's model, then the loads
    for (const Transistor& device : cell.transistors) {
        auto model = models.find(device.deviceType);
        if (model == models.end())
            throw FlowError(cell.name + ": " + device.name + " needs the table of " + device.deviceType);
        circuit.addTransistor(device.name, model->second, nodeOf(device.drain), nodeOf(device.gate), nodeOf(device.source),
                              nodeOf(device.body), device.multiplier);
    }
    for (const std::string& pin : cell.outputPins())
        circuit.addCapacitor("Cload_" + pin, nodeOf(pin), circuit.node("VGND"), load);
    return circuit;
}

}  // namespace idle
