// ngspice runner tests
#include <gtest/gtest.h>
#include <signal.h>
#include <stdlib.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <filesystem>
#include <string>
#include <vector>

#include "common/error.h"
#include "common/text.h"
#include "spice/deck.h"
#include "spice/raw.h"
#include "spice/runs.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

namespace {

namespace fs = std::filesystem;

// A fake ngspice that writes its pid into the run folder and sleeps
const std::string sleeper =
    "#!/bin/sh\n"
    "echo $$ > ngspice.pid.partial\n"
    "mv ngspice.pid.partial ngspice.pid\n"
    "exec sleep 300\n";

// Write a fake ngspice into FOLDER/bin and return that folder
std::string fakeNgspice(const std::string& folder, const std::string& script)
{
    std::string bin = folder + "/bin";
    std::string path = writeScratch(folder, "bin/ngspice", script);
    if (chmod(path.c_str(), 0755) != 0)
        throw FlowError("cannot make " + path + " executable");
    return bin;
}

// Put a folder at the front of PATH for one scope
class FrontOfPath {
public:
    explicit FrontOfPath(const std::string& folder) : previous_(std::getenv("PATH") ? std::getenv("PATH") : "")
    {
        setenv("PATH", (folder + ":" + previous_).c_str(), 1);
    }
    ~FrontOfPath() { setenv("PATH", previous_.c_str(), 1); }

private:
    std::string previous_;
};

std::vector<SpiceJob> threeJobs(const std::string& folder)
{
    std::vector<SpiceJob> jobs;
    for (const char* name : {"first", "second", "third"})
        jobs.push_back({folder + "/runs/" + name, std::string("* fake deck ") + name + "\n.end\n", std::string("fake ") + name});
    return jobs;
}

// Wait a bounded number of short sleeps for a whole pid file; 0 when it never comes
pid_t waitForPid(const std::string& path)
{
    for (int attempt = 0; attempt < 3000; ++attempt) {
        if (fs::exists(path)) {
            std::string text = readFile(path);
            if (!text.empty() && text.back() == '\n')
                return static_cast<pid_t>(std::stol(text));
        }
        usleep(10000);
    }
    return 0;
}

std::string describeStatus(int status)
{
    if (WIFSIGNALED(status))
        return "killed by signal " + std::to_string(WTERMSIG(status));
    if (WIFEXITED(status))
        return "exit " + std::to_string(WEXITSTATUS(status));
    return "status " + std::to_string(status);
}

// Run three sleeping jobs on two workers in a forked child, send it the signal once both
// runs have started, and check that nothing of them is left
void expectStopBy(int number, const std::string& folder)
{
    std::string bin = fakeNgspice(folder, sleeper);
    std::vector<SpiceJob> jobs = threeJobs(folder);

    std::fflush(nullptr);
    pid_t child = fork();
    ASSERT_GE(child, 0) << "cannot fork";
    if (child == 0) {
        // Take both signals as a tool started from a terminal does
        signal(SIGINT, SIG_DFL);
        signal(SIGTERM, SIG_DFL);
        sigset_t none;
        sigemptyset(&none);
        sigprocmask(SIG_SETMASK, &none, nullptr);
        setenv("PATH", (bin + ":" + std::getenv("PATH")).c_str(), 1);
        try {
            runSpiceJobs(jobs, 2);
        } catch (...) {
            _exit(3);
        }
        _exit(2);
    }

    // Wait for both first runs
    pid_t first = waitForPid(jobs[0].folder + "/ngspice.pid");
    pid_t second = waitForPid(jobs[1].folder + "/ngspice.pid");
    if (first == 0 || second == 0) {
        kill(child, SIGKILL);
        waitpid(child, nullptr, 0);
        FAIL() << "the fake ngspice runs did not start";
    }
    std::printf("JobsStop: runs %d and %d started, sending signal %d\n", first, second, number);
    std::fflush(stdout);

    // Stop the runner and wait a bounded number of short sleeps for it to end
    ASSERT_EQ(kill(child, number), 0);
    int status = 0;
    pid_t ended = 0;
    for (int attempt = 0; attempt < 3000 && ended == 0; ++attempt) {
        ended = waitpid(child, &status, WNOHANG);
        if (ended == 0)
            usleep(10000);
    }
    if (ended != child) {
        kill(child, SIGKILL);
        waitpid(child, nullptr, 0);
        kill(first, SIGKILL);
        kill(second, SIGKILL);
        FAIL() << "the runner did not end after signal " << number;
    }
    EXPECT_TRUE(WIFSIGNALED(status) && WTERMSIG(status) == number) << "the runner ended with " << describeStatus(status);

    // Check that no run is left, and no log of one
    for (pid_t run : {first, second}) {
        EXPECT_NE(kill(run, 0), 0) << "fake ngspice " << run << " still runs";
        kill(run, SIGKILL);
    }
    EXPECT_FALSE(fs::exists(jobs[0].folder + "/run.log"));
    EXPECT_FALSE(fs::exists(jobs[1].folder + "/run.log"));
    EXPECT_FALSE(fs::exists(jobs[2].folder + "/run.sp")) << "the third run started after the stop";
}

}  // namespace

TEST(JobsStop, SigtermStopsEveryRun)
{
    std::string folder = scratchFolder("jobs-sigterm");
    expectStopBy(SIGTERM, folder);
    fs::remove_all(folder);
}

TEST(JobsStop, SigintStopsEveryRun)
{
    std::string folder = scratchFolder("jobs-sigint");
    expectStopBy(SIGINT, folder);
    fs::remove_all(folder);
}

TEST(JobsStop, RerunAfterAStopStartsClean)
{
    std::string folder = scratchFolder("jobs-rerun");
    expectStopBy(SIGTERM, folder);

    // Rerun into the same folders with a fake ngspice that lists its folder
    std::string bin = fakeNgspice(folder, "#!/bin/sh\nls\n");
    FrontOfPath path(bin);
    std::vector<SpiceJob> jobs = threeJobs(folder);
    std::vector<std::string> logs = runSpiceJobs(jobs, 2);
    ASSERT_EQ(logs.size(), 3u);
    for (size_t k = 0; k < jobs.size(); ++k)
        EXPECT_EQ(logs[k], "run.log\nrun.sp\n") << jobs[k].folder;
    fs::remove_all(folder);
}

TEST(JobsFailure, FailedRunNamesItsFolder)
{
    std::string folder = scratchFolder("jobs-failure");
    std::string bin = fakeNgspice(folder,
                                  "#!/bin/sh\n"
                                  "case \"$PWD\" in\n"
                                  "  */second) echo 'simulation stopped'; exit 1 ;;\n"
                                  "  */third) echo 'Error: unknown model nokit_cell_1' ;;\n"
                                  "esac\n"
                                  "echo done\n");
    FrontOfPath path(bin);
    std::vector<SpiceJob> jobs = threeJobs(folder);

    // The run that exits 1, beside a good one; the third run is left out, because its own error could be
    // collected first
    std::string message = failureText([&] { runSpiceJobs({jobs[0], jobs[1]}, 2); });
    EXPECT_NE(message.find(jobs[1].folder), std::string::npos) << message;
    EXPECT_EQ(message.find(jobs[0].folder), std::string::npos) << message;

    // The run whose log holds an error
    message = failureText([&] { runSpiceJobs({jobs[0], jobs[2]}, 1); });
    EXPECT_NE(message.find(jobs[2].folder), std::string::npos) << message;
    EXPECT_NE(message.find("nokit_cell_1"), std::string::npos) << message;

    // The good run alone
    std::vector<std::string> logs = runSpiceJobs({jobs[0]}, 1);
    ASSERT_EQ(logs.size(), 1u);
    EXPECT_EQ(logs[0], "done\n");
    fs::remove_all(folder);
}

TEST(JobsFailure, BadInputsFailBeforeAnyFolderIsMade)
{
    std::string folder = scratchFolder("jobs-inputs");
    std::string bin = fakeNgspice(folder, "#!/bin/sh\necho done\n");
    FrontOfPath path(bin);
    std::vector<SpiceJob> jobs = threeJobs(folder);

    // Worker counts below one
    expectFailure([&] { runSpiceJobs(jobs, 0); }, {"worker", "0"});
    expectFailure([&] { runSpiceJobs(jobs, -1); }, {"worker", "-1"});

    // A job without a folder, and two jobs in one folder
    std::vector<SpiceJob> unnamed = jobs;
    unnamed[2].folder = "";
    expectFailure([&] { runSpiceJobs(unnamed, 2); }, {"fake third", "no folder"});
    std::vector<SpiceJob> shared = jobs;
    shared[2].folder = jobs[0].folder + "/";
    expectFailure([&] { runSpiceJobs(shared, 2); }, {jobs[0].folder, "share"});
    EXPECT_FALSE(fs::exists(folder + "/runs")) << "a run folder was made before the inputs were checked";

    // One worker runs them all in turn
    std::vector<std::string> logs = runSpiceJobs(jobs, 1);
    ASSERT_EQ(logs.size(), 3u);
    EXPECT_EQ(logs[2], "done\n");
    fs::remove_all(folder);
}

// Every run reads the project's start-up file from its folder, whatever the home folder holds
TEST(JobsStartup, RunFolderStartupWinsOverTheHome)
{
    std::string folder = scratchFolder("idle-stress-startup");
    std::string home = folder + "/home";
    writeFile(home + "/.spiceinit", "set ngbehavior=ps\n");
    const char* previous = std::getenv("HOME");
    std::string saved = previous ? previous : "";
    setenv("HOME", home.c_str(), 1);
    std::string deck = "* start-up check\nR1 a 0 1k\nV1 a 0 1\n.control\necho \"behaviour $ngbehavior\"\nquit\n.endc\n.end\n";
    std::vector<std::string> logs;
    std::string failure = failureText([&] { logs = runSpiceJobs({{folder + "/run", deck, "start-up check"}}, 1); });
    if (previous)
        setenv("HOME", saved.c_str(), 1);
    else
        unsetenv("HOME");
    ASSERT_EQ(failure, "");
    std::printf("%s holds %s\n", (folder + "/run/.spiceinit").c_str(),
                fs::exists(folder + "/run/.spiceinit") ? "the start-up file" : "nothing");
    EXPECT_NE(logs[0].find("behaviour hsa"), std::string::npos) << logs[0];
    EXPECT_EQ(readFile(folder + "/run/.spiceinit"), readFile(std::string(PROJECT_ROOT) + "/decks/spiceinit"));
    fs::remove_all(folder);
}

// A run folder whose name a shell would parse still runs ngspice, which reads its deck and writes its log there
TEST(JobsFolderName, ApostropheSpaceAndSemicolonRun)
{
    std::string folder = scratchFolder("jobs-odd-name");
    std::string run = folder + "/it's a run;here";
    std::string deck = "* odd folder\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"odd folder done\"\nquit\n.endc\n.end\n";
    std::vector<std::string> logs;
    std::string failure = failureText([&] { logs = runSpiceJobs({{run, deck, "odd folder"}}, 1); });
    std::printf("JobsFolderName: ngspice in '%s': %s\n", run.c_str(), failure.empty() ? "ran" : failure.c_str());
    ASSERT_EQ(failure, "");
    EXPECT_NE(logs[0].find("odd folder done"), std::string::npos) << logs[0];
    EXPECT_TRUE(fs::is_regular_file(run + "/run.log"));
    fs::remove_all(folder);
}

// A command inside a folder name is never run, whichever way a shell would have read it
TEST(JobsFolderName, InjectedCommandsDoNotRun)
{
    std::string folder = scratchFolder("jobs-injected");
    std::string marker = folder + "/INJECTED";
    std::string deck = "* injected folder\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nquit\n.endc\n.end\n";
    std::vector<SpiceJob> jobs;
    for (const std::string& name : {"q';touch " + marker + ";'", "$(touch " + marker + ")",
                                    "q'$(touch " + marker + ")'", "q'`touch " + marker + "`'"})
        jobs.push_back({folder + "/runs/" + name, deck, "injected " + std::to_string(jobs.size() + 1)});
    std::string failure = failureText([&] { runSpiceJobs(jobs, 2); });
    std::printf("JobsFolderName: %zu injected folder names: %s, %s\n", jobs.size(),
                failure.empty() ? "ran" : failure.c_str(), fs::exists(marker) ? "the command ran" : "no command ran");
    EXPECT_EQ(failure, "");
    EXPECT_FALSE(fs::exists(marker)) << "a command in a folder name ran";
    for (const SpiceJob& job : jobs)
        EXPECT_TRUE(fs::is_regular_file(job.folder + "/run.log")) << job.folder;
    fs::remove_all(folder);
}

// ngspice 45 prints an aborted analysis on a line of its own and still exits 0
TEST(JobsFailure, AbortedAnalysisNamesItsFolder)
{
    std::string folder = scratchFolder("jobs-aborted");
    std::string bin = fakeNgspice(folder, "#!/bin/sh\necho 'Initial Transient Solution'\necho\n"
                                          "echo 'tran simulation(s) aborted'\necho 'ngspice-45 done'\n");
    FrontOfPath path(bin);
    std::vector<SpiceJob> jobs = threeJobs(folder);
    std::string message = failureText([&] { runSpiceJobs({jobs[0]}, 1); });
    std::printf("JobsFailure: aborted tran: %s\n", message.c_str());
    EXPECT_NE(message.find(jobs[0].folder), std::string::npos) << message;
    EXPECT_NE(message.find("tran simulation(s) aborted"), std::string::npos) << message;
    fs::remove_all(folder);
}

// Without ngspice on PATH the runner names the folder and the cause; a shell alone on PATH starts nothing
TEST(JobsFailure, MissingNgspiceNamesItsFolder)
{
    std::string folder = scratchFolder("jobs-no-ngspice");
    std::string bin = folder + "/bin";
    fs::create_directories(bin);
    fs::create_symlink("/bin/sh", bin + "/sh");
    const char* previous = std::getenv("PATH");
    std::string saved = previous ? previous : "";
    setenv("PATH", bin.c_str(), 1);
    std::vector<SpiceJob> jobs = threeJobs(folder);
    std::string message = failureText([&] { runSpiceJobs({jobs[0]}, 1); });
    setenv("PATH", saved.c_str(), 1);
    std::printf("JobsFailure: no ngspice on PATH: %s\n", message.c_str());
    EXPECT_NE(message.find(jobs[0].folder), std::string::npos) << message;
    EXPECT_NE(message.find("not on PATH"), std::string::npos) << message;
    EXPECT_EQ(message.find("see run.log"), std::string::npos) << message;
    fs::remove_all(folder);
}

// A run that fails and removes its log is not sent to read it
TEST(JobsFailure, FailedRunWithoutLogSaysSo)
{
    std::string folder = scratchFolder("jobs-no-log");
    std::string bin = fakeNgspice(folder, "#!/bin/sh\nrm run.log\nexit 1\n");
    FrontOfPath path(bin);
    std::vector<SpiceJob> jobs = threeJobs(folder);
    std::string message = failureText([&] { runSpiceJobs({jobs[0]}, 1); });
    std::printf("JobsFailure: failed run without a log: %s\n", message.c_str());
    EXPECT_NE(message.find(jobs[0].folder), std::string::npos) << message;
    EXPECT_NE(message.find("no run.log"), std::string::npos) << message;
    EXPECT_EQ(message.find("see run.log"), std::string::npos) << message;
    fs::remove_all(folder);
}

// A deck includes a file by its quoted path in such a folder and writes its raw file by a plain name beside it
TEST(JobsFolderName, IncludeAndWriteInAnOddFolder)
{
    std::string folder = scratchFolder("jobs-odd-write") + "/it's a kit;here";
    std::string include = writeScratch(folder, "divider.sp", "R1 a b 1k\nR2 b 0 1k\n");
    std::string deck = "* odd include\n.include \"" + deckPath(include) +
                       "\"\nV1 a 0 1\n.control\nset filetype=binary\nop\nwrite divider.raw v(b)\nquit\n.endc\n.end\n";
    std::string run = folder + "/run 'one';two";
    std::string failure = failureText([&] { runSpiceJobs({{run, deck, "odd include"}}, 1); });
    std::printf("JobsFolderName: include and write in '%s': %s\n", run.c_str(),
                failure.empty() ? "ran" : failure.c_str());
    ASSERT_EQ(failure, "");
    std::vector<RawPlot> plots = readRawFile(run + "/divider.raw");
    ASSERT_EQ(plots.size(), 1u);
    EXPECT_NEAR(plots[0].at(0, plots[0].column("v(b)")), 0.5, 1e-9);
    fs::remove_all(fs::path(folder).parent_path());
}
