// ngspice job runner
#include "common/jobs.h"

#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <thread>

#include "common/error.h"
#include "common/text.h"

extern char** environ;

namespace idle {

namespace {

pid_t startRun(const SpiceJob& job)
{
    std::filesystem::create_directories(job.folder);
    writeFile(job.folder + "/run.sp", job.deck);
    std::filesystem::remove(job.folder + "/run.log");

    // Start ngspice in the run folder through the shell, so that relative paths in the deck resolve there.
    std::string command = "cd '" + job.folder + "' && exec ngspice -b run.sp > run.log 2>&1";
    const char* arguments[] = {"sh", "-c", command.c_str(), nullptr};
    pid_t pid = 0;
    if (posix_spawnp(&pid, "sh", nullptr, nullptr, const_cast<char**>(arguments), environ) != 0)
        throw FlowError("cannot start ngspice for " + job.folder);
    return pid;
}

std::string finishRun(const SpiceJob& job, int status)
{
    std::string log = std::filesystem::exists(job.folder + "/run.log") ? readFile(job.folder + "/run.log") : "";
    bool exited = WIFEXITED(status) && WEXITSTATUS(status) == 0;
    if (!exited)
        throw FlowError("ngspice failed in " + job.folder + " (see run.log there)");
    for (const std::string& line : split(log, '\n')) {
        std::string text = lower(line);
        if (startsWith(text, "error") || text.find("fatal") != std::string::npos ||
            text.find("timestep too small") != std::string::npos || text.find("no convergence") != std::string::npos)
            throw FlowError("ngspice reported '" + trim(line) + "' in " + job.folder);
    }
    return log;
}

}  // namespace

int defaultWorkers()
{
    if (const char* text = std::getenv("IDLE_STRESS_JOBS")) {
        int count = std::atoi(text);
        if (count < 1)
            throw FlowError("IDLE_STRESS_JOBS must be a positive count, not '" + std::string(text) + "'");
        return count;
    }
    unsigned cores = std::thread::hardware_concurrency();
    return cores > 0 ? static_cast<int>(cores) : 1;
}

std::vector<std::string> runSpiceJobs(const std::vector<SpiceJob>& jobs, int workers)
{
    if (workers < 1)
        throw FlowError("the runner needs at least one worker");
    std::vector<std::string> logs(jobs.size());
    std::map<pid_t, size_t> running;
    size_t next = 0, done = 0;
    std::string failure;

    while (done < jobs.size()) {
        // Start runs up to the worker count, unless one has already failed
        while (failure.empty() && next < jobs.size() && static_cast<int>(running.size()) < workers) {
            running[startRun(jobs[next])] = next;
            ++next;
        }
        if (running.empty())
            break;

        // Collect one finished run
        int status = 0;
        pid_t pid = waitpid(-1, &status, 0);
        if (pid < 0)
            throw FlowError("lost track of the ngspice runs");
        auto found = running.find(pid);
        if (found == running.end())
            continue;
        size_t index = found->second;
        running.erase(found);
        ++done;
        try {
            logs[index] = finishRun(jobs[index], status);
            std::printf("  [%zu/%zu] %s\n", done, jobs.size(), jobs[index].label.c_str());
            std::fflush(stdout);
        } catch (const FlowError& error) {
            if (failure.empty())
                failure = error.what();
        }
    }
    if (!failure.empty())
        throw FlowError(failure);
    return logs;
}

}  // namespace idle
