// compare subcommand
#include <cstdio>
#include <filesystem>
#include <memory>

#include "commands.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/compare.h"

namespace idle {

namespace {

struct CompareOptions {
    std::string fresh;
    std::vector<std::string> aged;
    std::vector<std::string> names;
    std::string out;
};

void runCompare(const CompareOptions& options)
{
    if (!endsWith(options.out, ".md"))
        throw FlowError("compare: --out " + options.out + " must name a Markdown file ending in .md");
    std::filesystem::path report(options.out);
    std::string chart = std::filesystem::path(report).replace_extension(".svg").string();
    std::string library = report.stem().string();
    checkWriteTarget(options.out);
    checkWriteTarget(chart);

    // Name the run in the report
    std::string command = "idle-stress compare --fresh " + options.fresh;
    for (const std::string& path : options.aged)
        command += " --aged " + path;
    std::string names;
    for (const std::string& name : options.names)
        names += (names.empty() ? "" : ",") + name;
    command += " --names " + names + " --out " + options.out;

    std::printf("compare: %s against %zu aged libraries\n", options.fresh.c_str(), options.aged.size());
    std::fflush(stdout);
    LibraryComparison comparison = compareLibraries(options.fresh, options.aged, options.names);
    std::printf("compare: %zu tables\n", comparison.tables.size());
    for (const ArcLeftOut& arc : comparison.leftOut)
        std::printf("compare: %s %s is left out of %s and compared nowhere\n", arc.cell.c_str(), arc.arc.c_str(),
                    arc.missingFrom.c_str());

    writeFile(options.out, comparisonMarkdown(comparison, library, command, chart));
    writeFile(chart, comparisonSvg(comparison, library));
    std::printf("compare: wrote %s and %s\n", options.out.c_str(), chart.c_str());
}

}  // namespace

void addCompareCommand(CLI::App& app)
{
    auto options = std::make_shared<CompareOptions>();
    CLI::App* command = app.add_subcommand("compare", "delay change of every arc from a fresh to aged Liberty");
    command->add_option("--fresh", options->fresh, "fresh Liberty (lib/LIB/idle_stress__CORNER.lib)")->required();
    command->add_option("--aged", options->aged, "aged Liberty, once for each aged corner")->required();
    command->add_option("--names", options->names, "one name for each aged file, such as random,sleep")
        ->required()
        ->delimiter(',');
    command->add_option("--out", options->out, "Markdown report (reports/ageing/LIB.md); the chart LIB.svg goes beside it")
        ->required();
    command->callback([options] { runCompare(*options); });
}

}  // namespace idle
