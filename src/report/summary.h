// Sign-off summary
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace idle {

// A delay or slew entry of the arcs check against the lowest and highest ngspice value over the side states
struct ArcFigures {
    double table = 0;  // ps
    double low = 0, high = 0;  // ps
};

// A spec row as signoff words it, "VALUE UNIT (at most LIMIT) ..." or "VALUE (at least LIMIT) ..."
struct SpecFigures {
    double value = 0, limit = 0;
    std::string unit;  // empty when the row has none
    bool atMost = true;
};

struct SignoffItem {
    std::string check, name, status, text;
    std::optional<std::string> pending;
    std::optional<ArcFigures> arc;
    std::optional<SpecFigures> spec;  // passing spec items only

    bool passed() const { return status == "pass"; }
};

// Median error against the kit of one corner and kind of cell, in percent
struct KitMedian {
    std::string corner;  // as "tt_025C_1v80 plain"
    double percent = 0;
};

struct SignoffReport {
    std::string path, name, verdict;
    std::vector<KitMedian> kitMedians;
    std::vector<SignoffItem> items;  // in the order of the checks and items in the file
};

// Reads one report.json of signoff; throws FlowError naming the file and the item at fault. A report whose
// verdict, items or figures contradict one another is refused.
SignoffReport readSignoffReport(const std::string& path);

// Parses the text of a spec item; throws FlowError naming where.
SpecFigures parseSpecText(const std::string& text, const std::string& where);

// Share of its bound that an item uses, 1 at the bound.
double boundShare(const ArcFigures& figures);
double boundShare(const SpecFigures& figures);

// The first item that did not pass or, when all passed, the gated item with the largest share of its
// bound; no item when neither is found.
struct WorstItem {
    const SignoffItem* item = nullptr;
    double share = 0;  // gated items only
};
WorstItem worstItem(const SignoffReport& report);

// Cell text of the worst item, as the summary table shows it.
std::string worstText(const WorstItem& worst);

// Cells of one corner, by name
struct CornerCells {
    std::string corner;
    std::vector<std::string> cells;
};

// The corners in the order met and their cells, from the names of the logic and arcs items (CELL/CORNER/...)
std::vector<CornerCells> cellsByCorner(const SignoffReport& report);

// The commit before the -dirty that git describe --dirty appends for uncommitted changes, or empty for a clean tree
std::string uncommittedBase(const std::string& commit);

// The Markdown summary of the reports, in the order given. A commit that ends in -dirty is named as a tree
// with uncommitted changes.
std::string signoffMarkdown(const std::vector<SignoffReport>& reports, const std::string& command, const std::string& commit);

}  // namespace idle
