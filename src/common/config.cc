// Configuration readers
#include "common/config.h"

#include <algorithm>
#include <cmath>

#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

std::string lineOf(const toml::node& node)
{
    return std::to_string(node.source().begin.line);
}

}  // namespace

toml::table parseConfig(const std::string& path)
{
    std::string text = readFile(path);
    try {
        return toml::parse(text, std::string(path));
    } catch (const toml::parse_error& error) {
        const toml::source_position& start = error.source().begin;
        throw FlowError(path + ":" + std::to_string(start.line) + ":" + std::to_string(start.column) + ": " +
                        std::string(error.description()));
    }
}

void checkKeys(const toml::table& table, const std::vector<std::string>& allowed, const std::string& where)
{
    for (const auto& [key, value] : table) {
        std::string name(key.str());
        if (std::find(allowed.begin(), allowed.end(), name) == allowed.end())
            throw FlowError(where + ": unknown key '" + name + "' on line " + std::to_string(key.source().begin.line));
    }
}

std::string requiredText(const toml::table& table, const std::string& key, const std::string& where)
{
    const toml::node* node = table.get(key);
    if (!node)
        throw FlowError(where + ": missing text key '" + key + "'");
    const toml::value<std::string>* text = node->as_string();
    if (!text)
        throw FlowError(where + ": '" + key + "' on line " + lineOf(*node) + " is not text");
    return text->get();
}

double requiredNumber(const toml::table& table, const std::string& key, const std::string& where)
{
    const toml::node* node = table.get(key);
    if (!node)
        throw FlowError(where + ": missing number key '" + key + "'");
    auto value = node->value<double>();
    if (!value || !std::isfinite(*value))
        throw FlowError(where + ": '" + key + "' on line " + lineOf(*node) + " is not a finite number");
    return *value;
}

long long requiredCount(const toml::table& table, const std::string& key, const std::string& where, long long least,
                        long long most)
{
    const toml::node* node = table.get(key);
    if (!node)
        throw FlowError(where + ": missing whole number key '" + key + "'");
    auto value = node->value_exact<int64_t>();
    if (!value)
        throw FlowError(where + ": '" + key + "' on line " + lineOf(*node) + " is not a whole number");
    if (*value < least || *value > most)
        throw FlowError(where + ": '" + key + "' on line " + lineOf(*node) + " lies outside " + std::to_string(least) +
                        " to " + std::to_string(most));
    return *value;
}

std::vector<double> risingNumbers(const toml::table& table, const std::string& key, const std::string& where, size_t least)
{
    const toml::array* list = table[key].as_array();
    if (!list)
        throw FlowError(where + ": missing list '" + key + "'");
    std::vector<double> values;
    for (const auto& item : *list) {
        std::string at = "'" + key + "' on line " + lineOf(item);
        auto value = item.value<double>();
        if (!value || !std::isfinite(*value))
            throw FlowError(where + ": " + at + " holds a value that is not a finite number");
        if (!(*value > 0))
            throw FlowError(where + ": " + at + " holds a value that is not positive");
        if (!values.empty() && !(*value > values.back()))
            throw FlowError(where + ": " + at + " does not rise strictly");
        values.push_back(*value);
    }
    if (values.size() < least)
        throw FlowError(where + ": '" + key + "' needs at least " + std::to_string(least) + " values");
    return values;
}

}  // namespace idle
