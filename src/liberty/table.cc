// Table lookup
#include <algorithm>
#include <cmath>

#include "common/error.h"
#include "common/text.h"
#include "liberty/model.h"

namespace idle {

namespace {

// Lower index of the interval that holds value, as OpenSTA picks it.
size_t findInterval(const std::vector<double>& axis, double value, const char* name, const char* unit)
{
    if (axis.empty())
        throw FlowError(std::string("table has an empty ") + name + " axis");
    for (size_t i = 1; i < axis.size(); ++i)
        if (!(axis[i] > axis[i - 1]))
            throw FlowError(std::string("table ") + name + " axis does not rise at point " + std::to_string(i));

    // Allow rounding at the ends, so an axis value read back from text is inside.
    double span = axis.back() - axis.front();
    double tolerance = 1e-9 * std::max(span, std::fabs(axis.back()));
    if (!std::isfinite(value) || value < axis.front() - tolerance || value > axis.back() + tolerance)
        throw FlowError(std::string(name) + " " + formatNumber(value) + " " + unit + " is outside the table axis " +
                        formatNumber(axis.front()) + " to " + formatNumber(axis.back()) + " " + unit);

    if (axis.size() == 1)
        return 0;
    size_t index = 0;
    while (index + 2 < axis.size() && value >= axis[index + 1])
        ++index;
    return index;
}

}  // namespace

double Table2D::at(double slew, double load) const
{
    if (values.size() != slews.size())
        throw FlowError("table has " + std::to_string(values.size()) + " rows for " + std::to_string(slews.size()) +
                        " slews");
    for (const std::vector<double>& row : values)
        if (row.size() != loads.size())
            throw FlowError("table has a row of " + std::to_string(row.size()) + " values for " +
                            std::to_string(loads.size()) + " loads");

    size_t i = findInterval(slews, slew, "slew", "ns");
    size_t j = findInterval(loads, load, "load", "pF");

    // Interpolate on each axis that has two points, with OpenSTA's weights
    double slewWeight = slews.size() > 1 ? (slew - slews[i]) / (slews[i + 1] - slews[i]) : 0;
    double loadWeight = loads.size() > 1 ? (load - loads[j]) / (loads[j + 1] - loads[j]) : 0;
    size_t iUpper = slews.size() > 1 ? i + 1 : i;
    size_t jUpper = loads.size() > 1 ? j + 1 : j;

    return (1 - slewWeight) * (1 - loadWeight) * values[i][j] + slewWeight * (1 - loadWeight) * values[iUpper][j] +
           slewWeight * loadWeight * values[iUpper][jUpper] + (1 - slewWeight) * loadWeight * values[i][jUpper];
}

}  // namespace idle
