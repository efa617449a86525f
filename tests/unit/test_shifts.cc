// Shift table tests
#include <gtest/gtest.h>

#include <filesystem>

#include "ageing/shifts.h"
#include "common/error.h"
#include "common/text.h"
#include "support.h"

using namespace idle::support;

namespace {

const std::string header = "cell,transistor,polarity,golden,duty_cycle,dvth_mV\n";

idle::TransistorStress held(const std::string& name, bool pfet, double voltage)
{
    idle::TransistorStress stress;
    stress.transistor = name;
    stress.pfet = pfet;
    stress.gateArea = 0.0975;
    stress.intervals = {{4e-9, voltage}, {6e-9, voltage}};
    return stress;
}

}  // namespace

TEST(ShiftTable, WritesAndReadsBack)
{
    std::vector<idle::ShiftRow> rows = {
        {"sky130_fd_sc_hd__inv_8", "X0", "pfet", "digital", 0.25, 0.031234567, {}},
        {"sky130_fd_sc_hd__inv_8", "X1", "nfet", "digital", 0.75, 0.0, {}},
        {"sky130_fd_sc_hd__inv_8", "X0", "pfet", "analog", 0.25, 0.0305, {}},
    };
    std::string folder = scratchFolder("shifts-read-back");
    std::string path = folder + "/inv.csv";
    idle::writeShifts(path, rows);
    EXPECT_EQ(idle::split(idle::readFile(path), '\n')[1], "sky130_fd_sc_hd__inv_8,X0,pfet,digital,0.25,31.234567");

    std::vector<idle::ShiftRow> back = idle::readShifts(path);
    ASSERT_EQ(back.size(), 3u);
    EXPECT_EQ(back[1].transistor, "X1");
    EXPECT_EQ(back[1].polarity, "nfet");
    EXPECT_DOUBLE_EQ(back[1].dutyCycle, 0.75);
    EXPECT_NEAR(back[0].shift, 0.031234567, 1e-12);

    auto digital = idle::shiftsOf(back, "sky130_fd_sc_hd__inv_8", "digital");
    EXPECT_EQ(digital.size(), 2u);
    EXPECT_NEAR(digital.at("X0"), 0.031234567, 1e-12);
    EXPECT_NEAR(idle::shiftsOf(back, "sky130_fd_sc_hd__inv_8", "analog").at("X0"), 0.0305, 1e-12);
    EXPECT_NE(failureText([&] { idle::shiftsOf(back, "sky130_fd_sc_hd__nand3_1", "digital"); }).find("nand3_1"), std::string::npos);
    std::filesystem::remove_all(folder);
}

TEST(ShiftTable, GarbledFilesFailNamingPathAndLine)
{
    std::string folder = scratchFolder("shifts-garbled");
    const std::string base = header.substr(0, header.size() - 1);
    struct Case {
        std::string name, text, expected;
    };
    std::vector<Case> cases = {
        {"header.csv", "cell,transistor,dvth\nc,X0,pfet,digital,0.5,10\n", ":1:"},
        {"fields.csv", header + "c,X0,pfet,digital,0.5\n", ":2:"},
        {"number.csv", header + "c,X0,pfet,digital,0.5,10\nc,X1,nfet,digital,0.5,ten\n", ":3"},
        {"polarity.csv", header + "c,X0,pmos,digital,0.5,10\n", ":2:"},
        {"golden.csv", header + "c,X0,pfet,spice,0.5,10\n", ":2:"},
        {"negative.csv", header + "c,X0,pfet,digital,0.5,-0.001\n", ":2:"},
        {"duty.csv", header + "c,X0,pfet,digital,1.001,10\n", ":2:"},
        {"twice.csv", header + "c,X0,pfet,digital,0.5,10\nc,X0,pfet,digital,0.5,11\n", ":3:"},
        {"empty.csv", header, "no shift rows"},
        {"age_column.csv", base + ",dvth_1_mV\nc,X0,pfet,digital,0.5,10,8\n", ":1:"},
        {"age_years.csv", base + ",dvth_oney_mV\nc,X0,pfet,digital,0.5,10,8\n", ":1:"},
        {"age_falling.csv", base + ",dvth_3y_mV,dvth_1y_mV\nc,X0,pfet,digital,0.5,10,9,8\n", ":1:"},
        {"age_zero.csv", base + ",dvth_0y_mV\nc,X0,pfet,digital,0.5,10,8\n", ":1:"},
        {"age_short.csv", base + ",dvth_1y_mV\nc,X0,pfet,digital,0.5,10\n", ":2:"},
        {"age_number.csv", base + ",dvth_1y_mV\nc,X0,pfet,digital,0.5,10,eight\n", ":2"},
        {"age_negative.csv", base + ",dvth_1y_mV\nc,X0,pfet,digital,0.5,10,-0.1\n", ":2:"},
    };
    for (const Case& item : cases) {
        std::string path = writeScratch(folder, item.name, item.text);
        std::string message = failureText([&] { idle::readShifts(path); });
        EXPECT_NE(message.find(path), std::string::npos) << item.name << ": " << message;
        EXPECT_NE(message.find(item.expected), std::string::npos) << item.name << ": " << message;
    }

    // Duty cycle and shift at their limits are read
    EXPECT_EQ(failureText([&] { idle::readShifts(writeScratch(folder, "edges.csv", header + "c,X0,pfet,digital,1,0\nc,X1,nfet,digital,0,0\n")); }), "");

    std::string missing = folder + "/absent.csv";
    EXPECT_NE(failureText([&] { idle::readShifts(missing); }).find(missing), std::string::npos);
    std::filesystem::remove_all(folder);
}

TEST(ShiftLimit, ShiftJustPastTheFitRangeFailsNamingTheTransistor)
{
    idle::PdoConfig config = idle::loadPdoConfig(std::string(PROJECT_ROOT) + "/config/pdo_assumed.toml");
    double dc = idle::dcShift(config, true, 1.8, config.lifetime);

    // Scale the defect density so the held pfet lands just under, then just over, 100 mV
    idle::CellStress cell;
    cell.cell = "sky130_fd_sc_hd__inv_8";
    cell.workload = "random";
    cell.golden = "digital";
    cell.vdd = 1.8;
    idle::PdoConfig under = config, over = config;
    under.nbti.defectDensity *= 0.0999 / dc;
    over.nbti.defectDensity *= 0.1001 / dc;

    cell.transistors = {held("X0", true, 1.8), held("X1", false, 0.0)};
    std::vector<idle::ShiftRow> rows = idle::ageCell(under, cell, 2);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_NEAR(rows[0].shift, 0.0999, 1e-9);
    EXPECT_EQ(rows[0].polarity, "pfet");
    EXPECT_DOUBLE_EQ(rows[0].dutyCycle, 1.0);
    EXPECT_EQ(rows[1].transistor, "X1");
    EXPECT_DOUBLE_EQ(rows[1].dutyCycle, 0.0);
    EXPECT_LT(rows[1].shift, rows[0].shift);

    // The transistor past the limit is named whether it comes first or last
    std::string message = failureText([&] { idle::ageCell(over, cell, 2); });
    EXPECT_NE(message.find("inv_8 X0"), std::string::npos) << message;
    cell.transistors = {held("X1", false, 0.0), held("X0", true, 1.8)};
    message = failureText([&] { idle::ageCell(over, cell, 1); });
    EXPECT_NE(message.find("inv_8 X0"), std::string::npos) << message;
}

TEST(ShiftLimit, ThreadCountDoesNotChangeTheRows)
{
    idle::PdoConfig config = idle::loadPdoConfig(std::string(PROJECT_ROOT) + "/config/pdo_assumed.toml");
    idle::CellStress cell;
    cell.cell = "sky130_fd_sc_hdll__nand3_1";
    cell.golden = "digital";
    cell.vdd = 1.8;
    for (int n = 0; n < 5; ++n)
        cell.transistors.push_back(held("X" + std::to_string(n), n % 2 == 0, 0.3 * n));
    std::vector<idle::ShiftRow> one = idle::ageCell(config, cell, 1);
    std::vector<idle::ShiftRow> four = idle::ageCell(config, cell, 4);
    ASSERT_EQ(one.size(), 5u);
    for (size_t n = 0; n < 5; ++n) {
        EXPECT_EQ(four[n].transistor, one[n].transistor);
        EXPECT_EQ(four[n].shift, one[n].shift);
    }

    cell.transistors.clear();
    EXPECT_NE(failureText([&] { idle::ageCell(config, cell, 1); }).find("nand3_1"), std::string::npos);
}

TEST(ShiftFiles, OneWorkloadAndOneFilePerCell)
{
    idle::PdoConfig config = idle::loadPdoConfig(std::string(PROJECT_ROOT) + "/config/pdo_assumed.toml");
    std::string folder = scratchFolder("shifts-stress-files");
    auto file = [&](const std::string& name, const std::string& cell, const std::string& workload) {
        idle::CellStress stress;
        stress.cell = cell;
        stress.workload = workload;
        stress.golden = "digital";
        stress.vdd = 1.8;
        stress.transistors = {held("X0", true, 1.8), held("X1", false, 0.0)};
        std::string path = folder + "/" + name;
        idle::writeStress(path, stress);
        return path;
    };
    std::string nand = file("nand.json", "sky130_fd_sc_hd__nand3_1", "random");
    std::string inv = file("inv.json", "sky130_fd_sc_hd__inv_8", "random");
    std::string sleep = file("sleep.json", "sky130_fd_sc_hd__inv_8", "sleep");
    std::string again = file("again.json", "sky130_fd_sc_hd__nand3_1", "random");

    std::vector<idle::ShiftRow> rows = idle::ageStressFiles(config, {nand, inv}, 2);
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_EQ(rows[2].cell, "sky130_fd_sc_hd__inv_8");
    EXPECT_NEAR(rows[0].shift, idle::dcShift(config, true, 1.8, config.lifetime), 1e-12);

    EXPECT_NE(failureText([&] { idle::ageStressFiles(config, {nand, sleep}, 1); }).find(sleep), std::string::npos);
    EXPECT_NE(failureText([&] { idle::ageStressFiles(config, {nand, inv, again}, 1); }).find(again), std::string::npos);
    std::string missing = folder + "/absent.json";
    EXPECT_NE(failureText([&] { idle::ageStressFiles(config, {nand, missing}, 1); }).find(missing), std::string::npos);
    EXPECT_THROW(idle::ageStressFiles(config, {}, 1), idle::FlowError);
    std::filesystem::remove_all(folder);
}

TEST(ShiftTable, EarlierAgesWriteAndReadBack)
{
    idle::ShiftRow row = {"sky130_fd_sc_hd__inv_8", "X0", "pfet", "digital", 0.25, 0.0325, {}};
    row.earlier = {{1.0, 0.0243}, {3.0, 0.0284}};
    idle::ShiftRow other = row;
    other.transistor = "X1";
    std::string folder = scratchFolder("shifts-ages");
    std::string path = folder + "/inv.csv";
    idle::writeShifts(path, {row, other});
    std::vector<std::string> lines = idle::split(idle::readFile(path), '\n');
    EXPECT_EQ(lines[0], "cell,transistor,polarity,golden,duty_cycle,dvth_mV,dvth_1y_mV,dvth_3y_mV");
    EXPECT_EQ(lines[1], "sky130_fd_sc_hd__inv_8,X0,pfet,digital,0.25,32.5,24.3,28.4");

    std::vector<idle::ShiftRow> back = idle::readShifts(path);
    ASSERT_EQ(back.size(), 2u);
    ASSERT_EQ(back[1].earlier.size(), 2u);
    EXPECT_EQ(back[1].earlier[1].first, 3.0);
    EXPECT_NEAR(back[1].earlier[1].second, 0.0284, 1e-12);
    EXPECT_NEAR(back[1].shift, 0.0325, 1e-12);

    // Rows with other ages than the first are refused, in either order
    other.earlier = {{1.0, 0.0243}};
    EXPECT_NE(failureText([&] { idle::writeShifts(path, {row, other}); }).find("X1"), std::string::npos);
    EXPECT_NE(failureText([&] { idle::writeShifts(path, {other, row}); }).find("X0"), std::string::npos);
    other.earlier = {{1.0, 0.0243}, {2.0, 0.0284}};
    EXPECT_NE(failureText([&] { idle::writeShifts(path, {row, other}); }).find("X1"), std::string::npos);

    std::filesystem::remove_all(folder);
}

TEST(ShiftAges, RowsHoldEveryReportAgeFromOneFold)
{
    idle::PdoConfig config = idle::loadPdoConfig(std::string(PROJECT_ROOT) + "/config/pdo_assumed.toml");
    idle::CellStress cell;
    cell.cell = "sky130_fd_sc_hd__inv_8";
    cell.golden = "digital";
    cell.vdd = 1.8;
    cell.transistors = {held("X0", true, 1.8), held("X1", false, 0.9)};
    cell.transistors[1].intervals = {{4e-9, 1.8}, {6e-9, 0.0}};
    std::vector<idle::ShiftRow> rows = idle::ageCell(config, cell, 2);
    ASSERT_EQ(rows.size(), 2u);
    for (size_t n = 0; n < 2; ++n) {
        const idle::ShiftRow& row = rows[n];
        ASSERT_EQ(row.earlier.size(), 2u);
        EXPECT_EQ(row.earlier[0].first, 1.0);
        EXPECT_EQ(row.earlier[1].first, 3.0);
        std::printf("%s: %.3f, %.3f, %.3f mV at 1, 3 and 10 years\n", row.transistor.c_str(), row.earlier[0].second * 1e3,
                    row.earlier[1].second * 1e3, row.shift * 1e3);
        EXPECT_NEAR(row.earlier[0].second, idle::meanShift(config, cell.transistors[n], idle::kSecondsPerYear), 1e-15);
        EXPECT_NEAR(row.earlier[1].second, idle::meanShift(config, cell.transistors[n], 3 * idle::kSecondsPerYear), 1e-15);
        EXPECT_GT(row.earlier[1].second, row.earlier[0].second);
        EXPECT_GT(row.shift, row.earlier[1].second);
    }
    EXPECT_NEAR(rows[0].earlier[0].second, idle::dcShift(config, true, 1.8, idle::kSecondsPerYear), 1e-12);
}
