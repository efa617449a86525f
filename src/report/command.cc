// signoff-summary subcommand
#include <cstdio>
#include <memory>

#include "commands.h"
#include "common/error.h"
#include "common/text.h"
#include "report/summary.h"

namespace idle {

namespace {

struct SummaryOptions {
    std::vector<std::string> reports;
    std::string command;
    std::string commit;
    std::string out;
};

void runSignoffSummary(const SummaryOptions& options)
{
    checkWriteTarget(options.out);
    checkWriteApart(options.out, options.reports);
    if (options.commit.empty())
        throw FlowError("--commit is empty: give the commit of the runs, as git describe --always --dirty prints it");

    // Read every report before the summary is written
    std::vector<SignoffReport> reports;
    for (const std::string& path : options.reports) {
        reports.push_back(readSignoffReport(path));
        std::printf("signoff-summary: %s is %s, read from %s\n", reports.back().name.c_str(),
                    reports.back().verdict.c_str(), path.c_str());
    }

    std::string base = uncommittedBase(options.commit);
    if (!base.empty())
        std::printf("signoff-summary: the runs were made on a tree with uncommitted changes to commit %s\n", base.c_str());
    writeFile(options.out, signoffMarkdown(reports, options.command, options.commit));
    std::printf("signoff-summary: wrote %s\n", options.out.c_str());
}

}  // namespace

void addSignoffSummaryCommand(CLI::App& app)
{
    auto options = std::make_shared<SummaryOptions>();
    CLI::App* command = app.add_subcommand("signoff-summary", "state of the full library from the report.json of every sign-off run");
    command->add_option("--report", options->reports, "report.json of one configuration (build/signoff/NAME/report.json), once for each")
        ->required();
    command->add_option("--command", options->command, "command that ran the sign-offs, quoted in the summary")->required();
    command->add_option("--commit", options->commit, "commit of the runs, as git describe --always --dirty prints it")->required();
    command->add_option("--out", options->out, "Markdown summary (reports/signoff.md)")->required();
    command->callback([options] { runSignoffSummary(*options); });
}

}  // namespace idle
