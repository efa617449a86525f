// Sign-off summary
#include "report/summary.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <nlohmann/json.hpp>
#include <regex>
#include <sstream>

#include "characterise/grid.h"
#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

// Keep the checks in the order of the file, because nlohmann::json sorts object keys by name
using Json = nlohmann::ordered_json;

const std::string kitMedianPrefix = "kit_median_error_";
const std::string percentSuffix = "_pct";
const std::vector<std::string> takenVerdicts = {"PASS", "OPEN", "FAIL"};
const std::vector<std::string> cellChecks = {"logic", "arcs"};

// Escape the column bar of a table cell
std::string tableCell(const std::string& text)
{
    std::string escaped;
    for (char letter : text) {
        if (letter == '|')
            escaped += "\\|";
        else
            escaped += letter == '\n' ? ' ' : letter;
    }
    return escaped;
}

bool isNumber(const Json& value)
{
    return value.is_number() && std::isfinite(value.get<double>());
}

std::string textMember(const Json& object, const std::string& key, const std::string& where)
{
    auto found = object.find(key);
    if (found == object.end())
        throw FlowError(where + " has no \"" + key + "\"");
    if (!found->is_string())
        throw FlowError(where + ": \"" + key + "\" is not a string");
    return found->get<std::string>();
}

const Json& objectMember(const Json& object, const std::string& key, const std::string& where)
{
    auto found = object.find(key);
    if (found == object.end())
        throw FlowError(where + " has no \"" + key + "\"");
    if (!found->is_object())
        throw FlowError(where + ": \"" + key + "\" is not an object");
    return *found;
}

std::vector<KitMedian> readKitMedians(const Json& figures, const std::string& path)
{
    std::vector<KitMedian> medians;
    for (const auto& [key, value] : figures.items()) {
        if (!startsWith(key, kitMedianPrefix))
            continue;
        if (!endsWith(key, percentSuffix) || key.size() <= kitMedianPrefix.size() + percentSuffix.size())
            throw FlowError(path + ": the figure " + key + " names no corner in percent (KIT_MEDIAN_ERROR_CORNER_KIND_pct)");
        if (!isNumber(value))
            throw FlowError(path + ": the figure " + key + " is not a number");
        if (value.get<double>() < 0)
            throw FlowError(path + ": the figure " + key + " is " + formatNumber(value.get<double>()) +
                            ", and a median error cannot be below 0");

        // Set the kind of cell apart from the corner name
        std::string corner = key.substr(kitMedianPrefix.size(), key.size() - kitMedianPrefix.size() - percentSuffix.size());
        size_t last = corner.rfind('_');
        if (last != std::string::npos)
            corner[last] = ' ';

        // Add 0 so that a median of -0 prints as 0.00
        medians.push_back({corner, value.get<double>() + 0.0});
    }
    return medians;
}

// Refuse a share that would print as inf or nan
void checkShare(double share, const std::string& where, const std::string& figures)
{
    if (!std::isfinite(100 * share))
        throw FlowError(where + ": " + figures + " gives no finite share of its bound");
}

SignoffItem readItem(const Json& entry, const std::string& check, size_t index, const std::string& path)
{
    SignoffItem item;
    item.check = check;
    std::string where = path + ": item " + std::to_string(index + 1) + " of check " + check;
    if (!entry.is_object())
        throw FlowError(where + " is not an object");
    item.name = textMember(entry, "name", where);
    where = path + ": " + check + " item " + item.name;
    item.status = textMember(entry, "status", where);
    item.text = textMember(entry, "text", where);
    if (entry.contains("pending"))
        item.pending = textMember(entry, "pending", where);

    // Take the figures of a gated delay or slew entry
    if (check == "arcs" && entry.contains("table_ps")) {
        const Json& table = entry.at("table_ps");
        if (!isNumber(table))
            throw FlowError(where + ": table_ps is not a number");
        auto ngspice = entry.find("ngspice_ps");
        if (ngspice == entry.end() || !ngspice->is_array() || ngspice->size() != 2 || !isNumber((*ngspice)[0]) ||
            !isNumber((*ngspice)[1]))
            throw FlowError(where + ": ngspice_ps is not a list of two numbers");
        ArcFigures figures{table.get<double>(), (*ngspice)[0].get<double>(), (*ngspice)[1].get<double>()};
        if (figures.low > figures.high)
            throw FlowError(where + ": ngspice_ps runs from " + formatNumber(figures.low) + " down to " +
                            formatNumber(figures.high) + " ps, not from the lowest to the highest value");
        item.arc = figures;
        checkShare(boundShare(figures), where, "table " + formatNumber(figures.table) + " ps against ngspice " +
                                                   formatNumber(figures.low) + " to " + formatNumber(figures.high) + " ps");
    }

    // Hold only a passing spec item to the bound form, because signoff puts its own reason into the
    // text of one that did not pass (such as "no value was measured")
    if (check == "spec" && item.passed()) {
        SpecFigures figures = parseSpecText(item.text, where);
        if (figures.atMost ? figures.value > figures.limit : figures.value < figures.limit)
            throw FlowError(where + " passed, yet '" + item.text + "' puts its value outside its limit");
        checkShare(boundShare(figures), where, "'" + item.text + "'");
        item.spec = figures;
    }
    return item;
}

std::string itemWhere(const SignoffReport& report, const SignoffItem& item)
{
    return report.path + ": " + item.check + " item " + item.name;
}

// Hold the verdict to the items, as signoff derives it from them
void checkVerdict(const SignoffReport& report)
{
    if (std::find(takenVerdicts.begin(), takenVerdicts.end(), report.verdict) == takenVerdicts.end())
        throw FlowError(report.path + ": the verdict '" + report.verdict + "' is none of PASS, OPEN or FAIL, the verdicts of a " +
                        "full signoff run that the summary takes (PARTIAL comes of a run that left checks out, and a run " +
                        "that ends in ERROR writes no report)");

    const SignoffItem* open = nullptr;
    for (const SignoffItem& item : report.items) {
        if (item.passed())
            continue;
        if (report.verdict == "PASS")
            throw FlowError(itemWhere(report, item) + " has the status " + item.status + ", yet the verdict is PASS");
        if (report.verdict == "OPEN" && !item.pending)
            throw FlowError(itemWhere(report, item) + " has the status " + item.status +
                            " and stands on no pending row, yet the verdict is OPEN");
        open = open ? open : &item;
    }
    if (!open && !report.items.empty() && report.verdict != "PASS")
        throw FlowError(report.path + ": the verdict is " + report.verdict + ", yet every item passed");
    if (!open && report.verdict == "OPEN")
        throw FlowError(report.path + ": the verdict is OPEN, yet no item is open");
}

std::string itemName(const SignoffItem& item)
{
    return "`" + item.check + "/" + item.name + "`";
}

std::string percentText(double share)
{
    return formatFixed(100 * share, 1) + "% of its bound";
}

}  // namespace

SignoffReport readSignoffReport(const std::string& path)
{
    SignoffReport report;
    report.path = path;
    if (std::filesystem::is_directory(path))
        throw FlowError("cannot read " + path + ": it is a folder");
    std::string text = readFile(path);
    Json document;
    try {
        document = Json::parse(text);
    } catch (const Json::exception& error) {
        throw FlowError(path + " is no JSON: " + error.what());
    }
    if (!document.is_object())
        throw FlowError(path + " holds no JSON object");

    report.name = textMember(document, "name", path);
    report.verdict = textMember(document, "verdict", path);
    report.kitMedians = readKitMedians(objectMember(document, "figures", path), path);

    // Read the items check by check
    for (const auto& [check, body] : objectMember(document, "checks", path).items()) {
        std::string where = path + ": check " + check;
        if (!body.is_object())
            throw FlowError(where + " is not an object");
        auto items = body.find("items");
        if (items == body.end())
            throw FlowError(where + " has no \"items\"");
        if (!items->is_array())
            throw FlowError(where + ": \"items\" is not a list");
        for (size_t k = 0; k < items->size(); ++k)
            report.items.push_back(readItem((*items)[k], check, k, path));
    }
    checkVerdict(report);
    return report;
}

SpecFigures parseSpecText(const std::string& text, const std::string& where)
{
    static const std::string number = R"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)";
    static const std::regex form("(" + number + ")"
                                 "(?: ([^()]*[^() ]))?"
                                 " \\((at most|at least) (" + number + ")\\)"
                                 "(?: .*)?");
    std::smatch match;
    if (!std::regex_match(text, match, form))
        throw FlowError(where + ": '" + text + "' is not of the form VALUE UNIT (at most LIMIT) or VALUE (at least LIMIT)");

    SpecFigures figures;
    figures.value = parseNumber(match[1], where);
    figures.unit = match[2];
    figures.atMost = match[3] == "at most";
    figures.limit = parseNumber(match[4], where);

    // Refuse a zero divisor rather than rank an item at an infinite share
    if (figures.atMost ? figures.limit <= 0 : figures.value <= 0)
        throw FlowError(where + ": '" + text + "' gives no share of its bound, as the " +
                        (figures.atMost ? "limit" : "value") + " is not above 0");
    return figures;
}

double boundShare(const ArcFigures& figures)
{
    double nearer = figures.table < figures.low ? figures.low : figures.high;
    double error = std::max({figures.low - figures.table, figures.table - figures.high, 0.0});
    double bound = std::max(arcBoundPercent / 100 * std::fabs(nearer), arcBoundFloor * 1e3);
    return error / bound;
}

double boundShare(const SpecFigures& figures)
{
    return figures.atMost ? figures.value / figures.limit : figures.limit / figures.value;
}

WorstItem worstItem(const SignoffReport& report)
{
    for (const SignoffItem& item : report.items)
        if (!item.passed())
            return {&item, 0};

    // Rank the gated items, the first kept on a tie
    WorstItem worst;
    for (const SignoffItem& item : report.items) {
        std::optional<double> share;
        if (item.arc)
            share = boundShare(*item.arc);
        else if (item.spec)
            share = boundShare(*item.spec);
        if (share && (!worst.item || *share > worst.share))
            worst = {&item, *share};
    }
    return worst;
}

std::string worstText(const WorstItem& worst)
{
    if (!worst.item)
        return "no gated item";
    const SignoffItem& item = *worst.item;
    if (!item.passed())
        return itemName(item) + ": " + item.text;

    if (item.arc) {
        const ArcFigures& arc = *item.arc;
        std::string ngspice = formatNumber(arc.low, 5);
        if (arc.high != arc.low)
            ngspice += " to " + formatNumber(arc.high, 5);
        return itemName(item) + ": table " + formatNumber(arc.table, 5) + " ps, ngspice " + ngspice + " ps, " +
               percentText(worst.share);
    }
    const SpecFigures& spec = *item.spec;
    return itemName(item) + ": " + formatNumber(spec.value) + (spec.unit.empty() ? "" : " " + spec.unit) + " (" +
           (spec.atMost ? "at most " : "at least ") + formatNumber(spec.limit) + "), " + percentText(worst.share);
}

std::string uncommittedBase(const std::string& commit)
{
    const std::string dirty = "-dirty";
    if (!endsWith(commit, dirty) || commit.size() == dirty.size())
        return "";
    return commit.substr(0, commit.size() - dirty.size());
}

std::vector<CornerCells> cellsByCorner(const SignoffReport& report)
{
    std::vector<CornerCells> corners;
    for (const SignoffItem& item : report.items) {
        std::vector<std::string> parts = split(item.name, '/');
        if (std::find(cellChecks.begin(), cellChecks.end(), item.check) == cellChecks.end() || parts.size() < 3 ||
            parts[0] == "pending")
            continue;
        auto corner = std::find_if(corners.begin(), corners.end(), [&](const CornerCells& entry) { return entry.corner == parts[1]; });
        if (corner == corners.end())
            corner = corners.insert(corners.end(), {parts[1], {}});
        auto cell = std::lower_bound(corner->cells.begin(), corner->cells.end(), parts[0]);
        if (cell == corner->cells.end() || *cell != parts[0])
            corner->cells.insert(cell, parts[0]);
    }
    return corners;
}

std::string signoffMarkdown(const std::vector<SignoffReport>& reports, const std::string& command, const std::string& commit)
{
    std::ostringstream text;
    text << "# Sign-off summary\n\n"
         << "This summary was made by `" << command << "` on commit `" << commit << "`.";
    std::string base = uncommittedBase(commit);
    if (!base.empty())
        text << " The runs were made on a tree with uncommitted changes to commit `" << base
             << "`, so that commit alone does not reproduce them.";
    text << "\n\n";

    // Write one row a configuration
    text << "| Configuration | Verdict | Kit median error | Worst item |\n"
         << "|---|---|---|---|\n";
    for (const SignoffReport& report : reports) {
        std::string medians;
        for (const KitMedian& median : report.kitMedians)
            medians += (medians.empty() ? "" : ", ") + median.corner + " " + formatFixed(median.percent, 2) + "%";
        text << "| " << tableCell(report.name) << " | " << tableCell(report.verdict) << " | "
             << (medians.empty() ? "none measured" : tableCell(medians)) << " | " << tableCell(worstText(worstItem(report)))
             << " |\n";
    }

    text << "\nThe worst item of a configuration is the first item that did not pass. When every item passed, it is "
         << "the gated item that uses the largest share of its bound. A delay or slew entry of the arcs check is "
         << "judged on how far the table lies outside the range of ngspice over the side states, against "
         << formatNumber(arcBoundPercent) << "% of the nearer end of that range or " << formatNumber(arcBoundFloor * 1e3)
         << " ps, whichever is larger. A spec row is judged on its value against its limit.\n\n";

    // List the cells of each corner
    text << "## Cells and corners\n\n"
         << "The cells and corners of a configuration are read from the names of the items of its logic and arcs checks, "
         << "which begin with the cell and the corner, because report.json lists them nowhere else.\n\n"
         << "| Configuration | Corner | Cells |\n"
         << "|---|---|---|\n";
    for (const SignoffReport& report : reports) {
        std::vector<CornerCells> corners = cellsByCorner(report);
        if (corners.empty())
            text << "| " << tableCell(report.name) << " | none | no item of the logic or arcs check names a cell |\n";
        for (const CornerCells& corner : corners) {
            std::string cells;
            for (const std::string& cell : corner.cells)
                cells += (cells.empty() ? "`" : ", `") + cell + "`";
            text << "| " << tableCell(report.name) << " | `" << tableCell(corner.corner) << "` | " << tableCell(cells) << " |\n";
        }
    }
    text << "\n";

    // List the items that did not pass
    text << "## Items that did not pass\n\n";
    bool any = false;
    for (const SignoffReport& report : reports) {
        std::vector<const SignoffItem*> missed;
        for (const SignoffItem& item : report.items)
            if (!item.passed())
                missed.push_back(&item);
        if (missed.empty())
            continue;
        any = true;
        text << "### " << report.name << "\n\n";
        for (const SignoffItem* item : missed) {
            text << "- " << itemName(*item) << " (" << item->status << "): " << item->text;
            if (item->pending)
                text << "\n  - Pending: " << *item->pending;
            text << "\n";
        }
        text << "\n";
    }
    if (!any)
        text << "Every item of every configuration passed.\n";
    std::string markdown = text.str();
    while (endsWith(markdown, "\n\n"))
        markdown.pop_back();
    return markdown;
}

}  // namespace idle
