// Netlist reader and writer tests
#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <algorithm>
#include <set>

#include "common/error.h"
#include "common/project.h"
#include "common/text.h"
#include "netlist/netlist.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

namespace {

const std::string root = PROJECT_ROOT;
const std::string cases = root + "/tests/cases/netlist/";

LibraryInfo testLibrary(const std::string& name, const std::string& file, const std::string& form)
{
    LibraryInfo library;
    library.name = name;
    library.kit = "nokit";
    library.netlist = cases + file;
    library.netlistForm = form;
    return library;
}

}  // namespace

TEST(NetlistKit, HdInverterReadsAsWritten)
{
    Project project = loadProject(root + "/config/cells.toml");
    CellNetlist cell = readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__inv_8");
    ASSERT_EQ(cell.transistors.size(), 16u);
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));

    const Transistor& nfet = cell.transistor("X0");
    EXPECT_FALSE(nfet.pfet);
    EXPECT_EQ(nfet.drain, "VGND");
    EXPECT_EQ(nfet.gate, "A");
    EXPECT_EQ(nfet.source, "Y");
    EXPECT_EQ(nfet.body, "VNB");
    EXPECT_EQ(nfet.model, "sky130_fd_pr__nfet_01v8");
    EXPECT_DOUBLE_EQ(nfet.width, 0.65);
    EXPECT_DOUBLE_EQ(nfet.length, 0.15);
    EXPECT_DOUBLE_EQ(nfet.multiplier, 1);

    const Transistor& pfet = cell.transistor("X1");
    EXPECT_TRUE(pfet.pfet);
    EXPECT_DOUBLE_EQ(pfet.width, 1.0);
    EXPECT_EQ(pfet.deviceType, "pfet_01v8_hvt_w1_l0.15");

    EXPECT_EQ(cell.inputPins(), std::vector<std::string>{"A"});
    EXPECT_EQ(cell.outputPins(), std::vector<std::string>{"Y"});
    expectFailure([&] { cell.transistor("X99"); }, {"X99", "sky130_fd_sc_hd__inv_8"});
}

TEST(NetlistKit, HdAndHdllNfetsAreDifferentDeviceTypes)
{
    Project project = loadProject(root + "/config/cells.toml");
    CellNetlist hd = readKitCell(project.library("sky130_fd_sc_hd"), "sky130_fd_sc_hd__nand3_1");
    CellNetlist hdll = readKitCell(project.library("sky130_fd_sc_hdll"), "sky130_fd_sc_hdll__nand3_1");
    EXPECT_EQ(hd.transistor("X1").deviceType, "nfet_01v8_w0.65_l0.15");
    EXPECT_EQ(hdll.transistor("MMN0").deviceType, "nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28");
    EXPECT_NE(hd.transistor("X1").deviceType, hdll.transistor("MMN0").deviceType);

    // Count the types of every cell of the flow and of the later cells, in both kits
    std::vector<CellNetlist> cells;
    std::vector<std::string> names = project.cells;
    names.insert(names.end(), project.laterCells.begin(), project.laterCells.end());
    for (const LibraryInfo& library : project.libraries)
        for (const std::string& name : names)
            cells.push_back(readKitCell(library, fullCellName(library.name, name)));
    ASSERT_EQ(cells.size(), 16u);
    std::vector<DeviceType> types = collectDeviceTypes(cells);
    std::vector<std::string> keys;
    for (const DeviceType& type : types) {
        std::printf("%s: %zu of the %zu cells\n", type.key.c_str(), type.users.size(), cells.size());
        keys.push_back(type.key);
    }
    EXPECT_EQ(keys, (std::vector<std::string>{"nfet_01v8_w0.65_l0.15", "nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28",
                                              "pfet_01v8_hvt_w1_l0.15", "pfet_01v8_hvt_w1_l0.18_sa0.265_sb0.265_sd0.28"}));
    EXPECT_EQ(types[1].users.count("sky130_fd_sc_hd__inv_8"), 0u);
    EXPECT_EQ(types[0].users.at("sky130_fd_sc_hd__inv_8").size(), 8u);
}

// hdll a21oi_2 gives each device m=2 where hd draws two devices, so the twins must still drive with the same width
TEST(NetlistKit, A21oi2TwinsHaveTheSameWidthOfEachPolarity)
{
    Project project = loadProject(root + "/config/cells.toml");

    // Sum w times m and mult over each polarity of both twins
    double widths[2][2] = {};  // [hdll][pfet], um
    for (bool hdll : {false, true}) {
        std::string library = hdll ? "sky130_fd_sc_hdll" : "sky130_fd_sc_hd";
        CellNetlist cell = readKitCell(project.library(library), fullCellName(library, "a21oi_2"));
        size_t devices[2] = {};
        for (const Transistor& device : cell.transistors) {
            EXPECT_DOUBLE_EQ(device.multiplier, hdll ? 2 : 1) << cell.name << " " << device.name;
            widths[hdll][device.pfet] += device.width * device.multiplier;
            ++devices[device.pfet];
        }
        std::printf("%s: %zu nfets of %.2f um in all, %zu pfets of %.2f um in all\n", cell.name.c_str(), devices[0],
                    widths[hdll][0], devices[1], widths[hdll][1]);
    }

    EXPECT_NEAR(widths[1][0], widths[0][0], 1e-9) << "nfet width";
    EXPECT_NEAR(widths[1][1], widths[0][1], 1e-9) << "pfet width";
}

TEST(NetlistCdl, ConvertsAsSignoffReadsIt)
{
    LibraryInfo library = testLibrary("test_cdl", "small.cdl", "cdl");
    CellNetlist cell = readKitCell(library, "test_cdl__nand2_2");
    ASSERT_EQ(cell.transistors.size(), 4u);

    const Transistor& nfet = cell.transistor("MMN1");
    EXPECT_EQ(nfet.model, "sky130_fd_pr__nfet_01v8");
    EXPECT_EQ(nfet.drain, "sndA");
    EXPECT_EQ(nfet.source, "VGND");
    EXPECT_DOUBLE_EQ(nfet.multiplier, 6);
    EXPECT_DOUBLE_EQ(nfet.gateArea(), 0.65 * 0.15);
    std::vector<std::pair<std::string, std::string>> kept = {{"m", "2"},     {"w", "0.65"},   {"l", "0.15"},
                                                             {"mult", "3"},  {"sa", "0.265"}, {"sb", "0.265"},
                                                             {"sd", "0.28"}};
    EXPECT_EQ(nfet.parameters, kept);
    EXPECT_TRUE(cell.transistor("MMP0").pfet);
    EXPECT_DOUBLE_EQ(cell.transistor("MMP0").multiplier, 2);

    std::string text = spiceText(cell);
    EXPECT_NE(text.find("XMMN1 sndA B VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=3 sa=0.265 sb=0.265 sd=0.28\n"),
              std::string::npos)
        << text;
    EXPECT_EQ(text.find("topography"), std::string::npos);
    EXPECT_EQ(text.find("area"), std::string::npos);
    EXPECT_EQ(text.find("perim"), std::string::npos);
    EXPECT_TRUE(startsWith(text, "* "));
    EXPECT_NE(text.find("\n.subckt test_cdl__nand2_2 A B VGND VNB VPB VPWR Y\n"), std::string::npos);
    EXPECT_TRUE(endsWith(text, ".ends\n"));
}

TEST(NetlistCdl, WrittenNetlistReadsBack)
{
    LibraryInfo library = testLibrary("test_cdl", "small.cdl", "cdl");
    CellNetlist cell = readKitCell(library, "test_cdl__nand2_2");
    std::string folder = scratchFolder("netlist-read-back");
    std::string path = writeScratch(folder, "test_cdl__nand2_2.sp", spiceText(cell));

    std::map<std::string, double> shifts;
    CellNetlist back = readCellNetlist(path, shifts);
    EXPECT_TRUE(shifts.empty());
    EXPECT_EQ(back.name, cell.name);
    EXPECT_EQ(back.ports, cell.ports);
    ASSERT_EQ(back.transistors.size(), cell.transistors.size());
    for (size_t i = 0; i < cell.transistors.size(); ++i) {
        const Transistor& a = cell.transistors[i];
        const Transistor& b = back.transistors[i];
        EXPECT_EQ(a.name, b.name);
        EXPECT_EQ(std::vector<std::string>({a.drain, a.gate, a.source, a.body, a.model, a.deviceType}),
                  std::vector<std::string>({b.drain, b.gate, b.source, b.body, b.model, b.deviceType}));
        EXPECT_EQ(a.parameters, b.parameters);
        EXPECT_EQ(a.multiplier, b.multiplier);
    }
    EXPECT_EQ(spiceText(back), spiceText(cell));
    std::filesystem::remove_all(folder);
}

TEST(NetlistGarbled, FailsNamingTheFile)
{
    expectFailure([] { readKitCell(testLibrary("test_cdl", "no_ends.cdl", "cdl"), "test_cdl__inv_1"); },
                  {"no_ends.cdl", "test_cdl__inv_1", ".ends"});
    expectFailure([] { readKitCell(testLibrary("test_spice", "missing_node.spice", "spice"), "test_spice__inv_1"); },
                  {"missing_node.spice", "X1", "3 nodes"});
    expectFailure([] { readKitCell(testLibrary("test_spice", "bad_width.spice", "spice"), "test_spice__inv_1"); },
                  {"bad_width.spice", "X0", "wide"});
    expectFailure([] { readKitCell(testLibrary("test_spice", "small.spice", "spice"), "test_spice__nocell_1"); },
                  {"small.spice", "test_spice__nocell_1"});
    expectFailure([] { readKitCell(testLibrary("test_spice", "absent.spice", "spice"), "test_spice__inv_1"); },
                  {"absent.spice"});

    // A CDL device read as the SPICE form is no X transistor
    expectFailure([] { readKitCell(testLibrary("test_spice", "small.cdl", "spice"), "test_cdl__inv_1"); },
                  {"small.cdl", "MMIP0"});

    CellNetlist unused = readKitCell(testLibrary("test_spice", "unused_port.spice", "spice"), "test_spice__inv_1");
    expectFailure([&] { unused.inputPins(); }, {"port B", "test_spice__inv_1"});
    expectFailure([&] { unused.outputPins(); }, {"port B", "test_spice__inv_1"});
}

TEST(NetlistGarbled, WrittenNetlistFailsNamingTheFile)
{
    std::string folder = scratchFolder("netlist-garbled");
    std::string good = spiceText(readKitCell(testLibrary("test_spice", "small.spice", "spice"), "test_spice__nand2_2"));

    auto attempt = [&](const std::string& name, const std::string& text, const std::vector<std::string>& parts) {
        std::string path = writeScratch(folder, name, text);
        std::vector<std::string> expected = parts;
        expected.push_back(path);
        expectFailure([&] { readCellNetlist(path); }, expected);
    };
    attempt("no_ends.sp", good.substr(0, good.find(".ends")), {".ends"});
    attempt("foreign.sp", "* some other tool\n" + good.substr(good.find('\n') + 1), {"idle-stress"});
    std::string shortened = good;
    shortened.replace(shortened.find("X2 Y A a_27_47# VNB"), 19, "X2 Y A a_27_47#");
    attempt("missing_node.sp", shortened, {"X2", "3 nodes"});
    std::string resistor = good;
    resistor.insert(resistor.find(".ends"), "R1 Y VGND 1k\n");
    attempt("resistor.sp", resistor, {"R1"});
    attempt("stray.sp", good + "X9 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n", {"X9"});
    expectFailure([&] { readCellNetlist(folder + "/absent.sp"); }, {folder + "/absent.sp"});
    std::filesystem::remove_all(folder);
}

namespace {

// Device types of three cells of the small test netlists, two of them in the CDL form
std::vector<DeviceType> smallCellTypes()
{
    return collectDeviceTypes({readKitCell(testLibrary("test_cdl", "small.cdl", "cdl"), "test_cdl__nand2_2"),
                               readKitCell(testLibrary("test_cdl", "small.cdl", "cdl"), "test_cdl__inv_1"),
                               readKitCell(testLibrary("test_spice", "small.spice", "spice"), "test_spice__nand2_2")});
}

}  // namespace

TEST(NetlistDevices, ListReadsBack)
{
    std::vector<DeviceType> types = smallCellTypes();
    ASSERT_EQ(types.size(), 4u);
    EXPECT_EQ(types[1].users.at("test_cdl__nand2_2"), (std::vector<std::string>{"MMN0", "MMN1"}));
    EXPECT_EQ(types[1].users.at("test_cdl__inv_1"), std::vector<std::string>{"MMIN0"});

    std::string folder = scratchFolder("netlist-devices");
    writeDeviceList(folder + "/devices.toml", types);
    std::vector<DeviceType> back = readDeviceList(folder + "/devices.toml");
    ASSERT_EQ(back.size(), types.size());
    for (size_t i = 0; i < types.size(); ++i) {
        EXPECT_EQ(back[i].key, types[i].key);
        EXPECT_EQ(back[i].model, types[i].model);
        EXPECT_EQ(back[i].pfet, types[i].pfet);
        EXPECT_EQ(back[i].parameters, types[i].parameters);
        EXPECT_EQ(back[i].users, types[i].users);
    }

    std::string garbled = writeScratch(folder, "garbled.toml", "[[device]]\nkey = \"nfet\"\nmodel = \"m\"\npolarity = \"xfet\"\n");
    expectFailure([&] { readDeviceList(garbled); }, {"garbled.toml", "xfet"});
    std::string broken = writeScratch(folder, "broken.toml", "[[device]\n");
    expectFailure([&] { readDeviceList(broken); }, {"broken.toml:1:"});
    expectFailure([&] { readDeviceList(folder + "/absent.toml"); }, {"absent.toml"});

    // Refuse a key the writer never writes, at each level of the file
    std::string good = readFile(folder + "/devices.toml");
    std::string stray = writeScratch(folder, "stray.toml", "corner = \"tt\"\n" + good);
    expectFailure([&] { readDeviceList(stray); }, {"stray.toml", "'corner'", "line 1"});
    std::string strayDevice = good;
    strayDevice.insert(strayDevice.find("model = "), "width = 1\n");
    expectFailure([&] { readDeviceList(writeScratch(folder, "stray_device.toml", strayDevice)); },
                  {"stray_device.toml [[device]]", "'width'"});
    std::string strayUser = good;
    strayUser.insert(strayUser.find("transistors = "), "fingers = 2\n");
    expectFailure([&] { readDeviceList(writeScratch(folder, "stray_user.toml", strayUser)); },
                  {"stray_user.toml [[device.user]]", "'fingers'"});
    std::filesystem::remove_all(folder);
}

// The types of one library are those of its cells; a cell name holds its library as the prefix
TEST(NetlistDevices, TypesOfLibrariesFollowTheCellNames)
{
    std::vector<DeviceType> types = smallCellTypes();
    auto keys = [](const std::vector<DeviceType>& list) {
        std::vector<std::string> found;
        for (const DeviceType& type : list)
            found.push_back(type.key);
        return found;
    };
    std::vector<std::string> cdl, spice;
    for (const DeviceType& type : types)
        (type.users.count("test_spice__nand2_2") ? spice : cdl).push_back(type.key);
    std::printf("test_cdl: %zu types, test_spice: %zu types\n", cdl.size(), spice.size());
    ASSERT_FALSE(cdl.empty());
    ASSERT_FALSE(spice.empty());

    EXPECT_EQ(keys(typesOfLibraries(types, {"test_cdl"}, "devices.toml")), cdl);
    EXPECT_EQ(keys(typesOfLibraries(types, {"test_spice"}, "devices.toml")), spice);
    EXPECT_EQ(keys(typesOfLibraries(types, {"test_spice", "test_cdl"}, "devices.toml")), keys(types));
    EXPECT_EQ(keys(typesOfLibraries(types, {}, "devices.toml")), keys(types));

    // A library whose name is only the start of another's, and one with no cell, find nothing
    std::printf("libraries test and nokit\n");
    expectFailure([&] { typesOfLibraries(types, {"test"}, "devices.toml"); }, {"devices.toml", "library test"});
    expectFailure([&] { typesOfLibraries(types, {"test_cdl", "nokit"}, "devices.toml"); }, {"devices.toml", "nokit"});
}

TEST(NetlistTwins, MissingTwinIsListed)
{
    Project project;
    project.corner = "tt_025C_1v80";
    project.cells = {"nand2_2"};
    project.laterCells = {"inv_1"};
    project.libraries = {testLibrary("test_cdl", "small.cdl", "cdl"), testLibrary("test_spice", "small.spice", "spice")};

    std::string folder = scratchFolder("netlist-twins");
    NetlistRun run = writeFreshNetlists(project, folder + "/netlists", folder + "/netlists/devices.toml",
                                        folder + "/twins.md");
    EXPECT_EQ(run.missing, std::vector<std::string>{"test_spice__inv_1"});
    EXPECT_EQ(run.netlists.size(), 3u);
    EXPECT_TRUE(std::filesystem::exists(folder + "/netlists/tt_025C_1v80/test_cdl__inv_1.sp"));
    EXPECT_TRUE(std::filesystem::exists(folder + "/netlists/tt_025C_1v80/test_spice__nand2_2.sp"));
    EXPECT_FALSE(std::filesystem::exists(folder + "/netlists/tt_025C_1v80/test_spice__inv_1.sp"));
    EXPECT_EQ(readDeviceList(folder + "/netlists/devices.toml").size(), 4u);

    std::string report = readFile(folder + "/twins.md");
    EXPECT_NE(report.find("| inv_1 | later | present | missing | missing in test_spice |"), std::string::npos) << report;
    EXPECT_NE(report.find("| nand2_2 | now | present | present | yes |"), std::string::npos) << report;

    // No cell at all is an error
    project.cells = {"nocell_1"};
    project.laterCells = {};
    expectFailure([&] { writeFreshNetlists(project, folder + "/none", folder + "/none/devices.toml", folder + "/none.md"); },
                  {"no cell"});
    std::filesystem::remove_all(folder);
}

// Stack nets are the inner nets that no gate reaches: nand3_1 has two and nand2_1 one, while inv_8 has no inner
// net and buf_4's drives the output stage's gates
TEST(NetlistKit, StackNetsOfTheKitCells)
{
    Project project = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    const LibraryInfo& library = project.library("sky130_fd_sc_hd");
    const std::pair<const char*, std::vector<std::string>> cells[] = {
        {"nand3_1", {"a_109_47#", "a_193_47#"}}, {"inv_8", {}}, {"buf_4", {}}, {"nand2_1", {"a_113_47#"}}};
    for (const auto& [name, nets] : cells) {
        CellNetlist cell = readKitCell(library, fullCellName(library.name, name));
        std::vector<std::string> found = cell.stackNets();
        std::sort(found.begin(), found.end());
        std::printf("%s: %zu stack nets\n", name, found.size());
        EXPECT_EQ(found, nets) << name;
    }
}
