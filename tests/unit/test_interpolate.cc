// Tricubic table tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <string>
#include <vector>

#include "common/error.h"
#include "devices/interpolate.h"
#include "support.h"

using namespace idle::support;

namespace {

struct Exact {
    double value, dx, dy, dz;
};
using Function = std::function<Exact(double, double, double)>;

struct Grid {
    idle::UniformAxis x, y, z;
};

// Unequal counts, starts and steps, so a swapped axis or a transposed storage order shows
const Grid kGrid = {{-0.3, 0.1, 9}, {0.2, 0.15, 7}, {-1.0, 0.25, 6}};

struct Point {
    const char* label;
    double x, y, z;
};

double node(const idle::UniformAxis& axis, double index)
{
    return axis.start + axis.step * index;
}

struct Fields {
    std::vector<double> value, dx, dy, dz;
};

// Sample a function at every node, x fastest
Fields sampled(const Grid& grid, const Function& function)
{
    Fields fields;
    for (size_t k = 0; k < grid.z.count; ++k)
        for (size_t j = 0; j < grid.y.count; ++j)
            for (size_t i = 0; i < grid.x.count; ++i) {
                Exact exact = function(node(grid.x, i), node(grid.y, j), node(grid.z, k));
                fields.value.push_back(exact.value);
                fields.dx.push_back(exact.dx);
                fields.dy.push_back(exact.dy);
                fields.dz.push_back(exact.dz);
            }
    return fields;
}

idle::SplineTable3 splineOf(const Grid& grid, const Function& function)
{
    return idle::SplineTable3(grid.x, grid.y, grid.z, sampled(grid, function).value, "test spline");
}

idle::HermiteTable3 hermiteOf(const Grid& grid, const Function& function)
{
    Fields fields = sampled(grid, function);
    return idle::HermiteTable3(grid.x, grid.y, grid.z, fields.value, fields.dx, fields.dy, fields.dz, "test charge");
}

// Every term of a trilinear blend plus a smooth non-polynomial term
const double kTerms[8] = {1, 2, 3, 5, 7, 11, 13, 17};

double term(int which, double x, double y, double z)
{
    const double products[8] = {1, x, y, z, x * y, x * z, y * z, x * y * z};
    return kTerms[which] * products[which];
}

Exact blend(double x, double y, double z)
{
    double phase = x + 2 * y - z;
    double value = 0.5 * std::sin(phase);
    for (int which = 0; which < 8; ++which)
        value += term(which, x, y, z);
    return {value, 2 + 7 * y + 11 * z + 17 * y * z + 0.5 * std::cos(phase),
            3 + 7 * x + 13 * z + 17 * x * z + std::cos(phase), 5 + 11 * x + 13 * y + 17 * x * y - 0.5 * std::cos(phase)};
}

// A full tricubic with 64 unequal coefficients
double coefficient(int p, int q, int r)
{
    return double((p * 16 + q * 4 + r) * 37 % 19 - 9) / 7;
}

Exact tricubic(double x, double y, double z)
{
    Exact exact{0, 0, 0, 0};
    for (int p = 0; p < 4; ++p)
        for (int q = 0; q < 4; ++q)
            for (int r = 0; r < 4; ++r) {
                double a = coefficient(p, q, r);
                double px = std::pow(x, p), py = std::pow(y, q), pz = std::pow(z, r);
                exact.value += a * px * py * pz;
                exact.dx += p ? a * p * std::pow(x, p - 1) * py * pz : 0;
                exact.dy += q ? a * q * px * std::pow(y, q - 1) * pz : 0;
                exact.dz += r ? a * r * px * py * std::pow(z, r - 1) : 0;
            }
    return exact;
}

// Points off the grid in every axis, in the last interval of every axis and at the ends
const std::vector<Point> kPoints = {
    {"inside", node(kGrid.x, 2.37), node(kGrid.y, 3.61), node(kGrid.z, 1.23)},
    {"last interval", node(kGrid.x, 7.71), node(kGrid.y, 5.42), node(kGrid.z, 4.55)},
    {"last grid value", kGrid.x.end(), kGrid.y.end(), kGrid.z.end()},
    {"first grid value", kGrid.x.start, kGrid.y.start, kGrid.z.start},
    {"last x", kGrid.x.end(), node(kGrid.y, 1.83), node(kGrid.z, 3.29)},
    {"last y", node(kGrid.x, 0.46), kGrid.y.end(), node(kGrid.z, 2.67)},
    {"last z", node(kGrid.x, 5.18), node(kGrid.y, 0.74), kGrid.z.end()},
};

// Compare a sample with the function at every point
void expectClose(const char* test, const std::function<idle::Sample(double, double, double)>& evaluate,
                 const Function& function, const std::vector<Point>& points, double valueTolerance,
                 double gradientTolerance)
{
    for (const Point& point : points) {
        idle::Sample sample = evaluate(point.x, point.y, point.z);
        Exact exact = function(point.x, point.y, point.z);
        double exactGradient[3] = {exact.dx, exact.dy, exact.dz};
        double worst = 0;
        for (int axis = 0; axis < 3; ++axis)
            worst = std::max(worst, std::fabs(sample.gradient[axis] - exactGradient[axis]));
        std::printf("%s: %s (%g, %g, %g) value error %.3g, gradient error %.3g\n", test, point.label, point.x, point.y,
                    point.z, sample.value - exact.value, worst);
        EXPECT_NEAR(sample.value, exact.value, valueTolerance) << point.label;
        for (int axis = 0; axis < 3; ++axis)
            EXPECT_NEAR(sample.gradient[axis], exactGradient[axis], gradientTolerance) << point.label << " axis " << axis;
    }
}

// The blend has a sine term of amplitude 0.5 and wave number up to 2, so on the steps of kGrid both
// tables stay within about 1e-4 of the value and 2e-3 of the slope. Every term of the blend moves
// the value at some point by more than 20 times the value tolerance (checked below), so a doubled
// coefficient or a swapped axis fails.
constexpr double kBlendValue = 1e-3;
constexpr double kBlendSlope = 1e-2;

void expectTermsVisible()
{
    for (int which = 0; which < 8; ++which) {
        double largest = 0;
        for (const Point& point : kPoints)
            largest = std::max(largest, std::fabs(term(which, point.x, point.y, point.z)));
        EXPECT_GT(largest, 20 * kBlendValue) << "term " << which;
    }
}

void expectCornersDiffer()
{
    std::vector<double> corners;
    for (double z : {kGrid.z.start, kGrid.z.end()})
        for (double y : {kGrid.y.start, kGrid.y.end()})
            for (double x : {kGrid.x.start, kGrid.x.end()})
                corners.push_back(blend(x, y, z).value);
    for (size_t one = 0; one < corners.size(); ++one)
        for (size_t other = one + 1; other < corners.size(); ++other)
            EXPECT_GT(std::fabs(corners[one] - corners[other]), 0.1) << "corners " << one << " and " << other;
}

// Compare the gradient with central differences of the table itself
template <typename Table>
void expectGradientMatchesDifferences(const char* test, const Table& table)
{
    const double delta = 1e-6;
    const Point points[] = {kPoints[0], kPoints[1],
                            {"first interval", node(kGrid.x, 0.29), node(kGrid.y, 0.66), node(kGrid.z, 0.12)}};
    for (const Point& point : points) {
        double at[3] = {point.x, point.y, point.z};
        idle::Sample sample = table.evaluate(at[0], at[1], at[2]);
        for (int axis = 0; axis < 3; ++axis) {
            double high[3] = {at[0], at[1], at[2]}, low[3] = {at[0], at[1], at[2]};
            high[axis] += delta;
            low[axis] -= delta;
            double difference = (table.evaluate(high[0], high[1], high[2]).value -
                                 table.evaluate(low[0], low[1], low[2]).value) /
                                (2 * delta);
            std::printf("%s: %s axis %d gradient %.9g, central difference %.9g\n", test, point.label, axis,
                        sample.gradient[axis], difference);
            EXPECT_NEAR(sample.gradient[axis], difference, 1e-6 * (1 + std::fabs(difference)));
        }
    }
}

// Step across an interior grid plane of each axis and compare both sides
template <typename Table>
void expectContinuousAcrossPlanes(const char* test, const Table& table)
{
    const double planes[3] = {node(kGrid.x, 4), node(kGrid.y, 3), node(kGrid.z, 2)};
    const char* names[3] = {"x", "y", "z"};
    for (int axis = 0; axis < 3; ++axis) {
        double below[3] = {node(kGrid.x, 4.37), node(kGrid.y, 2.71), node(kGrid.z, 1.58)};
        double above[3] = {below[0], below[1], below[2]};
        below[axis] = planes[axis] - 0.5e-9;
        above[axis] = planes[axis] + 0.5e-9;
        idle::Sample lower = table.evaluate(below[0], below[1], below[2]);
        idle::Sample upper = table.evaluate(above[0], above[1], above[2]);
        double jump = 0;
        for (int component = 0; component < 3; ++component)
            jump = std::max(jump, std::fabs(upper.gradient[component] - lower.gradient[component]));
        std::printf("%s: plane %s = %g, value jump %.3g, largest gradient jump %.3g\n", test, names[axis],
                    planes[axis], upper.value - lower.value, jump);
        double rise = lower.gradient[axis] * (above[axis] - below[axis]);
        EXPECT_NEAR(upper.value - lower.value, rise, 1e-12) << "axis " << axis;
        for (int component = 0; component < 3; ++component)
            EXPECT_NEAR(upper.gradient[component], lower.gradient[component], 1e-6) << "axis " << axis;
    }
}

// Check that a point just outside each end of each axis throws, and one just inside does not
template <typename Table>
void expectGridLimits(const char* test, const Table& table, const std::string& name)
{
    const idle::UniformAxis axes[3] = {kGrid.x, kGrid.y, kGrid.z};
    const char* names[3] = {"x", "y", "z"};
    for (int axis = 0; axis < 3; ++axis) {
        const idle::UniformAxis& grid = axes[axis];
        double outside = (1e-9 + 1e-6) * grid.step;
        struct Case {
            const char* label;
            double at;
            bool fails;
        };
        const Case cases[] = {
            {"below start", grid.start - outside, true},
            {"above end", grid.end() + outside, true},
            {"within the slack below start", grid.start - 0.5e-9 * grid.step, false},
            {"within the slack above end", grid.end() + 0.5e-9 * grid.step, false},
            {"a millionth of a step inside start", grid.start + 1e-6 * grid.step, false},
            {"a millionth of a step inside end", grid.end() - 1e-6 * grid.step, false},
            {"not a number", std::numeric_limits<double>::quiet_NaN(), true},
        };
        for (const Case& item : cases) {
            double at[3] = {kPoints[0].x, kPoints[0].y, kPoints[0].z};
            at[axis] = item.at;
            std::printf("%s: %s %s\n", test, names[axis], item.label);
            std::string text = failureText([&] { table.evaluate(at[0], at[1], at[2]); });
            if (!item.fails) {
                EXPECT_EQ(text, "");
                continue;
            }
            EXPECT_NE(text, "");
            for (const std::string& part : {name, std::string(names[axis]) + " = ", idle::formatNumber(grid.start, 9),
                                            idle::formatNumber(grid.end(), 9)})
                EXPECT_NE(text.find(part), std::string::npos) << text << " lacks " << part;
            if (!std::isnan(item.at)) {
                EXPECT_NE(text.find(idle::formatNumber(item.at, 9)), std::string::npos) << text;
            }
        }
    }
}

// A linear function whose slopes differ on every axis
Exact slopes(double x, double y, double z)
{
    return {1 + 2 * x + 30 * y + 500 * z, 2, 30, 500};
}

// Evaluate at unequal node indices, where a transposed table reads other samples
template <typename Table>
void expectStorageOrder(const char* test, const Table& table, const Grid& grid)
{
    const size_t indices[][3] = {{3, 1, 5}, {1, 5, 3}, {4, 0, 2}, {0, 4, 6}};
    for (const auto& index : indices) {
        double x = node(grid.x, index[0]), y = node(grid.y, index[1]), z = node(grid.z, index[2]);
        idle::Sample sample = table.evaluate(x, y, z);
        std::printf("%s: node (%zu, %zu, %zu) value %.9g, expected %.9g\n", test, index[0], index[1], index[2],
                    sample.value, slopes(x, y, z).value);
        EXPECT_NEAR(sample.value, slopes(x, y, z).value, 1e-9);
        EXPECT_NEAR(sample.gradient[0], 2, 1e-9);
        EXPECT_NEAR(sample.gradient[1], 30, 1e-9);
        EXPECT_NEAR(sample.gradient[2], 500, 1e-9);
    }
}

// Unequal counts and steps, each axis of its own length
const Grid kStorageGrid = {{0.1, 0.2, 5}, {-0.5, 0.3, 6}, {1.0, 0.05, 7}};

// Softplus of width 0.045 in one variable, as a charge against a gate bias, on a 0.05 step grid
constexpr double kWidth = 0.045;
const Grid kSharpGrid = {{0, 0.05, 21}, {0, 0.05, 21}, {0, 0.05, 21}};

double softplus(double u)
{
    return u > 30 ? u : std::log1p(std::exp(u));
}

double logistic(double u)
{
    return 1 / (1 + std::exp(-u));
}

Exact sharpAlongX(double x, double, double)
{
    double u = (x - 0.5) / kWidth;
    return {softplus(u), logistic(u) / kWidth, 0, 0};
}

// The same step tilted across all three axes, so the cross derivatives matter
const double kTilt[3] = {1, 0.3, -0.2};

Exact sharpTilted(double x, double y, double z)
{
    double u = (kTilt[0] * (x - 0.5) + kTilt[1] * (y - 0.5) + kTilt[2] * (z - 0.5)) / kWidth;
    double slope = logistic(u) / kWidth;
    return {softplus(u), kTilt[0] * slope, kTilt[1] * slope, kTilt[2] * slope};
}

// Largest gradient error over a sweep, as a share of the peak gradient magnitude
template <typename Table>
double gradientError(const Table& table, const Function& function, const std::vector<Point>& points, double peak)
{
    double worst = 0;
    for (const Point& point : points) {
        idle::Sample sample = table.evaluate(point.x, point.y, point.z);
        Exact exact = function(point.x, point.y, point.z);
        double error = std::hypot(sample.gradient[0] - exact.dx, sample.gradient[1] - exact.dy,
                                  sample.gradient[2] - exact.dz);
        worst = std::max(worst, error);
    }
    return worst / peak;
}

}  // namespace

TEST(UniformAxis, LocatesIntervalsAndEnds)
{
    const idle::UniformAxis axis{0.5, 0.25, 5};
    struct Case {
        const char* label;
        double x;
        size_t interval;
        double t;
    };
    const Case cases[] = {
        {"start", 0.5, 0, 0},
        {"inside the second interval", 0.8, 1, 0.2},
        {"interior grid value", 1.0, 2, 0},
        {"last interval", 1.4375, 3, 0.75},
        {"last grid value", 1.5, 3, 1},
        {"within the slack above end", 1.5 + 0.5e-9 * 0.25, 3, 1},
        {"within the slack below start", 0.5 - 0.5e-9 * 0.25, 0, 0},
    };
    for (const Case& item : cases) {
        idle::AxisPoint point = axis.locate(item.x, "vgs");
        std::printf("UniformAxis.LocatesIntervalsAndEnds: %s %.12g in interval %zu at t = %.12g\n", item.label, item.x,
                    point.interval, point.t);
        EXPECT_EQ(point.interval, item.interval) << item.label;
        EXPECT_NEAR(point.t, item.t, 1e-12) << item.label;
    }
}

TEST(UniformAxis, RefusesPointsOutsideTheGrid)
{
    const idle::UniformAxis axis{0.5, 0.25, 5};
    const double beyond = (1e-9 + 1e-6) * 0.25;
    for (double x : {0.5 - beyond, 1.5 + beyond, std::numeric_limits<double>::quiet_NaN(),
                     std::numeric_limits<double>::infinity()}) {
        std::printf("UniformAxis.RefusesPointsOutsideTheGrid: vds = %.12g\n", x);
        expectFailure([&] { axis.locate(x, "vds"); }, {"vds = ", "from 0.5 to 1.5"});
    }

    std::printf("UniformAxis.RefusesPointsOutsideTheGrid: an axis of one point\n");
    expectFailure([&] { idle::UniformAxis{0.5, 0.25, 1}.locate(0.5, "vbs"); }, {"vbs", "1 points"});
}

TEST(SplineTable, FollowsABlendWithUnequalCorners)
{
    std::printf("SplineTable.FollowsABlendWithUnequalCorners: corners differ and every term is visible\n");
    expectCornersDiffer();
    expectTermsVisible();

    idle::SplineTable3 table = splineOf(kGrid, blend);
    expectClose("SplineTable.FollowsABlendWithUnequalCorners",
                [&](double x, double y, double z) { return table.evaluate(x, y, z); }, blend, kPoints, kBlendValue,
                kBlendSlope);
}

TEST(SplineTable, PassesThroughEverySample)
{
    idle::SplineTable3 table = splineOf(kGrid, blend);
    double worst = 0;
    for (size_t k = 0; k < kGrid.z.count; ++k)
        for (size_t j = 0; j < kGrid.y.count; ++j)
            for (size_t i = 0; i < kGrid.x.count; ++i) {
                double x = node(kGrid.x, i), y = node(kGrid.y, j), z = node(kGrid.z, k);
                worst = std::max(worst, std::fabs(table.evaluate(x, y, z).value - blend(x, y, z).value));
            }
    std::printf("SplineTable.PassesThroughEverySample: largest error at a node %.3g\n", worst);
    EXPECT_LT(worst, 1e-12);
}

TEST(SplineTable, ReproducesATricubic)
{
    idle::SplineTable3 table = splineOf(kGrid, tricubic);
    expectClose("SplineTable.ReproducesATricubic",
                [&](double x, double y, double z) { return table.evaluate(x, y, z); }, tricubic, kPoints, 1e-10, 1e-9);
}

TEST(SplineTable, GradientMatchesDifferences)
{
    expectGradientMatchesDifferences("SplineTable.GradientMatchesDifferences", splineOf(kGrid, blend));
}

TEST(SplineTable, GradientIsContinuousAcrossPlanes)
{
    expectContinuousAcrossPlanes("SplineTable.GradientIsContinuousAcrossPlanes", splineOf(kGrid, blend));
}

TEST(SplineTable, KeepsTheStorageOrderOfUnequalAxes)
{
    expectStorageOrder("SplineTable.KeepsTheStorageOrderOfUnequalAxes", splineOf(kStorageGrid, slopes), kStorageGrid);
}

TEST(SplineTable, RefusesPointsOutsideTheGrid)
{
    expectGridLimits("SplineTable.RefusesPointsOutsideTheGrid", splineOf(kGrid, blend), "test spline");
}

TEST(SplineTable, RefusesBadSamplesAndAxes)
{
    std::vector<double> samples = sampled(kGrid, blend).value;
    const size_t nodes = samples.size();

    std::printf("SplineTable.RefusesBadSamplesAndAxes: one sample short and one too many\n");
    for (size_t count : {nodes - 1, nodes + 1}) {
        std::vector<double> wrong(count, 1.0);
        expectFailure([&] { idle::SplineTable3(kGrid.x, kGrid.y, kGrid.z, wrong, "short spline"); },
                      {"short spline", std::to_string(count) + " samples", "9 x 7 x 6", std::to_string(nodes)});
    }

    std::printf("SplineTable.RefusesBadSamplesAndAxes: NaN and infinite samples\n");
    for (double bad : {std::numeric_limits<double>::quiet_NaN(), -std::numeric_limits<double>::infinity()}) {
        std::vector<double> broken = samples;
        broken[(4 * 7 + 2) * 9 + 5] = bad;
        expectFailure([&] { idle::SplineTable3(kGrid.x, kGrid.y, kGrid.z, broken, "broken spline"); },
                      {"broken spline", "(5, 2, 4)"});
    }

    std::printf("SplineTable.RefusesBadSamplesAndAxes: three points, zero and negative steps on each axis\n");
    const char* names[3] = {"x", "y", "z"};
    for (int axis = 0; axis < 3; ++axis) {
        for (const idle::UniformAxis& bad :
             {idle::UniformAxis{0, 0.1, 3}, idle::UniformAxis{0, 0, 4}, idle::UniformAxis{0, -0.1, 4}}) {
            idle::UniformAxis axes[3] = {{0, 0.1, 4}, {0, 0.1, 4}, {0, 0.1, 4}};
            axes[axis] = bad;
            std::vector<double> flat(axes[0].count * axes[1].count * axes[2].count, 1.0);
            expectFailure([&] { idle::SplineTable3(axes[0], axes[1], axes[2], flat, "flat spline"); },
                          {"flat spline", std::string("axis ") + names[axis]});
        }
    }
}

TEST(SplineTable, TakesTheSmallestGrid)
{
    const Grid smallest = {{0, 0.5, 4}, {1, 0.25, 4}, {-1, 0.4, 4}};
    idle::SplineTable3 table = splineOf(smallest, tricubic);
    std::vector<Point> points = {{"inside", 0.37, 1.41, -0.55}, {"last grid value", 1.5, 1.75, 0.2}};
    expectClose("SplineTable.TakesTheSmallestGrid",
                [&](double x, double y, double z) { return table.evaluate(x, y, z); }, tricubic, points, 1e-10, 1e-9);
}

TEST(HermiteTable, FollowsABlendWithUnequalCorners)
{
    std::printf("HermiteTable.FollowsABlendWithUnequalCorners: corners differ and every term is visible\n");
    expectCornersDiffer();
    expectTermsVisible();

    idle::HermiteTable3 table = hermiteOf(kGrid, blend);
    expectClose("HermiteTable.FollowsABlendWithUnequalCorners",
                [&](double x, double y, double z) { return table.evaluate(x, y, z); }, blend, kPoints, kBlendValue,
                kBlendSlope);
}

TEST(HermiteTable, MatchesValueAndGradientAtEveryNode)
{
    idle::HermiteTable3 table = hermiteOf(kGrid, blend);
    double worst = 0;
    for (size_t k = 0; k < kGrid.z.count; ++k)
        for (size_t j = 0; j < kGrid.y.count; ++j)
            for (size_t i = 0; i < kGrid.x.count; ++i) {
                double x = node(kGrid.x, i), y = node(kGrid.y, j), z = node(kGrid.z, k);
                idle::Sample sample = table.evaluate(x, y, z);
                Exact exact = blend(x, y, z);
                worst = std::max({worst, std::fabs(sample.value - exact.value), std::fabs(sample.gradient[0] - exact.dx),
                                  std::fabs(sample.gradient[1] - exact.dy), std::fabs(sample.gradient[2] - exact.dz)});
            }
    std::printf("HermiteTable.MatchesValueAndGradientAtEveryNode: largest error at a node %.3g\n", worst);
    EXPECT_LT(worst, 1e-12);
}

TEST(HermiteTable, ReproducesATricubic)
{
    idle::HermiteTable3 table = hermiteOf(kGrid, tricubic);
    expectClose("HermiteTable.ReproducesATricubic",
                [&](double x, double y, double z) { return table.evaluate(x, y, z); }, tricubic, kPoints, 1e-10, 1e-9);
}

TEST(HermiteTable, GradientMatchesDifferences)
{
    expectGradientMatchesDifferences("HermiteTable.GradientMatchesDifferences", hermiteOf(kGrid, blend));
}

TEST(HermiteTable, GradientIsContinuousAcrossPlanes)
{
    expectContinuousAcrossPlanes("HermiteTable.GradientIsContinuousAcrossPlanes", hermiteOf(kGrid, blend));
}

TEST(HermiteTable, KeepsTheStorageOrderOfUnequalAxes)
{
    expectStorageOrder("HermiteTable.KeepsTheStorageOrderOfUnequalAxes", hermiteOf(kStorageGrid, slopes),
                       kStorageGrid);
}

TEST(HermiteTable, RefusesPointsOutsideTheGrid)
{
    expectGridLimits("HermiteTable.RefusesPointsOutsideTheGrid", hermiteOf(kGrid, blend), "test charge");
}

TEST(HermiteTable, RefusesBadSamplesAndAxes)
{
    Fields fields = sampled(kGrid, blend);
    const size_t nodes = fields.value.size();
    const char* labels[4] = {"values", "d/dx", "d/dy", "d/dz"};
    auto build = [&](Fields& given) {
        idle::HermiteTable3(kGrid.x, kGrid.y, kGrid.z, given.value, given.dx, given.dy, given.dz, "broken charge");
    };

    for (int which = 0; which < 4; ++which) {
        std::printf("HermiteTable.RefusesBadSamplesAndAxes: %s one short, one too many, NaN and infinite\n", labels[which]);
        for (size_t count : {nodes - 1, nodes + 1}) {
            Fields wrong = fields;
            std::vector<double>* array[4] = {&wrong.value, &wrong.dx, &wrong.dy, &wrong.dz};
            array[which]->assign(count, 1.0);
            expectFailure([&] { build(wrong); },
                          {std::string("broken charge ") + labels[which], std::to_string(count) + " samples"});
        }
        for (double bad : {std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()}) {
            Fields wrong = fields;
            std::vector<double>* array[4] = {&wrong.value, &wrong.dx, &wrong.dy, &wrong.dz};
            (*array[which])[(5 * 7 + 6) * 9 + 8] = bad;
            expectFailure([&] { build(wrong); }, {std::string("broken charge ") + labels[which], "(8, 6, 5)"});
        }
    }

    std::printf("HermiteTable.RefusesBadSamplesAndAxes: three points, zero and negative steps on each axis\n");
    const char* names[3] = {"x", "y", "z"};
    for (int axis = 0; axis < 3; ++axis) {
        for (const idle::UniformAxis& bad :
             {idle::UniformAxis{0, 0.1, 3}, idle::UniformAxis{0, 0, 4}, idle::UniformAxis{0, -0.1, 4}}) {
            idle::UniformAxis axes[3] = {{0, 0.1, 4}, {0, 0.1, 4}, {0, 0.1, 4}};
            axes[axis] = bad;
            std::vector<double> flat(axes[0].count * axes[1].count * axes[2].count, 1.0);
            expectFailure([&] { idle::HermiteTable3(axes[0], axes[1], axes[2], flat, flat, flat, flat, "flat charge"); },
                          {"flat charge", std::string("axis ") + names[axis]});
        }
    }
}

TEST(HermiteTable, TakesTheSmallestGrid)
{
    const Grid smallest = {{0, 0.5, 4}, {1, 0.25, 4}, {-1, 0.4, 4}};
    idle::HermiteTable3 table = hermiteOf(smallest, tricubic);
    std::vector<Point> points = {{"inside", 0.37, 1.41, -0.55}, {"last grid value", 1.5, 1.75, 0.2}};
    expectClose("HermiteTable.TakesTheSmallestGrid",
                [&](double x, double y, double z) { return table.evaluate(x, y, z); }, tricubic, points, 1e-10, 1e-9);
}

TEST(HermiteTable, HoldsTheSlopeOfASharpStep)
{
    // Sweep x finely across the step, with y and z off the grid
    std::vector<Point> sweep;
    for (int n = 0; n <= 2000; ++n)
        sweep.push_back({"sweep", n / 2000.0, 0.433, 0.617});

    // With exact slopes at the nodes, cubic Hermite interpolation keeps the slope error within
    // sqrt(3)/216 h^3 max|f''''|. Here max|f''''| = 1/(8 w^4) and the peak slope is 1/w, so the
    // bound is sqrt(3)/1728 (h/w)^3 = 0.138% of the peak slope.
    const double h = kSharpGrid.x.step;
    const double bound = std::sqrt(3.0) / 1728 * std::pow(h / kWidth, 3);
    idle::HermiteTable3 hermite = hermiteOf(kSharpGrid, sharpAlongX);
    idle::SplineTable3 spline = splineOf(kSharpGrid, sharpAlongX);
    double hermiteError = gradientError(hermite, sharpAlongX, sweep, 1 / kWidth);
    double splineError = gradientError(spline, sharpAlongX, sweep, 1 / kWidth);
    std::printf("HermiteTable.HoldsTheSlopeOfASharpStep: along x, Hermite slope error %.4f%% (bound %.4f%%), spline %.4f%% "
                "of the peak slope\n",
                100 * hermiteError, 100 * bound, 100 * splineError);
    EXPECT_LT(hermiteError, bound);
}

TEST(HermiteTable, HoldsTheSlopeOfATiltedStep)
{
    // Scatter points over the whole cube, off the grid planes
    std::vector<Point> cloud;
    for (int k = 0; k < 40; ++k)
        for (int j = 0; j < 40; ++j)
            for (int i = 0; i < 40; ++i)
                cloud.push_back({"cloud", (i + 0.31) / 40, (j + 0.57) / 40, (k + 0.83) / 40});

    // Along x alone the slope error is bound to 0.138% of the peak (above). The tilt adds the error of
    // interpolating along y and z, which scales with the fourth power of their tilt and so stays near
    // 1% of that along x, and the error of the differenced cross derivatives. The check allows 0.2%.
    // It measured 0.123%, and 0.48% with the cross derivatives left at zero, so losing them fails.
    const double peak = std::hypot(kTilt[0], kTilt[1], kTilt[2]) / kWidth;
    idle::HermiteTable3 hermite = hermiteOf(kSharpGrid, sharpTilted);
    idle::SplineTable3 spline = splineOf(kSharpGrid, sharpTilted);
    double hermiteError = gradientError(hermite, sharpTilted, cloud, peak);
    double splineError = gradientError(spline, sharpTilted, cloud, peak);
    std::printf("HermiteTable.HoldsTheSlopeOfATiltedStep: Hermite slope error %.4f%%, spline %.4f%% of the peak slope\n",
                100 * hermiteError, 100 * splineError);
    EXPECT_LT(hermiteError, 0.002);
}

TEST(HermiteTable, FromValuesReproducesATricubic)
{
    // The slopes come from the values: five-point differences are exact for a quartic, so a tricubic
    // comes back exactly off the grid in every axis and in the last interval
    idle::HermiteTable3 table = idle::HermiteTable3::fromValues(kGrid.x, kGrid.y, kGrid.z, sampled(kGrid, tricubic).value,
                                                                {}, "test charge");
    expectClose("HermiteTable.FromValuesReproducesATricubic",
                [&](double x, double y, double z) { return table.evaluate(x, y, z); }, tricubic, kPoints, 1e-10, 1e-9);
}

TEST(HermiteTable, FromValuesFollowsABlendWithUnequalCorners)
{
    expectCornersDiffer();
    idle::HermiteTable3 table =
        idle::HermiteTable3::fromValues(kGrid.x, kGrid.y, kGrid.z, sampled(kGrid, blend).value, {}, "test charge");
    expectClose("HermiteTable.FromValuesFollowsABlendWithUnequalCorners",
                [&](double x, double y, double z) { return table.evaluate(x, y, z); }, blend, kPoints, kBlendValue,
                kBlendSlope);
    expectGradientMatchesDifferences("HermiteTable.FromValuesFollowsABlendWithUnequalCorners", table);
}

// A tricubic below the plane z = 0 and another above it, equal on the plane and with slopes that jump
// there, as the charges kink where a junction turns forward
Exact kinkedAtZero(double x, double y, double z)
{
    Exact exact = tricubic(x, y, z);
    if (z > 0) {
        // Add z (0.8 + 0.3 x - 0.2 y + 0.5 z^2), zero on the plane with a slope of its own
        double bend = 0.8 + 0.3 * x - 0.2 * y;
        exact.value += z * (bend + 0.5 * z * z);
        exact.dx += 0.3 * z;
        exact.dy -= 0.2 * z;
        exact.dz += bend + 1.5 * z * z;
    }
    return exact;
}

TEST(HermiteTable, FromValuesKeepsEachSideOfABorder)
{
    // Nine levels of z from -1 to 1: five below and on the plane, four above it
    const Grid grid = {{-0.3, 0.1, 9}, {0.2, 0.15, 7}, {-1.0, 0.25, 9}};
    std::vector<double> values = sampled(grid, kinkedAtZero).value;
    std::vector<bool> region(values.size());
    for (size_t node = 0; node < region.size(); ++node)
        region[node] = node / (grid.x.count * grid.y.count) <= 4;

    // Off the grid in every axis, in cells wholly on one side and in the last interval of each axis
    const std::vector<Point> points = {
        {"below", node(grid.x, 2.37), node(grid.y, 3.61), node(grid.z, 1.23)},
        {"next to the plane below", node(grid.x, 7.71), node(grid.y, 5.42), node(grid.z, 3.55)},
        {"next to the plane above", node(grid.x, 0.46), node(grid.y, 1.83), node(grid.z, 5.29)},
        {"last interval above", node(grid.x, 7.18), node(grid.y, 5.74), node(grid.z, 7.67)},
    };
    idle::HermiteTable3 table = idle::HermiteTable3::fromValues(grid.x, grid.y, grid.z, values, region, "kinked charge");
    expectClose("HermiteTable.FromValuesKeepsEachSideOfABorder",
                [&](double x, double y, double z) { return table.evaluate(x, y, z); }, kinkedAtZero, points, 1e-10, 1e-9);

    // Without the region the differences reach across the kink and miss next to it
    idle::HermiteTable3 across = idle::HermiteTable3::fromValues(grid.x, grid.y, grid.z, values, {}, "kinked charge");
    idle::Sample sample = across.evaluate(points[1].x, points[1].y, points[1].z);
    double miss = std::fabs(sample.gradient[2] - kinkedAtZero(points[1].x, points[1].y, points[1].z).dz);
    std::printf("HermiteTable.FromValuesKeepsEachSideOfABorder: without the region the z slope next to the plane misses by %.3g\n",
                miss);
    EXPECT_GT(miss, 0.01);
}

TEST(HermiteTable, FromValuesRefusesARegionOfAnotherSize)
{
    std::vector<double> values = sampled(kGrid, blend).value;
    for (size_t flags : {values.size() - 1, values.size() + 1}) {
        std::printf("HermiteTable.FromValuesRefusesARegionOfAnotherSize: %zu flags for %zu nodes\n", flags, values.size());
        expectFailure([&] { idle::HermiteTable3::fromValues(kGrid.x, kGrid.y, kGrid.z, values, std::vector<bool>(flags), "odd charge"); },
                      {"odd charge", std::to_string(flags) + " flags", std::to_string(values.size()) + " nodes"});
    }
    std::vector<double> broken = values;
    broken[17] = std::numeric_limits<double>::quiet_NaN();
    expectFailure([&] { idle::HermiteTable3::fromValues(kGrid.x, kGrid.y, kGrid.z, broken, {}, "odd charge"); },
                  {"odd charge values", "nan"});
}
