// Unit test helpers
#pragma once

#include <CLI/CLI.hpp>
#include <gtest/gtest.h>
#include <stdlib.h>
#include <sys/wait.h>

#include <cstdio>
#include <filesystem>
#include <string>
#include <vector>

#include "common/error.h"
#include "common/text.h"

// Named support rather than testing, because files that say "using namespace idle" would then
// find two namespaces called testing (this one and GoogleTest's).
namespace idle::support {

// Make a fresh folder under the system temporary folder
inline std::string scratchFolder(const std::string& name)
{
    std::string pattern = (std::filesystem::temp_directory_path() / (name + "-XXXXXX")).string();
    if (!mkdtemp(pattern.data()))
        throw FlowError("cannot make a scratch folder for " + name);
    return pattern;
}

// Write one file into a scratch folder
inline std::string writeScratch(const std::string& folder, const std::string& name, const std::string& text)
{
    std::string path = folder + "/" + name;
    writeFile(path, text);
    return path;
}

// Every line of a deck that starts with the prefix
inline std::vector<std::string> linesStarting(const std::string& deck, const std::string& prefix)
{
    std::vector<std::string> found;
    for (const std::string& line : split(deck, '\n'))
        if (startsWith(line, prefix))
            found.push_back(line);
    return found;
}

// Return the FlowError text, or an empty string when the call succeeds
template <typename Call>
std::string failureText(Call call)
{
    try {
        call();
    } catch (const FlowError& error) {
        return error.what();
    }
    return "";
}

// Expect a FlowError whose text holds every part
template <typename Call>
void expectFailure(Call call, const std::vector<std::string>& parts)
{
    try {
        call();
        ADD_FAILURE() << "no FlowError";
    } catch (const FlowError& error) {
        for (const std::string& part : parts)
            EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what() << " lacks " << part;
    }
}

// Exit status and joined output and error text of a shell command
struct ToolRun {
    int status = -1;
    std::string output;
};

// Run a shell command and keep what it prints. A command that cannot start keeps status -1.
inline ToolRun runCommand(const std::string& command)
{
    ToolRun run;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        return run;
    char buffer[4096];
    size_t count;
    while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0)
        run.output.append(buffer, count);
    int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return run;
}

// Run one subcommand as main() does, from the words after the program name. FlowError and
// CLI::ParseError pass through to the test.
inline void runSubcommand(void (*add)(CLI::App&), const std::vector<std::string>& words)
{
    CLI::App app{"idle-stress under test"};
    app.require_subcommand(1);
    add(app);
    std::vector<std::string> reversed(words.rbegin(), words.rend());
    app.parse(reversed);
}

}  // namespace idle::support
