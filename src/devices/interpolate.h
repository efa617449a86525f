// Tricubic table interpolation
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace idle {

// Interval of a grid and the position within it, from 0 at its lower node to 1 at its upper node.
struct AxisPoint {
    size_t interval;
    double t;
};

struct UniformAxis {
    double start;
    double step;
    size_t count;

    double end() const { return start + step * double(count - 1); }

    // The last grid value lies in the last interval at t = 1. A point up to 1e-9 of a step outside
    // the grid is taken as the nearest end; further out throws FlowError naming the axis, x and the span.
    AxisPoint locate(double x, const char* axis = "x") const;
};

// Value and gradient (per unit of x, y and z) at one point.
struct Sample {
    double value;
    double gradient[3];
};

// Tensor-product cubic B-spline through samples on three uniform axes, stored x fastest:
// index = (k * ny + j) * nx + i. The end slopes of every line are one-sided differences of the samples,
// exact for cubics. Every axis needs four or more points and a positive step, and every sample
// must be finite; the name leads every error message.
class SplineTable3 {
public:
    SplineTable3(const UniformAxis& x, const UniformAxis& y, const UniformAxis& z, const std::vector<double>& samples,
                 const std::string& name = "spline table");

    // A point outside the grid throws FlowError; the table never extrapolates.
    Sample evaluate(double x, double y, double z) const;

    const UniformAxis& axis(int which) const { return axes_[which]; }
    const std::string& name() const { return name_; }

private:
    UniformAxis axes_[3];
    std::string name_;
    std::vector<double> coefficients_;  // (nx + 2) x (ny + 2) x (nz + 2), x fastest
};

// Tricubic Hermite interpolation after Lekien and Marsden, from the value and the first derivatives at
// every node (same storage order as SplineTable3). The cross derivatives come from differences of the
// given first derivatives, so the interpolant matches the value and the gradient at every node and has a
// continuous gradient everywhere. A region (empty, or one flag a node) splits the grid at a border where
// the function kinks: every difference stays on the node's own side, one-sided next to the border.
class HermiteTable3 {
public:
    HermiteTable3(const UniformAxis& x, const UniformAxis& y, const UniformAxis& z, const std::vector<double>& values,
                  const std::vector<double>& dx, const std::vector<double>& dy, const std::vector<double>& dz,
                  const std::string& name = "Hermite table", const std::vector<bool>& region = {});

    // Slopes from the values themselves, each a polynomial's through up to five neighbours on the node's
    // side of the border. The slopes at the nodes are then those of the values, and no slope is given that
    // the values do not integrate to. A tricubic comes back exactly on a side with four or more nodes along
    // every line.
    static HermiteTable3 fromValues(const UniformAxis& x, const UniformAxis& y, const UniformAxis& z,
                                    const std::vector<double>& values, const std::vector<bool>& region,
                                    const std::string& name);

    // A point outside the grid throws FlowError; the table never extrapolates.
    Sample evaluate(double x, double y, double z) const;

    const UniformAxis& axis(int which) const { return axes_[which]; }
    const std::string& name() const { return name_; }

private:
    UniformAxis axes_[3];
    std::string name_;
    // Eight per node: f, fx, fy, fxy, fz, fxz, fyz, fxyz (bit 0 x, bit 1 y, bit 2 z)
    std::vector<double> derivatives_;
};

}  // namespace idle
