// Shift range tests
#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <map>

#include "ageing/shifts.h"
#include "commands.h"
#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "netlist/netlist.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

namespace {

const std::string root = PROJECT_ROOT;
const std::string library = "sky130_fd_sc_hd";
const std::string agedCorner = "tt_025C_1v80_random_10y";

// The shift table of the hd inverter, one row spoilt in one column
struct Spoilt {
    std::string label;
    size_t column;  // 5 end of life, 6 and 7 the earlier ages
    std::string value;
};

const size_t spoiltRow = 5;

std::string inverterTable(const CellNetlist& cell, const Spoilt& spoilt)
{
    std::string text = "cell,transistor,polarity,golden,duty_cycle,dvth_mV,dvth_1y_mV,dvth_3y_mV\n";
    for (size_t n = 0; n < cell.transistors.size(); ++n) {
        const Transistor& device = cell.transistors[n];
        std::vector<std::string> fields = {cell.name, device.name, device.pfet ? "pfet" : "nfet", "digital", "0.5",
                                           device.pfet ? "32.5" : "20.5", device.pfet ? "24.1" : "14.8",
                                           device.pfet ? "28.2" : "17.5"};
        if (n == spoiltRow)
            fields[spoilt.column] = spoilt.value;
        for (size_t k = 0; k < fields.size(); ++k)
            text += (k ? "," : "") + fields[k];
        text += "\n";
    }
    return text;
}

std::vector<std::string> summaryRun(const std::string& folder)
{
    return {"summary", "--library", library, "--workloads", "random", "--folder", folder, "--config",
            root + "/config/pdo_assumed.toml"};
}

std::vector<std::string> agedRun(const std::string& folder, const std::string& table)
{
    return {"netlist", "--aged",  "--config", root + "/config/cells.toml", "--shifts", table,
            "--corner", agedCorner, "--golden", "digital", "--out", folder + "/netlists"};
}

}  // namespace

TEST(ShiftRange, ReaderTakesZeroToTheFitLimit)
{
    std::string folder = scratchFolder("shift-range-reader");
    const std::string header = "cell,transistor,polarity,golden,duty_cycle,dvth_mV,dvth_1y_mV\n";

    // Both ends of the range are read, in either column
    std::string edges = writeScratch(folder, "edges.csv",
                                     header + "c,X0,pfet,digital,0.5,100,100\nc,X1,nfet,digital,0.5,0,0\n");
    std::vector<ShiftRow> rows = readShifts(edges);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].shift, kShiftLimit);
    EXPECT_EQ(rows[0].earlier.at(0).second, kShiftLimit);
    EXPECT_EQ(rows[1].shift, 0.0);

    struct Case {
        std::string name, row, column;
    };
    std::vector<Case> cases = {
        {"past_end.csv", "c,X1,nfet,digital,0.5,100.001,20", "dvth_mV"},
        {"past_earlier.csv", "c,X1,nfet,digital,0.5,30,100.001", "dvth_1y_mV"},
        {"far_past.csv", "c,X1,nfet,digital,0.5,304277,20", "dvth_mV"},
        {"negative_end.csv", "c,X1,nfet,digital,0.5,-0.001,0", "dvth_mV"},
        {"negative_earlier.csv", "c,X1,nfet,digital,0.5,30,-0.001", "dvth_1y_mV"},
        {"garbled_end.csv", "c,X1,nfet,digital,0.5,3o.5,20", "dvth_mV"},
        {"garbled_earlier.csv", "c,X1,nfet,digital,0.5,30,2o", "dvth_1y_mV"},
    };
    for (const Case& item : cases) {
        std::string path = writeScratch(folder, item.name, header + "c,X0,pfet,digital,0.5,40,30\n" + item.row + "\n");
        expectFailure([&] { readShifts(path); }, {path + ":3", item.column});
    }
    std::filesystem::remove_all(folder);
}

TEST(ShiftRange, SummaryAndAgedNetlistStopOnTheSameRow)
{
    Project project = loadProject(root + "/config/cells.toml");
    CellNetlist cell = readKitCell(project.library(library), library + "__inv_8");
    ASSERT_GT(cell.transistors.size(), spoiltRow);
    std::string folder = scratchFolder("shift-range-steps");
    std::string table = folder + "/" + library + ".random.csv";
    std::string report = folder + "/" + library + ".md";
    std::string netlist = folder + "/netlists/" + agedCorner + "/" + cell.name + ".sp";
    std::string line = ":" + std::to_string(spoiltRow + 2) + ":";

    // Both steps take the limit itself and zero
    for (const Spoilt& edge : {Spoilt{"at the limit", 5, "100"}, Spoilt{"at the limit", 7, "100"},
                               Spoilt{"zero", 5, "0"}, Spoilt{"zero", 6, "0"}}) {
        std::printf("SummaryAndAgedNetlistStopOnTheSameRow: %s in column %zu\n", edge.label.c_str(), edge.column);
        writeFile(table, inverterTable(cell, edge));
        runSubcommand(addSummaryCommand, summaryRun(folder));
        EXPECT_NE(readFile(report).find(edge.value == "0" ? " 0.00 |" : " 100.00 |"), std::string::npos);
        runSubcommand(addNetlistCommand, agedRun(folder, table));
        std::map<std::string, double> shifts;
        readCellNetlist(netlist, shifts);
        EXPECT_EQ(shifts.size(), cell.transistors.size());
    }

    // Each spoilt row stops both steps, which leave their outputs as they were
    writeFile(report, "sentinel report\n");
    writeFile(netlist, "sentinel netlist\n");
    std::vector<Spoilt> spoilt = {
        {"just past the limit", 5, "100.001"}, {"just past the limit", 6, "100.001"},
        {"just past the limit", 7, "100.001"}, {"far past the limit", 5, "304277"},
        {"negative", 5, "-0.001"},             {"negative", 7, "-0.001"},
        {"garbled", 5, "2o.5"},                {"garbled", 6, "x"},
    };
    for (const Spoilt& item : spoilt) {
        std::printf("SummaryAndAgedNetlistStopOnTheSameRow: %s in column %zu\n", item.label.c_str(), item.column);
        writeFile(table, inverterTable(cell, item));
        expectFailure([&] { runSubcommand(addSummaryCommand, summaryRun(folder)); }, {table + line, item.value});
        expectFailure([&] { runSubcommand(addNetlistCommand, agedRun(folder, table)); }, {table + line, item.value});
        EXPECT_EQ(readFile(report), "sentinel report\n") << item.label;
        EXPECT_EQ(readFile(netlist), "sentinel netlist\n") << item.label;
    }
    std::filesystem::remove_all(folder);
}
