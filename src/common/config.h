// Configuration readers
#pragma once

#include <string>
#include <vector>

#include <toml++/toml.hpp>

namespace idle {

// The list under `key`: at least `least` finite numbers, each positive and above the one before it.
// Throws FlowError naming `where` and the key.
std::vector<double> risingNumbers(const toml::table& table, const std::string& key, const std::string& where, size_t least);

}  // namespace idle
