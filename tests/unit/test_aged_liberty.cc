// Committed aged Liberty against the fresh corner
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>

#include "common/error.h"
#include "liberty/reader.h"

using namespace idle;

namespace {

// Every delay entry of a library, keyed by cell, output, related pin, table and index
std::map<std::string, double> delays(const std::string& path)
{
    std::map<std::string, double> entries;
    LibertyGroup library = readLiberty(path);
    for (const LibertyGroup* cell : library.groups("cell"))
        for (const LibertyGroup* pin : cell->groups("pin"))
            for (const LibertyGroup* timing : pin->groups("timing")) {
                const LibertySimpleAttribute* related = timing->simple("related_pin");
                if (!related)
                    throw FlowError(timing->where() + ": timing group without related_pin");
                for (const char* table : {"cell_rise", "cell_fall"})
                    for (const LibertyGroup* group : timing->groups(table)) {
                        const LibertyComplexAttribute* values = group->complex("values");
                        if (!values)
                            throw FlowError(group->where() + ": table without values");
                        size_t index = 0;
                        for (const std::string& row : values->values)
                            for (double value : parseNumberList(row, group->where()))
                                entries[cell->name() + "/" + pin->name() + "/" + related->value + "/" + table + "/" +
                                        std::to_string(index++)] = value;
                    }
            }
    return entries;
}

}  // namespace

// Every committed aged library (the CI sample's) against the fresh one of its library
TEST(AgedLiberty, EveryDelayIsSlowerThanFresh)
{
    size_t compared = 0;
    for (const auto& folder : std::filesystem::directory_iterator(std::string(PROJECT_ROOT) + "/lib")) {
        std::string library = folder.path().filename().string();
        auto fresh = delays(folder.path().string() + "/idle_stress__tt_025C_1v80.lib");
        for (const auto& file : std::filesystem::directory_iterator(folder.path())) {
            std::string name = file.path().filename().string();
            if (name == "idle_stress__tt_025C_1v80.lib")
                continue;
            auto aged = delays(file.path().string());
            ASSERT_EQ(aged.size(), fresh.size()) << name;
            std::vector<double> slowdowns;
            for (const auto& [key, value] : fresh) {
                ASSERT_TRUE(aged.count(key)) << key;
                EXPECT_GT(aged[key], value) << name << " " << key;
                slowdowns.push_back(aged[key] - value);
            }
            std::sort(slowdowns.begin(), slowdowns.end());
            std::printf("%s %s: %zu delays, least slowdown %.3f ps, median %.3f ps\n", library.c_str(), name.c_str(),
                        slowdowns.size(), slowdowns.front() * 1e3, slowdowns[slowdowns.size() / 2] * 1e3);
            ++compared;
        }
    }
    EXPECT_GE(compared, 1u);
}
