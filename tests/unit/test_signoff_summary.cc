// Sign-off summary tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "commands.h"
#include "report/summary.h"
#include "support.h"

using namespace idle;

namespace {

using Json = nlohmann::ordered_json;

std::string casePath(const std::string& name)
{
    return std::string(PROJECT_ROOT) + "/tests/cases/signoff/" + name;
}

Json loadCase(const std::string& name)
{
    return Json::parse(readFile(casePath(name)));
}

std::string writeCase(const std::string& folder, const std::string& name, const Json& document)
{
    return support::writeScratch(folder, name, document.dump(1) + "\n");
}

Json& itemNamed(Json& document, const std::string& check, const std::string& name)
{
    for (Json& item : document["checks"][check]["items"])
        if (item["name"] == name)
            return item;
    throw FlowError("the case has no " + check + " item " + name);
}

// Keep only the items of a check that pass, in reverse order when asked
void keepPassing(Json& document, const std::string& check, bool reverse)
{
    Json kept = Json::array();
    for (const Json& item : document["checks"][check]["items"])
        if (item["status"] == "pass")
            kept.push_back(item);
    if (reverse)
        std::reverse(kept.begin(), kept.end());
    document["checks"][check]["items"] = kept;
}

// Read a changed case back through a scratch file
SignoffReport readChanged(const std::string& folder, const std::string& name, const Json& document)
{
    return readSignoffReport(writeCase(folder, name, document));
}

std::string worstName(const SignoffReport& report)
{
    WorstItem worst = worstItem(report);
    return worst.item ? worst.item->check + "/" + worst.item->name : "";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// Expect reading the file to fail, naming the file and every part
void expectReadFails(const std::string& what, const std::string& path, std::vector<std::string> parts)
{
    std::string message = support::failureText([&] { readSignoffReport(path); });
    std::printf("SignoffSummaryInput: %s: %s\n", what.c_str(), message.c_str());
    EXPECT_FALSE(message.empty()) << what << " was read";
    parts.push_back(path);
    for (const std::string& part : parts)
        EXPECT_TRUE(contains(message, part)) << message << " lacks " << part;
}

}  // namespace

TEST(SignoffSummaryShare, HandComputedPoints)
{
    struct Case {
        ArcFigures figures;
        double share;
    };
    const std::vector<Case> cases = {
        {{105, 100, 100}, 1.0},            // 5 ps over a bound of 5 ps
        {{103, 100, 101}, 2 / 5.05},       // 2 ps over the 5% of 101 ps
        {{95, 100, 101}, 1.0},             // 5 ps under, against the lower end
        {{10, 10.5, 11}, 0.25},            // 0.5 ps under, against the 2 ps floor
        {{50, 49, 51}, 0.0},               // inside the range
        {{900, 1000, 1100}, 2.0},          // 100 ps under, against 50 ps
    };
    for (const Case& item : cases) {
        double share = boundShare(item.figures);
        std::printf("SignoffSummaryShare: table %g ps against ngspice [%g, %g] gives %.4f\n", item.figures.table,
                    item.figures.low, item.figures.high, share);
        EXPECT_NEAR(share, item.share, 1e-12);
    }

    SpecFigures most{0.00478875, 0.005, "fF", true};
    SpecFigures least{1250, 1000, "", false};
    std::printf("SignoffSummaryShare: 0.00478875 at most 0.005 gives %.4f, 1250 at least 1000 gives %.4f\n",
                boundShare(most), boundShare(least));
    EXPECT_NEAR(boundShare(most), 0.95775, 1e-12);
    EXPECT_NEAR(boundShare(least), 0.8, 1e-12);
}

TEST(SignoffSummaryParse, InsideAndOutsideTheForm)
{
    struct Inside {
        std::string text;
        double value, limit;
        std::string unit;
        bool atMost;
    };
    const std::vector<Inside> inside = {
        {"0.00478875 fF (at most 0.005) at stress_125C_1v80", 0.00478875, 0.005, "fF", true},
        {"1000 (at least 1000) at stress_125C_1v80", 1000, 1000, "", false},
        {"1000 (at least 1000)", 1000, 1000, "", false},
        {"1000 (at least 1000) x", 1000, 1000, "", false},
        {"1.5e-05 % (at most 0.3) at stress_125C_1v80", 1.5e-05, 0.3, "%", true},
        {"3 fF per pin (at most 4) at tt_025C_1v80", 3, 4, "fF per pin", true},
    };
    for (const Inside& item : inside) {
        std::printf("SignoffSummaryParse: inside: %s\n", item.text.c_str());
        SpecFigures figures = parseSpecText(item.text, "case");
        EXPECT_DOUBLE_EQ(figures.value, item.value) << item.text;
        EXPECT_DOUBLE_EQ(figures.limit, item.limit) << item.text;
        EXPECT_EQ(figures.unit, item.unit) << item.text;
        EXPECT_EQ(figures.atMost, item.atMost) << item.text;
    }

    const std::vector<std::string> outside = {
        "1000 (at least 1000)x",
        "1000 (at least 1000",
        "1000(at least 1000) at stress_125C_1v80",
        " 1000 (at least 1000)",
        "about 1000 (at least 1000)",
        "0.005 fF (at most) at stress_125C_1v80",
        "0.005 fF (below 0.005) at stress_125C_1v80",
        "0.005 fF (at most 0.005 fF) at stress_125C_1v80",
        "1.5 (at least 1, at most 2) at stress_125C_1v80",
        "no value was measured (got None), at stress_125C_1v80",
        "8.4501 % (at most 25), the median of 2848 entries",
        "0 (at least 0) at stress_125C_1v80",
        "0 fF (at most 0) at stress_125C_1v80",
        "",
    };
    for (const std::string& text : outside) {
        std::string message = support::failureText([&] { parseSpecText(text, "spec item case"); });
        std::printf("SignoffSummaryParse: outside: '%s': %s\n", text.c_str(), message.c_str());
        EXPECT_TRUE(contains(message, "spec item case")) << "'" << text << "' gave '" << message << "'";
    }
}

TEST(SignoffSummaryWorst, ArcsInBothOrders)
{
    std::string folder = support::scratchFolder("signoff-arcs");
    Json document = loadCase("arcs.json");
    const std::string delay = "arcs/sky130_fd_sc_hd__inv_8/tt_025C_1v80/delay/A-Y/fall";

    // Take the larger share from second place, then from first
    for (bool reverse : {false, true}) {
        Json changed = document;
        keepPassing(changed, "arcs", reverse);
        SignoffReport report = readChanged(folder, reverse ? "reversed.json" : "forward.json", changed);
        WorstItem worst = worstItem(report);
        std::printf("SignoffSummaryWorst: arcs %s: %s\n", reverse ? "reversed" : "as written", worstText(worst).c_str());
        EXPECT_EQ(worstName(report), delay);
        EXPECT_NEAR(worst.share, 1.0, 1e-12);
        EXPECT_EQ(worstText(worst), "`" + delay + "`: table 105 ps, ngspice 100 ps, 100.0% of its bound");
    }

    // Show a range of ngspice values when the larger share is gone
    document["checks"]["arcs"]["items"].erase(2);
    SignoffReport report = readChanged(folder, "range.json", document);
    std::printf("SignoffSummaryWorst: arcs without the 5 ps miss: %s\n", worstText(worstItem(report)).c_str());
    EXPECT_EQ(worstText(worstItem(report)),
              "`arcs/sky130_fd_sc_hd__inv_8/tt_025C_1v80/slew/A-Y/fall`: table 103 ps, ngspice 100 to 101 ps, 39.6% of its bound");
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryWorst, SpecInBothOrders)
{
    std::string folder = support::scratchFolder("signoff-spec");
    Json document = loadCase("spec.json");
    document["verdict"] = "PASS";
    for (bool reverse : {false, true}) {
        Json changed = document;
        keepPassing(changed, "spec", reverse);
        SignoffReport report = readChanged(folder, reverse ? "reversed.json" : "forward.json", changed);
        WorstItem worst = worstItem(report);
        std::printf("SignoffSummaryWorst: spec %s: %s\n", reverse ? "reversed" : "as written", worstText(worst).c_str());
        EXPECT_EQ(worstName(report), "spec/hd_nfet_capacitance_fF");
        EXPECT_NEAR(worst.share, 0.95775, 1e-12);
        EXPECT_EQ(worstText(worst), "`spec/hd_nfet_capacitance_fF`: 0.00478875 fF (at most 0.005), 95.8% of its bound");
    }

    // Rank an at-least row above the rest once it is met exactly
    itemNamed(document, "spec", "hd_nfet_points")["text"] = "1000 (at least 1000) at stress_125C_1v80";
    keepPassing(document, "spec", false);
    SignoffReport report = readChanged(folder, "points.json", document);
    std::printf("SignoffSummaryWorst: spec with 1000 points: %s\n", worstText(worstItem(report)).c_str());
    EXPECT_EQ(worstText(worstItem(report)), "`spec/hd_nfet_points`: 1000 (at least 1000), 100.0% of its bound");
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryWorst, FailingItemWins)
{
    std::string folder = support::scratchFolder("signoff-failing");

    // Take the first of two failing spec items over a met row of a larger share
    SignoffReport spec = readSignoffReport(casePath("spec.json"));
    std::printf("SignoffSummaryWorst: spec.json: %s\n", worstText(worstItem(spec)).c_str());
    EXPECT_EQ(worstText(worstItem(spec)), "`spec/hd_pfet_capacitance_fF`: 0.0109444 fF (at most 0.005) at stress_125C_1v80");

    // Take a failing arcs entry of no share over the passing 5 ps miss
    Json document = loadCase("arcs.json");
    document["verdict"] = "FAIL";
    itemNamed(document, "arcs", "sky130_fd_sc_hd__inv_8/tt_025C_1v80/slew/A-Y/rise")["status"] = "fail";
    SignoffReport arcs = readChanged(folder, "arcs.json", document);
    std::printf("SignoffSummaryWorst: failing arcs entry: %s\n", worstText(worstItem(arcs)).c_str());
    EXPECT_EQ(worstName(arcs), "arcs/sky130_fd_sc_hd__inv_8/tt_025C_1v80/slew/A-Y/rise");
    EXPECT_EQ(worstItem(arcs).share, 0);

    // Follow the order of the checks in the file, where logic comes before arcs
    itemNamed(document, "logic", "sky130_fd_sc_hd__inv_8/tt_025C_1v80/liberty/Y")["status"] = "error";
    SignoffReport ordered = readChanged(folder, "ordered.json", document);
    std::printf("SignoffSummaryWorst: failing logic and arcs items: %s\n", worstText(worstItem(ordered)).c_str());
    EXPECT_EQ(worstName(ordered), "logic/sky130_fd_sc_hd__inv_8/tt_025C_1v80/liberty/Y");
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryWorst, NoGatedItem)
{
    std::string folder = support::scratchFolder("signoff-ungated");
    Json document = loadCase("aged.json");
    document["checks"]["arcs"]["items"] = Json::array();
    SignoffReport report = readChanged(folder, "ungated.json", document);
    std::printf("SignoffSummaryWorst: no arcs entry and no spec row: %s\n", worstText(worstItem(report)).c_str());
    EXPECT_EQ(worstItem(report).item, nullptr);
    EXPECT_EQ(worstText(worstItem(report)), "no gated item");
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryMarkdown, KitMedianLine)
{
    std::string folder = support::scratchFolder("signoff-median");
    std::vector<SignoffReport> reports = {readSignoffReport(casePath("arcs.json")), readSignoffReport(casePath("aged.json"))};
    std::string text = signoffMarkdown(reports, "make signoff", "abc1234");
    std::printf("%s\n", text.c_str());
    EXPECT_TRUE(contains(text, "| hd | PASS | tt_025C_1v80 plain 8.45% | `arcs/")) << text;
    EXPECT_TRUE(contains(text, "| hdll_aged | PASS | none measured | `arcs/sky130_fd_sc_hdll__inv_8/tt_025C_1v80_sleep_10y/slew/A-Y/rise/between`: "
                               "table 92.329 ps, ngspice 91.732 ps, 13.0% of its bound |")) << text;

    // List two corners in the order of the file
    Json document = loadCase("arcs.json");
    document["figures"]["kit_median_error_ss_100C_1v60_constraints_pct"] = 12.304;
    SignoffReport two = readChanged(folder, "two.json", document);
    std::string line = signoffMarkdown({two}, "make signoff", "abc1234");
    std::printf("SignoffSummaryMarkdown: two medians: %s\n", line.c_str());
    EXPECT_TRUE(contains(line, "| hd | PASS | tt_025C_1v80 plain 8.45%, ss_100C_1v60 constraints 12.30% |")) << line;
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryMarkdown, ListsItemsThatDidNotPass)
{
    std::vector<SignoffReport> reports = {readSignoffReport(casePath("arcs.json")), readSignoffReport(casePath("spec.json"))};
    std::string text = signoffMarkdown(reports, "make signoff", "abc1234-dirty");
    std::printf("%s\n", text.c_str());
    EXPECT_TRUE(contains(text, "This summary was made by `make signoff` on commit `abc1234-dirty`. The runs were made on a tree "
                               "with uncommitted changes to commit `abc1234`")) << text;
    EXPECT_TRUE(contains(text, "| device_tables | OPEN | none measured | `spec/hd_pfet_capacitance_fF`: 0.0109444 fF (at most 0.005) "
                               "at stress_125C_1v80 |")) << text;
    EXPECT_TRUE(contains(text, "## Items that did not pass\n\n### device_tables\n\n"
                               "- `spec/hd_pfet_capacitance_fF` (fail): 0.0109444 fF (at most 0.005) at stress_125C_1v80\n"
                               "  - Pending: 0.0109 fF against 0.005 fF,")) << text;
    EXPECT_TRUE(contains(text, "- `spec/hdll_pfet_capacitance_fF` (fail): 0.016196 fF (at most 0.005) at stress_125C_1v80\n"
                               "  - Pending: 0.0162 fF against 0.005 fF, C(s, d) at Vg = 0.022 V, Vd = 1.799 V, Vs = 1.165 V; the same cause\n"))
        << text;
    EXPECT_FALSE(contains(text, "### hd\n")) << text;

    // Say so when every item passed, and escape a bar in a table cell
    SignoffReport passing = reports.front();
    passing.items[1].name = "sky130_fd_sc_hd__inv_8/tt_025C_1v80/leakage/A|B";
    passing.items[1].status = "fail";
    std::string failing = signoffMarkdown({passing}, "make signoff", "abc1234");
    std::printf("SignoffSummaryMarkdown: a bar in a failing name: %s\n", failing.c_str());
    EXPECT_TRUE(contains(failing, "leakage/A\\|B`")) << failing;
    std::string clean = signoffMarkdown({reports.front()}, "make signoff", "abc1234");
    EXPECT_TRUE(contains(clean, "## Items that did not pass\n\nEvery item of every configuration passed.\n")) << clean;
}

TEST(SignoffSummaryInput, GarbledOrMissing)
{
    std::string folder = support::scratchFolder("signoff-garbled");
    const Json arcs = loadCase("arcs.json");
    const Json spec = loadCase("spec.json");
    const std::string entry = "sky130_fd_sc_hd__inv_8/tt_025C_1v80/delay/A-Y/fall";

    // Missing, unreadable and non-JSON files
    expectReadFails("missing file", folder + "/missing.json", {"no such file"});
    std::filesystem::create_directory(folder + "/folder.json");
    expectReadFails("folder for a file", folder + "/folder.json", {"folder"});
    expectReadFails("no JSON", support::writeScratch(folder, "text.json", "verdict = PASS\n"), {"no JSON"});
    expectReadFails("cut short", support::writeScratch(folder, "cut.json", readFile(casePath("arcs.json")).substr(0, 400)), {"no JSON"});
    expectReadFails("a list", support::writeScratch(folder, "list.json", "[]\n"), {"no JSON object"});

    // Missing top-level members
    for (std::string key : {"name", "verdict", "checks", "figures"}) {
        Json changed = arcs;
        changed.erase(key);
        expectReadFails("no " + key, writeCase(folder, "no_" + key + ".json", changed), {"\"" + key + "\""});
    }
    Json notText = arcs;
    notText["verdict"] = 1;
    expectReadFails("verdict not a string", writeCase(folder, "verdict_number.json", notText), {"\"verdict\""});

    // A check without items
    Json noItems = arcs;
    noItems["checks"]["reference"].erase("items");
    expectReadFails("check without items", writeCase(folder, "no_items.json", noItems), {"check reference", "\"items\""});

    // An item without name, status or text
    Json noName = arcs;
    noName["checks"]["arcs"]["items"][2].erase("name");
    expectReadFails("item without name", writeCase(folder, "no_item_name.json", noName), {"item 3 of check arcs", "\"name\""});
    for (std::string key : {"status", "text"}) {
        Json changed = arcs;
        itemNamed(changed, "arcs", entry).erase(key);
        expectReadFails("item without " + key, writeCase(folder, "no_item_" + key + ".json", changed), {entry, "\"" + key + "\""});
    }
    Json pending = spec;
    itemNamed(pending, "spec", "hd_pfet_capacitance_fF")["pending"] = Json::array();
    expectReadFails("pending not a string", writeCase(folder, "pending_list.json", pending), {"hd_pfet_capacitance_fF", "\"pending\""});

    // An arcs entry whose ngspice range is not two numbers
    const std::vector<std::pair<std::string, Json>> ranges = {
        {"one number", Json::array({100.0})},
        {"three numbers", Json::array({100.0, 100.5, 101.0})},
        {"a text", Json::array({"100", 101.0})},
        {"a bare number", 100.0},
        {"null", nullptr},
    };
    for (const auto& [what, range] : ranges) {
        Json changed = arcs;
        itemNamed(changed, "arcs", entry)["ngspice_ps"] = range;
        expectReadFails("ngspice_ps " + what, writeCase(folder, "range.json", changed), {entry, "ngspice_ps"});
    }
    Json noRange = arcs;
    itemNamed(noRange, "arcs", entry).erase("ngspice_ps");
    expectReadFails("no ngspice_ps", writeCase(folder, "no_range.json", noRange), {entry, "ngspice_ps"});
    Json falling = arcs;
    itemNamed(falling, "arcs", entry)["ngspice_ps"] = Json::array({101.0, 100.0});
    expectReadFails("ngspice_ps highest first", writeCase(folder, "falling.json", falling), {entry, "ngspice_ps"});
    Json tableText = arcs;
    itemNamed(tableText, "arcs", entry)["table_ps"] = "105";
    expectReadFails("table_ps a text", writeCase(folder, "table_text.json", tableText), {entry, "table_ps"});

    // A passing spec item whose text is not of the bound form
    Json garbled = spec;
    itemNamed(garbled, "spec", "hd_nfet_points")["text"] = "1250 (at least 1000";
    expectReadFails("spec text", writeCase(folder, "spec_text.json", garbled), {"hd_nfet_points", "1250 (at least 1000"});

    // A kit median that is no number in percent
    Json median = arcs;
    median["figures"]["kit_median_error_tt_025C_1v80_plain_pct"] = "8.45";
    expectReadFails("kit median a text", writeCase(folder, "median_text.json", median), {"kit_median_error_tt_025C_1v80_plain_pct"});
    Json unit = loadCase("aged.json");
    unit["figures"]["kit_median_error_tt_025C_1v80_plain"] = 8.45;
    expectReadFails("kit median without _pct", writeCase(folder, "median_unit.json", unit), {"kit_median_error_tt_025C_1v80_plain"});
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryCommand, WritesTheSummary)
{
    std::string folder = support::scratchFolder("signoff-command");
    std::string out = folder + "/reports/signoff.md";
    support::runSubcommand(addSignoffSummaryCommand,
                           {"signoff-summary", "--report", casePath("arcs.json"), "--report", casePath("aged.json"), "--report",
                            casePath("spec.json"), "--command", "make signoff", "--commit", "96b439c-dirty", "--out", out});
    std::string text = readFile(out);
    std::printf("SignoffSummaryCommand: wrote %s\n", out.c_str());
    EXPECT_TRUE(contains(text, "# Sign-off summary\n\nThis summary was made by `make signoff` on commit `96b439c-dirty`. The runs "
                               "were made on a tree with uncommitted changes to commit `96b439c`")) << text;
    size_t hd = text.find("| hd |"), aged = text.find("| hdll_aged |"), tables = text.find("| device_tables |");
    EXPECT_TRUE(hd < aged && aged < tables && tables != std::string::npos) << text;

    // Refuse an empty commit before anything is written
    std::string empty = folder + "/empty.md";
    std::string message = support::failureText([&] {
        support::runSubcommand(addSignoffSummaryCommand, {"signoff-summary", "--report", casePath("arcs.json"), "--command", "make signoff",
                                                          "--commit", "", "--out", empty});
    });
    std::printf("SignoffSummaryCommand: empty --commit: %s\n", message.c_str());
    EXPECT_TRUE(contains(message, "--commit")) << message;
    EXPECT_FALSE(std::filesystem::exists(empty));

    // Refuse a missing option
    EXPECT_THROW(support::runSubcommand(addSignoffSummaryCommand, {"signoff-summary", "--command", "make signoff", "--commit",
                                                                   "96b439c", "--out", out}),
                 CLI::ParseError);
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryCommand, ChecksTheOutputFirst)
{
    std::string folder = support::scratchFolder("signoff-output");
    auto run = [](const std::string& report, const std::string& out) {
        support::runSubcommand(addSignoffSummaryCommand, {"signoff-summary", "--report", report, "--command", "make signoff",
                                                          "--commit", "96b439c", "--out", out});
    };

    // Name a folder, then a path below a file
    std::string message = support::failureText([&] { run(casePath("arcs.json"), folder); });
    std::printf("SignoffSummaryCommand: --out a folder: %s\n", message.c_str());
    EXPECT_TRUE(contains(message, folder)) << message;
    std::string file = support::writeScratch(folder, "file.md", "kept\n");
    message = support::failureText([&] { run(casePath("arcs.json"), file + "/signoff.md"); });
    std::printf("SignoffSummaryCommand: --out below a file: %s\n", message.c_str());
    EXPECT_TRUE(contains(message, file)) << message;

    // Leave no summary when a report fails, and an older one as it was
    std::string out = folder + "/signoff.md";
    message = support::failureText([&] { run(folder + "/missing.json", out); });
    std::printf("SignoffSummaryCommand: missing report: %s\n", message.c_str());
    EXPECT_TRUE(contains(message, folder + "/missing.json")) << message;
    EXPECT_FALSE(std::filesystem::exists(out));
    message = support::failureText([&] { run(casePath("arcs.json"), file); });
    EXPECT_TRUE(message.empty()) << message;
    std::string written = readFile(file);
    message = support::failureText([&] { run(folder + "/missing.json", file); });
    EXPECT_FALSE(message.empty());
    EXPECT_EQ(readFile(file), written);
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryInput, VerdictAgainstItems)
{
    std::string folder = support::scratchFolder("signoff-verdict");
    const Json arcs = loadCase("arcs.json");
    const Json spec = loadCase("spec.json");
    const std::string slew = "sky130_fd_sc_hd__inv_8/tt_025C_1v80/slew/A-Y/fall";
    const std::string delay = "sky130_fd_sc_hd__inv_8/tt_025C_1v80/delay/A-Y/rise";

    // Refuse PASS beside a failed item, pending or not
    Json failed = arcs;
    itemNamed(failed, "arcs", slew)["status"] = "fail";
    expectReadFails("PASS with a failed item", writeCase(folder, "pass_failed.json", failed), {"PASS", "arcs item " + slew});
    itemNamed(failed, "arcs", slew)["pending"] = "a row of signoff/pending";
    expectReadFails("PASS with a pending item", writeCase(folder, "pass_pending.json", failed), {"PASS", "arcs item " + slew});

    // Name the first of two failed items, in both orders
    for (bool reverse : {false, true}) {
        Json two = arcs;
        itemNamed(two, "arcs", slew)["status"] = "fail";
        itemNamed(two, "arcs", delay)["status"] = "error";
        Json& items = two["checks"]["arcs"]["items"];
        if (reverse)
            std::reverse(items.begin(), items.end());
        std::string path = writeCase(folder, reverse ? "two_reversed.json" : "two.json", two);
        std::string message = support::failureText([&] { readSignoffReport(path); });
        std::printf("SignoffSummaryInput: PASS with two failed items%s: %s\n", reverse ? ", reversed" : "", message.c_str());
        std::string first = "arcs item " + (reverse ? delay : slew), second = "arcs item " + (reverse ? slew : delay);
        EXPECT_TRUE(contains(message, path) && contains(message, first)) << message;
        EXPECT_FALSE(contains(message, second)) << message;
    }

    // Refuse OPEN beside a failed item without a pending row, and OPEN with nothing open
    Json open = spec;
    itemNamed(open, "spec", "hdll_pfet_capacitance_fF").erase("pending");
    expectReadFails("OPEN with a failed item not pending", writeCase(folder, "open_failed.json", open),
                    {"OPEN", "spec item hdll_pfet_capacitance_fF", "pending"});
    Json nothingOpen = spec;
    keepPassing(nothingOpen, "spec", false);
    expectReadFails("OPEN with every item passed", writeCase(folder, "open_passed.json", nothingOpen), {"OPEN", "every item passed"});

    // Refuse FAIL when every item passed, and take it without items or beside a failed one
    Json fail = arcs;
    fail["verdict"] = "FAIL";
    expectReadFails("FAIL with every item passed", writeCase(folder, "fail_passed.json", fail), {"FAIL", "every item passed"});
    for (auto& [check, body] : fail["checks"].items())
        body["items"] = Json::array();
    std::string empty = writeCase(folder, "fail_empty.json", fail);
    EXPECT_EQ(support::failureText([&] { readSignoffReport(empty); }), "");
    Json failing = arcs;
    failing["verdict"] = "FAIL";
    itemNamed(failing, "arcs", slew)["status"] = "fail";
    std::string consistent = writeCase(folder, "fail_failed.json", failing);
    EXPECT_EQ(support::failureText([&] { readSignoffReport(consistent); }), "");

    // Take OPEN where every failed item is pending
    EXPECT_EQ(support::failureText([&] { readSignoffReport(casePath("spec.json")); }), "");
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryInput, UnknownVerdict)
{
    std::string folder = support::scratchFolder("signoff-unknown");
    Json document = loadCase("arcs.json");
    for (std::string verdict : {"MAYBE", "PARTIAL", "ERROR", "pass", ""}) {
        document["verdict"] = verdict;
        expectReadFails("verdict '" + verdict + "'", writeCase(folder, "verdict.json", document),
                        {"verdict '" + verdict + "'", "PASS, OPEN or FAIL"});
    }
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryInput, KitMedianBelowZero)
{
    std::string folder = support::scratchFolder("signoff-negative");
    Json document = loadCase("arcs.json");
    const std::string key = "kit_median_error_tt_025C_1v80_plain_pct";

    // Take a median of 0, and print one of -0 as 0
    for (double zero : {0.0, -0.0}) {
        document["figures"][key] = zero;
        SignoffReport report = readChanged(folder, "zero.json", document);
        std::string text = signoffMarkdown({report}, "make signoff", "abc1234");
        std::printf("SignoffSummaryInput: kit median %g: %s\n", zero, text.substr(text.find("| hd |"), 40).c_str());
        EXPECT_TRUE(contains(text, "| hd | PASS | tt_025C_1v80 plain 0.00% |")) << text;
    }

    // Refuse the smallest median below 0, and -5%
    for (double below : {-std::numeric_limits<double>::denorm_min(), -5.0}) {
        document["figures"][key] = below;
        expectReadFails("kit median " + formatNumber(below), writeCase(folder, "below.json", document), {key, "below 0"});
    }
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryInput, SpecRowOutsideItsLimit)
{
    std::string folder = support::scratchFolder("signoff-limit");
    const Json spec = loadCase("spec.json");
    auto exact = [](double value) {
        char text[64];
        std::snprintf(text, sizeof text, "%.17g", value);
        return std::string(text);
    };
    struct Row {
        std::string name, text;
        bool taken;
    };
    const double most = 0.005, least = 1000;
    const std::vector<Row> rows = {
        {"hd_nfet_capacitance_fF", "0.005 fF (at most 0.005) at stress_125C_1v80", true},
        {"hd_nfet_capacitance_fF", exact(std::nextafter(most, 1.0)) + " fF (at most 0.005) at stress_125C_1v80", false},
        {"hd_nfet_capacitance_fF", "0.016196 fF (at most 0.005) at stress_125C_1v80", false},
        {"hd_nfet_capacitance_fF", "1 fF (at most 1e-320) at stress_125C_1v80", false},
        {"hd_nfet_points", "1000 (at least 1000) at stress_125C_1v80", true},
        {"hd_nfet_points", exact(std::nextafter(least, 0.0)) + " (at least 1000) at stress_125C_1v80", false},
    };
    for (const Row& row : rows) {
        Json changed = spec;
        itemNamed(changed, "spec", row.name)["text"] = row.text;
        std::string path = writeCase(folder, "row.json", changed);
        if (row.taken) {
            std::string message = support::failureText([&] { readSignoffReport(path); });
            std::printf("SignoffSummaryInput: passing row '%s' taken%s\n", row.text.c_str(), message.empty() ? "" : (": " + message).c_str());
            EXPECT_EQ(message, "");
        } else {
            expectReadFails("passing row '" + row.text + "'", path, {"spec item " + row.name, "outside its limit"});
        }
    }
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryInput, ShareThatIsNotFinite)
{
    std::string folder = support::scratchFolder("signoff-finite");
    const Json arcs = loadCase("arcs.json");
    const std::string entry = "sky130_fd_sc_hd__inv_8/tt_025C_1v80/delay/A-Y/fall";

    // Overflow the error, then the share in percent
    const std::vector<std::pair<double, double>> cases = {{1.5e308, -1.5e308}, {1e308, 0}};
    for (const auto& [table, ngspice] : cases) {
        Json changed = arcs;
        itemNamed(changed, "arcs", entry)["table_ps"] = table;
        itemNamed(changed, "arcs", entry)["ngspice_ps"] = Json::array({ngspice, ngspice});
        std::string path = writeCase(folder, "huge.json", changed);
        expectReadFails("table " + formatNumber(table) + " ps against " + formatNumber(ngspice) + " ps", path,
                        {"arcs item " + entry, "no finite share"});
    }
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryInput, NumberTooLargeForADouble)
{
    std::string folder = support::scratchFolder("signoff-overflow");
    std::string text = readFile(casePath("arcs.json"));
    std::string median = text;
    median.replace(median.find("8.450117266497658"), 17, "1e999");
    expectReadFails("kit median 1e999", support::writeScratch(folder, "median.json", median), {"no JSON"});
    std::string table = text;
    table.replace(table.find("\"table_ps\": 105.0"), 17, "\"table_ps\": -1e999");
    expectReadFails("table_ps -1e999", support::writeScratch(folder, "table.json", table), {"no JSON"});
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryMarkdown, CellsAndCorners)
{
    std::string folder = support::scratchFolder("signoff-cells");
    std::vector<SignoffReport> reports = {readSignoffReport(casePath("arcs.json")), readSignoffReport(casePath("aged.json")),
                                          readSignoffReport(casePath("spec.json"))};
    std::string text = signoffMarkdown(reports, "make signoff", "abc1234");
    std::printf("%s\n", text.c_str());
    EXPECT_TRUE(contains(text, "names of the items of its logic and arcs checks")) << text;
    EXPECT_TRUE(contains(text, "| Configuration | Corner | Cells |\n|---|---|---|\n"
                               "| hd | `tt_025C_1v80` | `sky130_fd_sc_hd__inv_8` |\n"
                               "| hdll_aged | `tt_025C_1v80_random_10y` | `sky130_fd_sc_hdll__inv_8` |\n"
                               "| hdll_aged | `tt_025C_1v80_sleep_10y` | `sky130_fd_sc_hdll__inv_8` |\n"
                               "| device_tables | none | no item of the logic or arcs check names a cell |\n"))
        << text;

    // List the cells by name and the corners as met, in both orders of the arcs items
    Json document = loadCase("aged.json");
    document["checks"]["logic"]["items"] = Json::array();
    Json added = document["checks"]["arcs"]["items"][0];
    added["name"] = "sky130_fd_sc_hdll__a21oi_2/tt_025C_1v80_sleep_10y/delay/A1-Y/rise/bend1";
    document["checks"]["arcs"]["items"].push_back(added);
    Json pending = added;
    pending["name"] = "pending/sky130_fd_sc_hdll__nand3_1/tt_025C_1v80_random_10y/present";
    document["checks"]["arcs"]["items"].push_back(pending);
    for (bool reverse : {false, true}) {
        Json changed = document;
        Json& items = changed["checks"]["arcs"]["items"];
        if (reverse)
            std::reverse(items.begin(), items.end());
        std::string table = signoffMarkdown({readChanged(folder, "two.json", changed)}, "make signoff", "abc1234");
        std::printf("SignoffSummaryMarkdown: two cells%s:\n%s\n", reverse ? ", reversed" : "", table.c_str());
        std::string random = "| hdll_aged | `tt_025C_1v80_random_10y` | `sky130_fd_sc_hdll__inv_8` |\n";
        std::string sleep = "| hdll_aged | `tt_025C_1v80_sleep_10y` | `sky130_fd_sc_hdll__a21oi_2`, `sky130_fd_sc_hdll__inv_8` |\n";
        EXPECT_TRUE(contains(table, reverse ? sleep + random : random + sleep)) << table;
        EXPECT_FALSE(contains(table, "`pending`")) << table;
    }
    std::filesystem::remove_all(folder);
}

TEST(SignoffSummaryMarkdown, UncommittedChanges)
{
    std::vector<SignoffReport> reports = {readSignoffReport(casePath("arcs.json"))};
    std::string dirty = signoffMarkdown(reports, "make signoff", "96b439c-dirty");
    std::printf("SignoffSummaryMarkdown: dirty: %s\n", dirty.substr(0, dirty.find("| Configuration")).c_str());
    EXPECT_TRUE(contains(dirty, "The runs were made on a tree with uncommitted changes to commit `96b439c`")) << dirty;
    std::string clean = signoffMarkdown(reports, "make signoff", "96b439c");
    EXPECT_TRUE(contains(clean, "This summary was made by `make signoff` on commit `96b439c`.\n")) << clean;
    EXPECT_FALSE(contains(clean, "uncommitted")) << clean;
    EXPECT_EQ(uncommittedBase("-dirty"), "");
    EXPECT_EQ(uncommittedBase("v1.2-3-g96b439c-dirty"), "v1.2-3-g96b439c");
}

TEST(SignoffSummaryCommand, OutputIsNoReport)
{
    std::string folder = support::scratchFolder("signoff-same");
    std::string report = support::writeScratch(folder, "report.json", readFile(casePath("arcs.json")));
    std::string other = support::writeScratch(folder, "other.json", readFile(casePath("aged.json")));
    std::filesystem::create_directory(folder + "/below");
    std::filesystem::create_symlink(report, folder + "/link.json");
    const std::string original = readFile(report);

    // Refuse the report itself under four names, as the first or the second report
    for (std::string out : {report, folder + "/./report.json", folder + "/below/../report.json", folder + "/link.json"}) {
        for (bool second : {false, true}) {
            std::vector<std::string> words = {"signoff-summary", "--report", second ? other : report, "--report", second ? report : other,
                                              "--command", "make signoff", "--commit", "96b439c", "--out", out};
            std::string message = support::failureText([&] { support::runSubcommand(addSignoffSummaryCommand, words); });
            std::printf("SignoffSummaryCommand: --out %s: %s\n", out.c_str(), message.c_str());
            EXPECT_TRUE(contains(message, out) && contains(message, report)) << message;
            EXPECT_EQ(readFile(report), original);
            EXPECT_TRUE(std::filesystem::is_symlink(folder + "/link.json"));
        }
    }

    // Refuse the report by its name relative to the working folder
    std::string relative = std::filesystem::relative(report).string();
    std::string message = support::failureText([&] {
        support::runSubcommand(addSignoffSummaryCommand, {"signoff-summary", "--report", report, "--command", "make signoff",
                                                          "--commit", "96b439c", "--out", relative});
    });
    std::printf("SignoffSummaryCommand: --out %s: %s\n", relative.c_str(), message.c_str());
    EXPECT_TRUE(contains(message, relative) && contains(message, report)) << message;
    EXPECT_EQ(readFile(report), original);
    std::filesystem::remove_all(folder);
}
