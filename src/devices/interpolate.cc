// Tricubic table interpolation
#include "devices/interpolate.h"

#include <algorithm>
#include <cmath>

#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

const char* const kAxisNames[3] = {"x", "y", "z"};

// Take a point this share of a step outside the grid as the nearest end, to forgive rounding of the bias
constexpr double kSlack = 1e-9;

// First-derivative weights at one node, over a window of neighbours, for unit spacing
struct Stencil {
    size_t first;
    size_t size;
    double weight[5];
};

[[noreturn]] void outside(const UniformAxis& axis, double x, const char* name)
{
    if (axis.count < 2)
        throw FlowError(std::string("axis ") + name + " has " + std::to_string(axis.count) + " points");
    throw FlowError(std::string(name) + " = " + formatNumber(x, 9) + " is outside the grid from " +
                    formatNumber(axis.start, 9) + " to " + formatNumber(axis.end(), 9));
}

void checkAxis(const UniformAxis& axis, const char* name, const std::string& table)
{
    if (axis.count < 4)
        throw FlowError(table + ": axis " + name + " has " + std::to_string(axis.count) +
                        " points, and a tricubic table needs at least 4");
    if (!(axis.step > 0) || !std::isfinite(axis.step) || !std::isfinite(axis.start))
        throw FlowError(table + ": axis " + name + " has start " + formatNumber(axis.start, 9) + " and step " +
                        formatNumber(axis.step, 9) + ", and the step must be positive");
}

void checkSamples(const UniformAxis (&axes)[3], const std::vector<double>& samples, const std::string& what)
{
    size_t expected = axes[0].count * axes[1].count * axes[2].count;
    if (samples.size() != expected)
        throw FlowError(what + " has " + std::to_string(samples.size()) + " samples, and the " +
                        std::to_string(axes[0].count) + " x " + std::to_string(axes[1].count) + " x " +
                        std::to_string(axes[2].count) + " grid needs " + std::to_string(expected));

    for (size_t index = 0; index < samples.size(); ++index) {
        if (std::isfinite(samples[index]))
            continue;
        size_t i = index % axes[0].count;
        size_t j = index / axes[0].count % axes[1].count;
        size_t k = index / axes[0].count / axes[1].count;
        throw FlowError(what + " has " + formatNumber(samples[index]) + " at node (" + std::to_string(i) + ", " +
                        std::to_string(j) + ", " + std::to_string(k) + ")");
    }
}

// Locate a point on every axis; an error names the table
void locateAll(const UniformAxis (&axes)[3], const double (&point)[3], const std::string& table, AxisPoint (&located)[3])
{
    try {
        for (int axis = 0; axis < 3; ++axis)
            located[axis] = axes[axis].locate(point[axis], kAxisNames[axis]);
    } catch (const FlowError& error) {
        throw FlowError(table + ": " + error.what());
    }
}

// Differentiate a polynomial through up to five neighbours from `low` to `high` (four on the shortest
// axes), centred where the span allows and one-sided at its ends, so a quartic (cubic) is
// differentiated exactly.
Stencil stencilWithin(size_t node, size_t low, size_t high)
{
    Stencil stencil{};
    stencil.size = std::min<size_t>(5, high - low + 1);
    stencil.first = std::min(std::max(node < 2 ? 0 : node - 2, low), high + 1 - stencil.size);

    // Take the derivative of each Lagrange basis polynomial at the node
    double at = double(node - stencil.first);
    for (size_t j = 0; j < stencil.size; ++j) {
        double weight = 0;
        if (double(j) == at) {
            for (size_t m = 0; m < stencil.size; ++m)
                if (m != j)
                    weight += 1 / (at - double(m));
        } else {
            double numerator = 1, denominator = 1;
            for (size_t m = 0; m < stencil.size; ++m) {
                if (m == j)
                    continue;
                denominator *= double(j) - double(m);
                if (double(m) != at)
                    numerator *= at - double(m);
            }
            weight = numerator / denominator;
        }
        stencil.weight[j] = weight;
    }
    return stencil;
}

Stencil stencilAt(size_t node, size_t count)
{
    return stencilWithin(node, 0, count - 1);
}

// The stencil of a node along one axis that stays on the node's side of the region's border. A side
// of a single node along the line takes the whole line.
Stencil regionStencil(const UniformAxis (&axes)[3], const std::vector<bool>& region, size_t node, int axis)
{
    const size_t stride[3] = {1, axes[0].count, axes[0].count * axes[1].count};
    size_t count = axes[axis].count, index = node / stride[axis] % count;
    if (region.empty())
        return stencilAt(index, count);
    size_t base = node - index * stride[axis];
    auto same = [&](size_t other) { return region[base + other * stride[axis]] == region[node]; };
    size_t low = index, high = index;
    while (low > 0 && same(low - 1))
        --low;
    while (high + 1 < count && same(high + 1))
        ++high;
    return high > low ? stencilWithin(index, low, high) : stencilAt(index, count);
}

// Turn the n samples of one line into its n + 2 B-spline coefficients, in place. The line holds
// n + 2 entries `stride` apart, and the samples sit in entries 1 to n.
void solveLine(double* line, size_t stride, size_t n, const Stencil& first, const Stencil& last,
               std::vector<double>& upper, std::vector<double>& right)
{
    auto sample = [&](size_t node) { return line[(node + 1) * stride]; };

    // Estimate the end slopes, in units of the step
    double startSlope = 0, endSlope = 0;
    for (size_t m = 0; m < first.size; ++m) {
        startSlope += first.weight[m] * sample(first.first + m);
        endSlope += last.weight[m] * sample(last.first + m);
    }

    // Eliminate the outer coefficients through the clamped ends and sweep forward
    upper[0] = 2.0 / 4.0;
    right[0] = (6 * sample(0) + 2 * startSlope) / 4;
    for (size_t node = 1; node < n; ++node) {
        bool end = node == n - 1;
        double lower = end ? 2 : 1;
        double pivot = 4 - lower * upper[node - 1];
        double given = end ? 6 * sample(node) - 2 * endSlope : 6 * sample(node);
        upper[node] = end ? 0 : 1 / pivot;
        right[node] = (given - lower * right[node - 1]) / pivot;
    }

    // Substitute back, then restore the outer coefficients from the end slopes
    for (size_t node = n - 1; node-- > 0;)
        right[node] -= upper[node] * right[node + 1];
    for (size_t node = 0; node < n; ++node)
        line[(node + 1) * stride] = right[node];
    line[0] = right[1] - 2 * startSlope;
    line[(n + 1) * stride] = right[n - 2] + 2 * endSlope;
}

// Uniform cubic B-spline weights of the four coefficients around a point, and of the slope
void splineWeights(double t, double scale, double (&value)[4], double (&slope)[4])
{
    double s = 1 - t;
    double t2 = t * t, t3 = t2 * t;
    value[0] = s * s * s / 6;
    value[1] = (3 * t3 - 6 * t2 + 4) / 6;
    value[2] = (-3 * t3 + 3 * t2 + 3 * t + 1) / 6;
    value[3] = t3 / 6;
    slope[0] = -0.5 * s * s * scale;
    slope[1] = (1.5 * t2 - 2 * t) * scale;
    slope[2] = (-1.5 * t2 + t + 0.5) * scale;
    slope[3] = 0.5 * t2 * scale;
}

// Cubic Hermite weights of the lower value, lower slope, upper value and upper slope, and of the slope
void hermiteWeights(double t, double step, double (&value)[4], double (&slope)[4])
{
    double t2 = t * t, t3 = t2 * t;
    value[0] = 2 * t3 - 3 * t2 + 1;
    value[1] = (t3 - 2 * t2 + t) * step;
    value[2] = -2 * t3 + 3 * t2;
    value[3] = (t3 - t2) * step;
    slope[0] = (6 * t2 - 6 * t) / step;
    slope[1] = 3 * t2 - 4 * t + 1;
    slope[2] = (-6 * t2 + 6 * t) / step;
    slope[3] = 3 * t2 - 2 * t;
}

}  // namespace

AxisPoint UniformAxis::locate(double x, const char* axis) const
{
    double position = (x - start) / step;
    double last = double(count) - 1;
    if (count < 2 || !(position >= -kSlack && position <= last + kSlack))
        outside(*this, x, axis);

    size_t interval = position <= 0 ? 0 : std::min(size_t(position), count - 2);
    double t = std::clamp(position - double(interval), 0.0, 1.0);
    return {interval, t};
}

SplineTable3::SplineTable3(const UniformAxis& x, const UniformAxis& y, const UniformAxis& z,
                           const std::vector<double>& samples, const std::string& name)
    : axes_{x, y, z}, name_(name)
{
    for (int axis = 0; axis < 3; ++axis)
        checkAxis(axes_[axis], kAxisNames[axis], name_);
    checkSamples(axes_, samples, name_);

    // Place the samples inside a grid one coefficient wider at every side
    const size_t nx = x.count, ny = y.count, nz = z.count;
    const size_t ex = nx + 2, ey = ny + 2, ez = nz + 2;
    coefficients_.assign(ex * ey * ez, 0.0);
    for (size_t k = 0; k < nz; ++k)
        for (size_t j = 0; j < ny; ++j)
            std::copy_n(&samples[(k * ny + j) * nx], nx, &coefficients_[((k + 1) * ey + j + 1) * ex + 1]);

    std::vector<double> upper(std::max({nx, ny, nz})), right(upper.size());
    auto ends = [](const UniformAxis& axis) {
        return std::make_pair(stencilAt(0, axis.count), stencilAt(axis.count - 1, axis.count));
    };

    // Solve each line along x
    auto [xFirst, xLast] = ends(x);
    for (size_t k = 1; k <= nz; ++k)
        for (size_t j = 1; j <= ny; ++j)
            solveLine(&coefficients_[(k * ey + j) * ex], 1, nx, xFirst, xLast, upper, right);

    // Solve each line along y, including the outer x coefficients
    auto [yFirst, yLast] = ends(y);
    for (size_t k = 1; k <= nz; ++k)
        for (size_t i = 0; i < ex; ++i)
            solveLine(&coefficients_[k * ey * ex + i], ex, ny, yFirst, yLast, upper, right);

    // Solve each line along z
    auto [zFirst, zLast] = ends(z);
    for (size_t j = 0; j < ey; ++j)
        for (size_t i = 0; i < ex; ++i)
            solveLine(&coefficients_[j * ex + i], ex * ey, nz, zFirst, zLast, upper, right);
}

Sample SplineTable3::evaluate(double x, double y, double z) const
{
    AxisPoint at[3];
    locateAll(axes_, {x, y, z}, name_, at);

    double value[3][4], slope[3][4];
    for (int axis = 0; axis < 3; ++axis)
        splineWeights(at[axis].t, 1 / axes_[axis].step, value[axis], slope[axis]);

    // Sum the 64 coefficients around the point, x innermost
    const size_t ex = axes_[0].count + 2, ey = axes_[1].count + 2;
    Sample sample{0, {0, 0, 0}};
    for (int c = 0; c < 4; ++c) {
        for (int b = 0; b < 4; ++b) {
            const double* row = &coefficients_[((at[2].interval + c) * ey + at[1].interval + b) * ex + at[0].interval];
            double along = 0, across = 0;
            for (int a = 0; a < 4; ++a) {
                along += value[0][a] * row[a];
                across += slope[0][a] * row[a];
            }
            double weight = value[1][b] * value[2][c];
            sample.value += along * weight;
            sample.gradient[0] += across * weight;
            sample.gradient[1] += along * slope[1][b] * value[2][c];
            sample.gradient[2] += along * value[1][b] * slope[2][c];
        }
    }
    return sample;
}

namespace {

// Check a region against its grid: empty, or one flag a node
void checkRegion(const UniformAxis (&axes)[3], const std::vector<bool>& region, const std::string& table)
{
    size_t nodes = axes[0].count * axes[1].count * axes[2].count;
    if (!region.empty() && region.size() != nodes)
        throw FlowError(table + ": the region has " + std::to_string(region.size()) + " flags, and the grid has " +
                        std::to_string(nodes) + " nodes");
}

// Differentiate a field along one axis at a node, on the node's side of the region's border
double differenceAt(const UniformAxis (&axes)[3], const std::vector<bool>& region, const std::vector<double>& field,
                    size_t node, int axis)
{
    const size_t stride[3] = {1, axes[0].count, axes[0].count * axes[1].count};
    Stencil stencil = regionStencil(axes, region, node, axis);
    const double* line = &field[node - node / stride[axis] % axes[axis].count * stride[axis]];
    double sum = 0;
    for (size_t m = 0; m < stencil.size; ++m)
        sum += stencil.weight[m] * line[(stencil.first + m) * stride[axis]];
    return sum / axes[axis].step;
}

}  // namespace

HermiteTable3::HermiteTable3(const UniformAxis& x, const UniformAxis& y, const UniformAxis& z,
                             const std::vector<double>& values, const std::vector<double>& dx,
                             const std::vector<double>& dy, const std::vector<double>& dz, const std::string& name,
                             const std::vector<bool>& region)
    : axes_{x, y, z}, name_(name)
{
    for (int axis = 0; axis < 3; ++axis)
        checkAxis(axes_[axis], kAxisNames[axis], name_);
    checkSamples(axes_, values, name_ + " values");
    checkSamples(axes_, dx, name_ + " d/dx");
    checkSamples(axes_, dy, name_ + " d/dy");
    checkSamples(axes_, dz, name_ + " d/dz");
    checkRegion(axes_, region, name_);

    // Differentiate a field along one axis, and along two axes, at a node
    size_t node = 0;
    auto along = [&](const std::vector<double>& field, int axis) {
        return differenceAt(axes_, region, field, node, axis);
    };
    const size_t stride[3] = {1, x.count, x.count * y.count};
    auto across = [&](const std::vector<double>& field, int first, int second) {
        Stencil outer = regionStencil(axes_, region, node, first);
        Stencil inner = regionStencil(axes_, region, node, second);
        const double* plane = &field[node - node / stride[first] % axes_[first].count * stride[first] -
                                     node / stride[second] % axes_[second].count * stride[second]];
        double sum = 0;
        for (size_t m = 0; m < outer.size; ++m)
            for (size_t n = 0; n < inner.size; ++n)
                sum += outer.weight[m] * inner.weight[n] *
                       plane[(outer.first + m) * stride[first] + (inner.first + n) * stride[second]];
        return sum / (axes_[first].step * axes_[second].step);
    };

    // Average the estimates of every cross derivative that the given slopes offer
    derivatives_.resize(8 * values.size());
    for (node = 0; node < values.size(); ++node) {
        double* entry = &derivatives_[8 * node];
        entry[0] = values[node];
        entry[1] = dx[node];
        entry[2] = dy[node];
        entry[3] = (along(dx, 1) + along(dy, 0)) / 2;
        entry[4] = dz[node];
        entry[5] = (along(dx, 2) + along(dz, 0)) / 2;
        entry[6] = (along(dy, 2) + along(dz, 1)) / 2;
        entry[7] = (across(dx, 1, 2) + across(dy, 0, 2) + across(dz, 0, 1)) / 3;
    }
}

HermiteTable3 HermiteTable3::fromValues(const UniformAxis& x, const UniformAxis& y, const UniformAxis& z,
                                        const std::vector<double>& values, const std::vector<bool>& region,
                                        const std::string& name)
{
    const UniformAxis axes[3] = {x, y, z};
    for (int axis = 0; axis < 3; ++axis)
        checkAxis(axes[axis], kAxisNames[axis], name);
    checkSamples(axes, values, name + " values");
    checkRegion(axes, region, name);

    // Difference the values along each axis, on each node's side of the border
    std::vector<double> slopes[3];
    for (int axis = 0; axis < 3; ++axis) {
        slopes[axis].resize(values.size());
        for (size_t node = 0; node < values.size(); ++node)
            slopes[axis][node] = differenceAt(axes, region, values, node, axis);
    }
    return HermiteTable3(x, y, z, values, slopes[0], slopes[1], slopes[2], name, region);
}

Sample HermiteTable3::evaluate(double x, double y, double z) const
{
    AxisPoint at[3];
    locateAll(axes_, {x, y, z}, name_, at);

    double value[3][4], slope[3][4];
    for (int axis = 0; axis < 3; ++axis)
        hermiteWeights(at[axis].t, axes_[axis].step, value[axis], slope[axis]);

    // Sum the eight derivatives at each of the eight corners of the cell
    const size_t nx = axes_[0].count, ny = axes_[1].count;
    Sample sample{0, {0, 0, 0}};
    for (int c = 0; c < 2; ++c) {
        for (int b = 0; b < 2; ++b) {
            for (int a = 0; a < 2; ++a) {
                const double* corner =
                    &derivatives_[8 * (((at[2].interval + c) * ny + at[1].interval + b) * nx + at[0].interval + a)];
                for (int gamma = 0; gamma < 2; ++gamma) {
                    for (int beta = 0; beta < 2; ++beta) {
                        const double* pair = corner + 2 * beta + 4 * gamma;
                        double along = value[0][2 * a] * pair[0] + value[0][2 * a + 1] * pair[1];
                        double across = slope[0][2 * a] * pair[0] + slope[0][2 * a + 1] * pair[1];
                        double wy = value[1][2 * b + beta], wz = value[2][2 * c + gamma];
                        sample.value += along * wy * wz;
                        sample.gradient[0] += across * wy * wz;
                        sample.gradient[1] += along * slope[1][2 * b + beta] * wz;
                        sample.gradient[2] += along * wy * slope[2][2 * c + gamma];
                    }
                }
            }
        }
    }
    return sample;
}

}  // namespace idle
