// Configuration file tests
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <functional>
#include <string>
#include <tuple>
#include <vector>

#include "ageing/occupancy.h"
#include "characterise/grid.h"
#include "common/project.h"
#include "support.h"
#include "workload/vectors.h"

using namespace idle;

namespace {

const std::string root = PROJECT_ROOT;

struct ConfigFile {
    std::string name;  // below config/
    std::function<void(const std::string&)> load;
};

const std::vector<ConfigFile>& configFiles()
{
    static const std::vector<ConfigFile> files = {
        {"cells.toml", [](const std::string& path) { loadProject(path); }},
        {"workloads.toml", [](const std::string& path) { loadWorkloads(path); }},
        {"pdo_assumed.toml", [](const std::string& path) { loadPdoConfig(path); }},
        {"grids/sky130_fd_sc_hd.toml", [](const std::string& path) { readGrids(path); }},
    };
    return files;
}

const ConfigFile& configFile(const std::string& name)
{
    for (const ConfigFile& file : configFiles())
        if (file.name == name)
            return file;
    throw FlowError("no configuration file " + name + " under test");
}

struct Edited {
    std::string text;
    int line = 0;  // of the new or changed line
};

// Find the line that starts with `anchor`, below `header` when one is given
size_t lineStart(const std::string& text, const std::string& header, const std::string& anchor)
{
    size_t from = 0;
    if (!header.empty()) {
        from = text.find(header + "\n");
        if (from == std::string::npos)
            throw FlowError("no line " + header + " in the committed file");
    }
    if (from == 0 && startsWith(text, anchor))
        return 0;
    size_t start = text.find("\n" + anchor, from);
    if (start == std::string::npos)
        throw FlowError("no line " + anchor + " in the committed file");
    return start + 1;
}

int lineNumber(const std::string& text, size_t position)
{
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + position, '\n'));
}

// Insert a line below the anchor line
Edited insertBelow(const std::string& text, const std::string& header, const std::string& anchor, const std::string& line)
{
    size_t end = text.find('\n', lineStart(text, header, anchor)) + 1;
    std::string changed = text.substr(0, end) + line + "\n" + text.substr(end);
    return {changed, lineNumber(changed, end)};
}

// Replace the anchor line
Edited replaceLine(const std::string& text, const std::string& header, const std::string& anchor, const std::string& line)
{
    size_t start = lineStart(text, header, anchor);
    std::string changed = text.substr(0, start) + line + text.substr(text.find('\n', start));
    return {changed, lineNumber(changed, start)};
}

struct EditCase {
    std::string file;
    std::string header;  // empty: the top level
    std::string anchor;
    std::string line;
    std::vector<std::string> parts;  // besides the path and the line, the message holds these
};

// Load an edited copy and expect a failure that names the copy, the line and every part
void expectEditFails(const std::string& folder, const EditCase& edit, bool replace)
{
    SCOPED_TRACE(edit.file + ": " + edit.line);
    std::string text = readFile(root + "/config/" + edit.file);
    Edited changed = replace ? replaceLine(text, edit.header, edit.anchor, edit.line)
                             : insertBelow(text, edit.header, edit.anchor, edit.line);
    std::string path = support::writeScratch(folder, std::filesystem::path(edit.file).filename().string(), changed.text);
    std::vector<std::string> parts = edit.parts;
    parts.push_back(path);
    parts.push_back("line " + std::to_string(changed.line));
    support::expectFailure([&] { configFile(edit.file).load(path); }, parts);
}

}  // namespace

TEST(ConfigFiles, CommittedFilesLoad)
{
    for (const ConfigFile& file : configFiles()) {
        SCOPED_TRACE(file.name);
        EXPECT_EQ(support::failureText([&] { file.load(root + "/config/" + file.name); }), "");
    }
    // Every library's grid file, not only the one edited below
    int grids = 0;
    for (const auto& entry : std::filesystem::directory_iterator(root + "/config/grids")) {
        SCOPED_TRACE(entry.path().string());
        EXPECT_FALSE(readGrids(entry.path().string()).empty());
        ++grids;
    }
    EXPECT_GE(grids, 2);
}

TEST(ConfigFiles, UnknownTopLevelKeyFails)
{
    std::string folder = support::scratchFolder("config-top-keys");
    for (const EditCase& edit : std::vector<EditCase>{
             {"cells.toml", "", "vdd =", "vdd_nominal = 1.8", {"unknown key 'vdd_nominal'"}},
             {"workloads.toml", "", "# Workloads", "seed = 2", {"unknown key 'seed'"}},
             {"pdo_assumed.toml", "", "lifetime_s =", "lifetime_years = 20", {"unknown key 'lifetime_years'"}},
             {"grids/sky130_fd_sc_hd.toml", "", "# Index grids", "version = 2", {"'version'"}},
         })
        expectEditFails(folder, edit, false);

    // A table of its own is a key of the top level too
    expectEditFails(folder, {"pdo_assumed.toml", "[pbti]", "emission_activation_energy_eV =", "[hci]", {"unknown key 'hci'"}}, false);
    std::filesystem::remove_all(folder);
}

TEST(ConfigFiles, UnknownNestedKeyFails)
{
    std::string folder = support::scratchFolder("config-nested-keys");
    for (const EditCase& edit : std::vector<EditCase>{
             {"cells.toml", "[[library]]", "kit =", "corner = \"tt_025C_1v80\"", {"[[library]] sky130_fd_sc_hdll", "unknown key 'corner'"}},
             {"cells.toml", "kit = \"sky130hd\"", "lef =", "lef_merged = \"x.lef\"", {"[[library]] sky130_fd_sc_hd", "unknown key 'lef_merged'"}},
             {"workloads.toml", "[sleep]", "sleep_vectors =", "seed = 1", {"[sleep]", "unknown key 'seed'"}},
             {"workloads.toml", "[random]", "ramp_s =", "ramp = 100e-12", {"[random]", "unknown key 'ramp'"}},
             {"pdo_assumed.toml", "[nbti]", "correlation =", "activation_energy_eV = 0.5", {"[nbti]", "unknown key 'activation_energy_eV'"}},
             {"pdo_assumed.toml", "[pbti]", "emission_activation_energy_eV =", "lifetime_years = 20", {"[pbti]", "unknown key 'lifetime_years'"}},
             {"grids/sky130_fd_sc_hd.toml", "[sky130_fd_sc_hd__nand3_1]", "loads =", "loads_pf = [0.001, 0.01]",
              {"[sky130_fd_sc_hd__nand3_1]", "unknown key 'loads_pf'"}},
         })
        expectEditFails(folder, edit, false);
    std::filesystem::remove_all(folder);
}

TEST(ConfigFiles, SyntaxErrorGivesLineAndColumn)
{
    std::string folder = support::scratchFolder("config-syntax");
    for (const auto& [file, header, anchor] : std::vector<std::tuple<std::string, std::string, std::string>>{
             {"cells.toml", "", "temperature ="},
             {"workloads.toml", "[random]", "period_s ="},
             {"pdo_assumed.toml", "[pbti]", "correlation ="},
             {"grids/sky130_fd_sc_hd.toml", "[sky130_fd_sc_hd__nand3_1]", "slews ="},
         }) {
        SCOPED_TRACE(file);
        std::string text = readFile(root + "/config/" + file);
        // The second '=' stands in column 10
        Edited changed = insertBelow(text, header, anchor, "broken = = 1");
        std::string path = support::writeScratch(folder, "syntax.toml", changed.text);
        support::expectFailure([&] { configFile(file).load(path); }, {path + ":" + std::to_string(changed.line) + ":10: "});
    }

    // An unclosed table header
    std::string path = support::writeScratch(folder, "header.toml", "[random]\nvectors = 10\n[sleep\n");
    support::expectFailure([&] { loadWorkloads(path); }, {path + ":3:"});
    std::filesystem::remove_all(folder);
}

TEST(ConfigFiles, MissingFileFailsNamingIt)
{
    std::string folder = support::scratchFolder("config-missing");
    for (const ConfigFile& file : configFiles()) {
        SCOPED_TRACE(file.name);
        std::string path = folder + "/absent.toml";
        support::expectFailure([&] { file.load(path); }, {path});
    }
    std::filesystem::remove_all(folder);
}

TEST(ConfigFiles, ValueOfTheWrongTypeFails)
{
    std::string folder = support::scratchFolder("config-types");
    for (const EditCase& edit : std::vector<EditCase>{
             {"cells.toml", "", "vdd =", "vdd = \"1.8\"", {"'vdd'", "not a finite number"}},
             {"cells.toml", "[[library]]", "kit =", "kit = 130", {"[[library]] sky130_fd_sc_hdll", "'kit'", "not text"}},
             {"workloads.toml", "[random]", "period_s =", "period_s = \"10n\"", {"[random]", "'period_s'", "not a finite number"}},
             {"pdo_assumed.toml", "", "vref =", "vref = \"1.8\"", {"'vref'", "not a finite number"}},
             {"pdo_assumed.toml", "[pbti]", "correlation =", "correlation = true", {"[pbti]", "'correlation'", "not a finite number"}},
             {"pdo_assumed.toml", "[nbti]", "defects_per_um2 =", "defects_per_um2 = nan", {"[nbti]", "'defects_per_um2'", "not a finite number"}},
             {"pdo_assumed.toml", "", "report_years =", "report_years = [1.0, \"3\"]", {"'report_years'", "not a finite number"}},
             {"grids/sky130_fd_sc_hd.toml", "[sky130_fd_sc_hd__inv_8]", "slews =", "slews = [0.01, \"0.1\"]",
              {"[sky130_fd_sc_hd__inv_8]", "'slews'", "not a finite number"}},
         })
        expectEditFails(folder, edit, true);

    // A whole number is read as a number
    std::string text = readFile(root + "/config/cells.toml");
    std::string path = support::writeScratch(folder, "whole.toml", replaceLine(text, "", "vdd =", "vdd = 2").text);
    EXPECT_EQ(loadProject(path).vdd, 2.0);
    std::filesystem::remove_all(folder);
}

TEST(ConfigFiles, SampleAndModelFilesMustLieInTheProject)
{
    std::string folder = support::scratchFolder("config-sample");
    std::string text = readFile(root + "/config/cells.toml");
    for (const auto& [anchor, line, part] : std::vector<std::tuple<std::string, std::string, std::string>>{
             {"sample_cells =", "sample_cells = [\"nand3_1\", \"a21o_6\"]", "sample cell a21o_6 is not among the cells"},
             {"sample_cells =", "sample_cells = []", "'sample_cells' names no cell"},
             {"sample_analog_library =", "sample_analog_library = \"nokit\"", "sample_analog_library nokit is no [[library]]"},
             {"sample_workload =", "# no workload", "'sample_workload'"},
             {"model_files =", "model_files = []", "'model_files' names no file"},
             {"model_files =", "# no model files", "'model_files'"},
         }) {
        std::printf("  %s\n", line.c_str());
        std::string path = support::writeScratch(folder, "cells.toml", replaceLine(text, "", anchor, line).text);
        support::expectFailure([&] { loadProject(path); }, {path, part});
    }
    std::filesystem::remove_all(folder);
}
