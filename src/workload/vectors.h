// Input vector streams
#pragma once

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

namespace idle {

// One vector per period; vectors[k][p] is the level of pins[p] in period k.
struct VectorStream {
    std::vector<std::string> pins;
    double period = 0;  // s
    double ramp = 0;    // s, input edge time
    std::vector<std::vector<bool>> vectors;
};

// The file starts with "# pins A B C period 10n ramp 100p" and holds one line of 0 and 1 per period.
// A missing or garbled file throws FlowError naming the path and line.
VectorStream readVectors(const std::string& path);
void writeVectors(const std::string& path, const VectorStream& stream);

// config/workloads.toml
struct WorkloadConfig {
    int randomVectors = 0;
    double period = 0;   // s
    double ramp = 0;     // s
    std::uint32_t seed = 0;
    int activeVectors = 0;  // sleep: taken from the start of random
    int sleepVectors = 0;   // sleep: every input at 0
};

WorkloadConfig loadWorkloads(const std::string& path = "config/workloads.toml");

// The vector count of a workload: vectors of [random] for random, active_vectors plus sleep_vectors for
// sleep. Another name throws FlowError naming `where`, the file the configuration came from.
int workloadVectors(const WorkloadConfig& config, const std::string& workload, const std::string& where);

// Every input uniformly random, one std::mt19937 draw per bit (its top bit), vector by vector, pin by pin.
VectorStream randomWorkload(const std::vector<std::string>& pins, const WorkloadConfig& config);

// The first activeVectors of random, then sleepVectors with every input at 0.
VectorStream sleepWorkload(const std::vector<std::string>& pins, const WorkloadConfig& config);

// {name, stream} for random and sleep, in that order.
std::vector<std::pair<std::string, VectorStream>> makeWorkloads(const std::vector<std::string>& pins, const WorkloadConfig& config);

}  // namespace idle
