// Configuration readers
#include "common/config.h"

#include <cmath>

#include "common/error.h"

namespace idle {

std::vector<double> risingNumbers(const toml::table& table, const std::string& key, const std::string& where, size_t least)
{
    const toml::array* list = table[key].as_array();
    if (!list)
        throw FlowError(where + ": missing list '" + key + "'");
    std::vector<double> values;
    for (const auto& item : *list) {
        auto value = item.value<double>();
        if (!value || !std::isfinite(*value))
            throw FlowError(where + ": '" + key + "' holds a value that is not a finite number");
        if (!(*value > 0))
            throw FlowError(where + ": '" + key + "' holds a value that is not positive");
        if (!values.empty() && !(*value > values.back()))
            throw FlowError(where + ": '" + key + "' does not rise strictly");
        values.push_back(*value);
    }
    if (values.size() < least)
        throw FlowError(where + ": '" + key + "' needs at least " + std::to_string(least) + " values");
    return values;
}

}  // namespace idle
