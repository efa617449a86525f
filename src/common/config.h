// Configuration readers
#pragma once

#include <string>
#include <vector>

#include <toml++/toml.hpp>

namespace idle {

// Parses a TOML file. A missing file throws FlowError naming the path, a syntax error one that
// starts with path:line:column.
toml::table parseConfig(const std::string& path);

// Throws FlowError naming `where`, the key and its line for the first key of `table` outside `allowed`.
// `where` is the file and the table's path in it, as in "config/pdo_assumed.toml [nbti]".
void checkKeys(const toml::table& table, const std::vector<std::string>& allowed, const std::string& where);

// The text under `key`. Throws FlowError naming `where` and the key when it is missing, and its
// line when it holds something else.
std::string requiredText(const toml::table& table, const std::string& key, const std::string& where);

// The finite number under `key`; an integer is read as a number. Throws FlowError naming `where` and
// the key when it is missing, and its line when it holds something else.
double requiredNumber(const toml::table& table, const std::string& key, const std::string& where);

// The whole number under `key`, from `least` to `most`. Throws FlowError naming `where` and the key when
// it is missing, and its line when it holds something else or lies outside the range.
long long requiredCount(const toml::table& table, const std::string& key, const std::string& where, long long least,
                        long long most);

// The list under `key`: at least `least` finite numbers, each positive and above the one before it.
// Throws FlowError naming `where` and the key.
std::vector<double> risingNumbers(const toml::table& table, const std::string& key, const std::string& where, size_t least);

}  // namespace idle
