// Vector stream tests
#include <gtest/gtest.h>

#include <filesystem>

#include "common/error.h"
#include "common/text.h"
#include "support.h"
#include "workload/vectors.h"

using namespace idle::support;

namespace {

idle::WorkloadConfig defaults()
{
    return idle::loadWorkloads(std::string(PROJECT_ROOT) + "/config/workloads.toml");
}

}  // namespace

TEST(VectorFile, WritesTheHeaderAndReadsItBack)
{
    idle::VectorStream stream;
    stream.pins = {"A", "B", "C"};
    stream.period = 10e-9;
    stream.ramp = 100e-12;
    stream.vectors = {{false, true, true}, {true, false, false}, {false, false, true}};
    std::string folder = scratchFolder("vectors-read-back");
    std::string path = folder + "/three.vec";
    idle::writeVectors(path, stream);
    EXPECT_EQ(idle::readFile(path), "# pins A B C period 10n ramp 100p\n011\n100\n001\n");

    idle::VectorStream back = idle::readVectors(path);
    EXPECT_EQ(back.pins, stream.pins);
    EXPECT_NEAR(back.period, 10e-9, 1e-21);
    EXPECT_NEAR(back.ramp, 100e-12, 1e-23);
    EXPECT_EQ(back.vectors, stream.vectors);
    std::filesystem::remove_all(folder);
}

TEST(VectorFile, WriterRefusesAVectorNarrowerThanThePins)
{
    idle::VectorStream stream;
    stream.pins = {"A", "B"};
    stream.period = 10e-9;
    stream.ramp = 100e-12;
    stream.vectors = {{true}};
    std::string folder = scratchFolder("vectors-narrow");
    std::string path = folder + "/narrow.vec";
    expectFailure([&] { idle::writeVectors(path, stream); }, {path, "width differs from the pin count"});
    EXPECT_FALSE(std::filesystem::exists(path));
    std::filesystem::remove_all(folder);
}

TEST(VectorFile, GarbledFilesFailNamingPathAndLine)
{
    std::string folder = scratchFolder("vectors-garbled");
    struct Case {
        std::string name, text, expected;
    };
    std::vector<Case> cases = {
        {"width.vec", "# pins A B period 10n ramp 100p\n01\n011\n", ":3:"},
        {"narrow.vec", "# pins A B period 10n ramp 100p\n01\n\n0\n", ":4:"},
        {"letter.vec", "# pins A B period 10n ramp 100p\n0x\n", ":2:"},
        {"header.vec", "01\n10\n", ":1:"},
        {"noramp.vec", "# pins A B period 10n\n01\n", ":1:"},
        {"nopins.vec", "# pins period 10n ramp 100p\n01\n", ":1:"},
        {"twice.vec", "# pins A A period 10n ramp 100p\n01\n", ":1:"},
        {"period.vec", "# pins A B period ten ramp 100p\n01\n", ":1:"},
        {"slowramp.vec", "# pins A B period 10n ramp 10n\n01\n", ":1:"},
        {"empty.vec", "# pins A B period 10n ramp 100p\n\n", "no vectors"},
    };
    for (const Case& item : cases) {
        std::string path = writeScratch(folder, item.name, item.text);
        std::string message = failureText([&] { idle::readVectors(path); });
        EXPECT_NE(message.find(path), std::string::npos) << item.name << ": " << message;
        EXPECT_NE(message.find(item.expected), std::string::npos) << item.name << ": " << message;
    }

    // A ramp just short of the period is still read
    EXPECT_EQ(failureText([&] { idle::readVectors(writeScratch(folder, "fastramp.vec", "# pins A period 10n ramp 9.9n\n1\n")); }), "");

    std::string missing = folder + "/absent.vec";
    EXPECT_NE(failureText([&] { idle::readVectors(missing); }).find(missing), std::string::npos);
    std::filesystem::remove_all(folder);
}

TEST(VectorWorkloads, RandomTakesTheTopBitOfEachDraw)
{
    idle::WorkloadConfig config = defaults();
    EXPECT_EQ(config.randomVectors, 1000);
    EXPECT_DOUBLE_EQ(config.period, 10e-9);
    EXPECT_DOUBLE_EQ(config.ramp, 100e-12);
    EXPECT_EQ(config.seed, 1u);

    // std::mt19937 seeded with 1 starts 1791095845, 4282876139, 3093770124, 4005303368, 491263, 550290313,
    // 1298508491, 4290846341, 630311759; a draw of 2^31 or more is a 1
    idle::VectorStream stream = idle::randomWorkload({"A", "B", "C"}, config);
    ASSERT_EQ(stream.vectors.size(), 1000u);
    EXPECT_EQ(stream.vectors[0], (std::vector<bool>{false, true, true}));
    EXPECT_EQ(stream.vectors[1], (std::vector<bool>{true, false, false}));
    EXPECT_EQ(stream.vectors[2], (std::vector<bool>{false, true, false}));

    // Check each input is near one half high
    for (size_t p = 0; p < 3; ++p) {
        int high = 0;
        for (const std::vector<bool>& vector : stream.vectors)
            high += vector[p];
        std::printf("pin %s high in %d of 1000 vectors\n", stream.pins[p].c_str(), high);
        EXPECT_GT(high, 450);
        EXPECT_LT(high, 550);
    }
    EXPECT_EQ(idle::randomWorkload({"A", "B", "C"}, config).vectors, stream.vectors);
    EXPECT_THROW(idle::randomWorkload({}, config), idle::FlowError);
}

TEST(VectorWorkloads, SleepKeepsTheRandomStartThenHoldsZero)
{
    idle::WorkloadConfig config = defaults();
    idle::VectorStream random = idle::randomWorkload({"A1", "A2", "B1"}, config);
    idle::VectorStream sleep = idle::sleepWorkload({"A1", "A2", "B1"}, config);
    ASSERT_EQ(sleep.vectors.size(), 1000u);
    for (size_t k = 0; k < 800; ++k)
        EXPECT_EQ(sleep.vectors[k], random.vectors[k]) << "vector " << k;
    for (size_t k = 800; k < 1000; ++k)
        EXPECT_EQ(sleep.vectors[k], std::vector<bool>(3, false)) << "vector " << k;

    auto workloads = idle::makeWorkloads({"A"}, config);
    ASSERT_EQ(workloads.size(), 2u);
    EXPECT_EQ(workloads[0].first, "random");
    EXPECT_EQ(workloads[1].first, "sleep");
}

TEST(VectorWorkloads, ConfigLimitsAndGarbledFiles)
{
    std::string text = idle::readFile(std::string(PROJECT_ROOT) + "/config/workloads.toml");
    auto withActive = [&](const std::string& value) {
        std::string changed = text;
        size_t line = changed.find("\nactive_vectors =") + 1;
        changed.replace(line, changed.find('\n', line) - line, "active_vectors = " + value);
        return changed;
    };
    std::string folder = scratchFolder("vectors-config");

    // The sleep workload can keep all of random, but no more
    EXPECT_EQ(failureText([&] { idle::loadWorkloads(writeScratch(folder, "all.toml", withActive("1000"))); }), "");
    std::string past = writeScratch(folder, "past.toml", withActive("1001"));
    EXPECT_NE(failureText([&] { idle::loadWorkloads(past); }).find(past), std::string::npos);

    std::string garbled = writeScratch(folder, "garbled.toml", "[random\nvectors = 1000\n");
    EXPECT_NE(failureText([&] { idle::loadWorkloads(garbled); }).find(garbled), std::string::npos);
    std::string noSeed = writeScratch(folder, "noseed.toml", "[random]\nvectors = 10\nperiod_s = 1e-8\nramp_s = 1e-10\n"
                                                                "[sleep]\nactive_vectors = 5\nsleep_vectors = 5\n");
    std::string message = failureText([&] { idle::loadWorkloads(noSeed); });
    EXPECT_NE(message.find(noSeed), std::string::npos);
    EXPECT_NE(message.find("seed"), std::string::npos);
    std::filesystem::remove_all(folder);
}

// Whole-number keys take the shared count reader, with its limits and the line of a bad value
TEST(VectorWorkloads, CountKeysHoldWholeNumbersInRange)
{
    std::string text = idle::readFile(std::string(PROJECT_ROOT) + "/config/workloads.toml");
    auto with = [](std::string changed, const std::string& key, const std::string& value) {
        size_t line = changed.find("\n" + key + " =") + 1;
        changed.replace(line, changed.find('\n', line) - line, key + " = " + value);
        return changed;
    };

    // Keep the sleep workload's active part within a single random vector, so vectors = 1 is legal
    text = with(text, "active_vectors", "1");
    std::string folder = scratchFolder("vectors-counts");
    auto check = [&](const std::string& key, const std::string& value, bool passes, const std::string& says) {
        std::string path = writeScratch(folder, key + ".toml", with(text, key, value));
        std::string message = failureText([&] { idle::loadWorkloads(path); });
        std::printf("  %s = %s: %s\n", key.c_str(), value.c_str(), message.empty() ? "read" : message.c_str());
        if (passes) {
            EXPECT_EQ(message, "") << key << " = " << value;
        } else {
            EXPECT_NE(message.find(path), std::string::npos) << message;
            EXPECT_NE(message.find("'" + key + "' on line"), std::string::npos) << message;
            EXPECT_NE(message.find(says), std::string::npos) << message;
        }
    };

    // Check each limit from both sides
    check("vectors", "1", true, "");
    check("vectors", "0", false, "outside 1 to");
    check("seed", "0", true, "");
    check("seed", "-1", false, "outside 0 to");
    check("seed", "4294967295", true, "");
    check("seed", "4294967296", false, "outside 0 to");
    check("sleep_vectors", "100000000", true, "");
    check("sleep_vectors", "100000001", false, "outside 0 to");

    // Refuse a count written as text or as a fraction
    check("vectors", "\"1000\"", false, "not a whole number");
    check("active_vectors", "800.5", false, "not a whole number");
    std::filesystem::remove_all(folder);
}

TEST(VectorWorkloads, CountsFollowTheConfig)
{
    idle::WorkloadConfig config = defaults();
    config.randomVectors = 1000;
    config.activeVectors = 700;
    config.sleepVectors = 199;
    EXPECT_EQ(idle::workloadVectors(config, "random", "workloads.toml"), 1000);
    EXPECT_EQ(idle::workloadVectors(config, "sleep", "workloads.toml"), 899);
    expectFailure([&] { idle::workloadVectors(config, "nokit", "workloads.toml"); }, {"workloads.toml", "nokit"});
}
