// Input vector streams
#include "workload/vectors.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <random>
#include <set>
#include <toml++/toml.hpp>

#include "common/config.h"
#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

// Print a time with a SPICE suffix (10n, 100p)
std::string spiceTime(double seconds)
{
    static const std::vector<std::pair<double, const char*>> scales = {
        {1.0, ""}, {1e-3, "m"}, {1e-6, "u"}, {1e-9, "n"}, {1e-12, "p"}, {1e-15, "f"}};
    for (const auto& [scale, suffix] : scales) {
        if (seconds >= scale * (1 - 1e-12) || scale == 1e-15) {
            char buffer[64];
            std::snprintf(buffer, sizeof buffer, "%.12g%s", seconds / scale, suffix);
            return buffer;
        }
    }
    return formatNumber(seconds, 12);
}

// A workload longer than this is taken for a typing error
const long long maximumVectors = 100000000;

void checkTiming(double period, double ramp, const std::string& where)
{
    if (!(period > 0))
        throw FlowError(where + ": the period must be positive");
    if (!(ramp > 0 && ramp < period))
        throw FlowError(where + ": the ramp must be positive and shorter than the period");
}

}  // namespace

VectorStream readVectors(const std::string& path)
{
    std::vector<std::string> lines = split(readFile(path), '\n');

    // Read the header
    VectorStream stream;
    std::string where = path + ":1";
    std::vector<std::string> words = lines.empty() ? std::vector<std::string>{} : splitWords(lines[0]);
    if (words.size() < 2 || words[0] != "#" || words[1] != "pins")
        throw FlowError(where + ": expected the header '# pins NAMES period TIME ramp TIME'");
    size_t index = 2;
    std::set<std::string> unique;
    while (index < words.size() && words[index] != "period") {
        if (!unique.insert(words[index]).second)
            throw FlowError(where + ": pin " + words[index] + " is named twice");
        stream.pins.push_back(words[index++]);
    }
    if (stream.pins.empty())
        throw FlowError(where + ": the header names no pin");
    if (words.size() != index + 4 || words[index + 2] != "ramp")
        throw FlowError(where + ": expected 'period TIME ramp TIME' after the pins");
    try {
        stream.period = parseSpiceNumber(words[index + 1]);
        stream.ramp = parseSpiceNumber(words[index + 3]);
    } catch (const FlowError& error) {
        throw FlowError(where + ": " + error.what());
    }
    checkTiming(stream.period, stream.ramp, where);

    // Read one vector per line, blank lines aside
    for (size_t number = 2; number <= lines.size(); ++number) {
        std::string line = trim(lines[number - 1]);
        if (line.empty())
            continue;
        where = path + ":" + std::to_string(number);
        if (line.size() != stream.pins.size())
            throw FlowError(where + ": " + std::to_string(line.size()) + " levels for " +
                            std::to_string(stream.pins.size()) + " pins");
        std::vector<bool> vector;
        for (char level : line) {
            if (level != '0' && level != '1')
                throw FlowError(where + ": '" + std::string(1, level) + "' is neither 0 nor 1");
            vector.push_back(level == '1');
        }
        stream.vectors.push_back(vector);
    }
    if (stream.vectors.empty())
        throw FlowError(path + ": no vectors after the header");
    return stream;
}

void writeVectors(const std::string& path, const VectorStream& stream)
{
    if (stream.pins.empty() || stream.vectors.empty())
        throw FlowError(path + ": a vector stream needs pins and vectors");
    checkTiming(stream.period, stream.ramp, path);

    std::string text = "# pins";
    for (const std::string& pin : stream.pins)
        text += " " + pin;
    text += " period " + spiceTime(stream.period) + " ramp " + spiceTime(stream.ramp) + "\n";
    for (const std::vector<bool>& vector : stream.vectors) {
        if (vector.size() != stream.pins.size())
            throw FlowError(path + ": a vector's width differs from the pin count");
        for (bool level : vector)
            text += level ? '1' : '0';
        text += '\n';
    }
    writeFile(path, text);
}

WorkloadConfig loadWorkloads(const std::string& path)
{
    toml::table root = parseConfig(path);
    const toml::table* random = root["random"].as_table();
    const toml::table* sleep = root["sleep"].as_table();
    if (!random || !sleep)
        throw FlowError(path + ": missing table [random] or [sleep]");

    WorkloadConfig config;
    config.randomVectors = static_cast<int>(requiredCount(*random, "vectors", path + " [random]", 1, maximumVectors));
    config.period = requiredNumber(*random, "period_s", path + " [random]");
    config.ramp = requiredNumber(*random, "ramp_s", path + " [random]");
    config.seed = static_cast<std::uint32_t>(requiredCount(*random, "seed", path + " [random]", 0, UINT32_MAX));
    config.activeVectors = static_cast<int>(requiredCount(*sleep, "active_vectors", path + " [sleep]", 0, maximumVectors));
    config.sleepVectors = static_cast<int>(requiredCount(*sleep, "sleep_vectors", path + " [sleep]", 0, maximumVectors));
    checkKeys(root, {"random", "sleep"}, path);
    checkKeys(*random, {"vectors", "period_s", "ramp_s", "seed"}, path + " [random]");
    checkKeys(*sleep, {"active_vectors", "sleep_vectors"}, path + " [sleep]");

    checkTiming(config.period, config.ramp, path + " [random]");
    if (config.activeVectors > config.randomVectors)
        throw FlowError(path + " [sleep]: active_vectors is more than the random workload holds");
    if (config.activeVectors + config.sleepVectors < 1)
        throw FlowError(path + " [sleep]: no vectors");
    return config;
}

VectorStream randomWorkload(const std::vector<std::string>& pins, const WorkloadConfig& config)
{
    if (pins.empty())
        throw FlowError("a workload needs at least one input pin");
    VectorStream stream;
    stream.pins = pins;
    stream.period = config.period;
    stream.ramp = config.ramp;

    // Take the top bit of each draw; std::uniform_int_distribution differs between libraries
    std::mt19937 generator(config.seed);
    for (int k = 0; k < config.randomVectors; ++k) {
        std::vector<bool> vector;
        for (size_t p = 0; p < pins.size(); ++p)
            vector.push_back((generator() >> 31) != 0);
        stream.vectors.push_back(vector);
    }
    return stream;
}

VectorStream sleepWorkload(const std::vector<std::string>& pins, const WorkloadConfig& config)
{
    VectorStream stream = randomWorkload(pins, config);
    stream.vectors.resize(config.activeVectors);
    for (int k = 0; k < config.sleepVectors; ++k)
        stream.vectors.push_back(std::vector<bool>(pins.size(), false));
    return stream;
}

std::vector<std::pair<std::string, VectorStream>> makeWorkloads(const std::vector<std::string>& pins, const WorkloadConfig& config)
{
    return {{"random", randomWorkload(pins, config)}, {"sleep", sleepWorkload(pins, config)}};
}

int workloadVectors(const WorkloadConfig& config, const std::string& workload, const std::string& where)
{
    if (workload == "random")
        return config.randomVectors;
    if (workload == "sleep")
        return config.activeVectors + config.sleepVectors;
    throw FlowError(where + " defines the workloads random and sleep, not '" + workload + "'");
}

}  // namespace idle
