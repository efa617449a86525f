// Command-line checks
#pragma once

#include <CLI/CLI.hpp>

#include <string>

namespace idle {

// Refuses a value that is not a whole decimal number from least to most, naming the value and the
// range. CLI11 would take an empty value as 0 and fail on a large one only when it allocates.
CLI::Validator countValidator(const std::string& what, unsigned long long least, unsigned long long most);

}  // namespace idle
