// ngspice run pool
#include "spice/runs.h"

#include <fcntl.h>
#include <signal.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <limits>
#include <map>
#include <set>
#include <thread>
#include <utility>

#include "common/error.h"
#include "common/options.h"
#include "common/text.h"
#include "spice/deck.h"

extern char** environ;

namespace idle {

namespace {

const char* const kStartupFile = "spiceinit";

void checkJobs(const std::vector<SpiceJob>& jobs, int workers)
{
    if (workers < 1)
        throw FlowError("the runner needs at least one worker, not " + std::to_string(workers));
    std::set<std::string> folders;
    for (const SpiceJob& job : jobs) {
        if (job.folder.empty())
            throw FlowError("the ngspice run '" + job.label + "' has no folder");
        std::filesystem::path folder = std::filesystem::path(job.folder).lexically_normal();
        if (!folder.has_filename())
            folder = folder.parent_path();
        if (!folders.insert(folder.string()).second)
            throw FlowError("two ngspice runs share the folder " + job.folder);
    }
}

// Empty the run folder and write the deck
void prepareFolder(const SpiceJob& job, const std::string& startup)
{
    namespace fs = std::filesystem;
    try {
        fs::create_directories(job.folder);
        for (const fs::directory_entry& entry : fs::directory_iterator(job.folder))
            fs::remove_all(entry.path());
    } catch (const fs::filesystem_error& error) {
        throw FlowError("cannot empty the run folder " + job.folder + ": " + error.code().message());
    }
    writeFile(job.folder + "/run.sp", job.deck);
    writeFile(job.folder + "/.spiceinit", startup);
}

std::string describeStatus(int status)
{
    if (WIFSIGNALED(status))
        return "was killed by signal " + std::to_string(WTERMSIG(status));
    return "exited with " + std::to_string(WEXITSTATUS(status));
}

std::string finishRun(const SpiceJob& job, int status)
{
    std::string path = job.folder + "/run.log";
    bool logged = std::filesystem::exists(path);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw FlowError("ngspice " + describeStatus(status) + " in " + job.folder +
                        (logged ? " (see run.log there)" : ", leaving no run.log"));
    if (!logged)
        throw FlowError("ngspice left no run.log in " + job.folder);
    std::string log = readFile(path);
    for (const std::string& line : split(log, '\n')) {
        std::string text = lower(line);
        if (startsWith(text, "error") || startsWith(text, "doanalyses:") || text.find("fatal") != std::string::npos ||
            text.find("timestep too small") != std::string::npos || text.find("no convergence") != std::string::npos ||
            text.find("simulation(s) aborted") != std::string::npos)
            throw FlowError("ngspice reported '" + trim(line) + "' in " + job.folder);
    }
    return log;
}

// Running ngspice groups and the signals held while they run
class Runs {
public:
    Runs(const std::vector<SpiceJob>& jobs, const std::string& startup) : jobs_(jobs), startup_(startup)
    {
        // Hold SIGINT and SIGTERM unless the caller ignores them, and SIGCHLD
        sigemptyset(&waited_);
        for (int number : {SIGINT, SIGTERM}) {
            struct sigaction action {};
            if (sigaction(number, nullptr, &action) == 0 && action.sa_handler != SIG_IGN)
                sigaddset(&waited_, number);
        }
        sigaddset(&waited_, SIGCHLD);
        pthread_sigmask(SIG_BLOCK, &waited_, &previous_);
    }

    ~Runs()
    {
        stopAll();
        pthread_sigmask(SIG_SETMASK, &previous_, nullptr);
    }

    Runs(const Runs&) = delete;
    Runs& operator=(const Runs&) = delete;

    size_t count() const { return running_.size(); }

    void start(size_t index)
    {
        const SpiceJob& job = jobs_[index];
        prepareFolder(job, startup_);

        // Start ngspice in the run folder with no shell between, so that the folder's name is never parsed.
        // Its group is not the terminal's foreground group, so stdin is /dev/null: a read would stop it.
        const char* arguments[] = {"ngspice", "-b", "run.sp", nullptr};
        posix_spawn_file_actions_t actions;
        if (posix_spawn_file_actions_init(&actions) != 0)
            throw FlowError("cannot prepare the start of ngspice in " + job.folder + ": out of memory");
        int logFlags = O_WRONLY | O_CREAT | O_TRUNC;
        bool prepared = posix_spawn_file_actions_addchdir_np(&actions, job.folder.c_str()) == 0 &&
                        posix_spawn_file_actions_addopen(&actions, STDIN_FILENO, "/dev/null", O_RDONLY, 0) == 0 &&
                        posix_spawn_file_actions_addopen(&actions, STDOUT_FILENO, "run.log", logFlags, 0644) == 0 &&
                        posix_spawn_file_actions_adddup2(&actions, STDOUT_FILENO, STDERR_FILENO) == 0;
        if (!prepared) {
            posix_spawn_file_actions_destroy(&actions);
            throw FlowError("cannot prepare the start of ngspice in " + job.folder + ": out of memory");
        }

        // Give the run a group of its own, no held signal and the default SIGTERM
        posix_spawnattr_t attributes;
        posix_spawnattr_init(&attributes);
        sigset_t none, defaults;
        sigemptyset(&none);
        sigemptyset(&defaults);
        sigaddset(&defaults, SIGTERM);
        posix_spawnattr_setpgroup(&attributes, 0);
        posix_spawnattr_setsigmask(&attributes, &none);
        posix_spawnattr_setsigdefault(&attributes, &defaults);
        posix_spawnattr_setflags(&attributes, POSIX_SPAWN_SETPGROUP | POSIX_SPAWN_SETSIGMASK | POSIX_SPAWN_SETSIGDEF);
        pid_t pid = 0;
        int failed = posix_spawnp(&pid, "ngspice", &actions, &attributes, const_cast<char**>(arguments), environ);
        posix_spawnattr_destroy(&attributes);
        posix_spawn_file_actions_destroy(&actions);
        if (failed == ENOENT)
            throw FlowError("cannot start ngspice in " + job.folder + ": ngspice is not on PATH");
        if (failed != 0)
            throw FlowError("cannot start ngspice in " + job.folder + ": " + std::strerror(failed));
        running_[pid] = index;
    }

    // Wait for runs to end; returns {job index, wait status} of each that has
    std::vector<std::pair<size_t, int>> wait()
    {
        siginfo_t information;
        int number = sigwaitinfo(&waited_, &information);
        if (number < 0) {
            if (errno == EINTR)
                return {};
            throw FlowError(std::string("lost track of the ngspice runs: ") + std::strerror(errno));
        }
        if (number != SIGCHLD)
            stopOn(number);

        // Reap every run that has ended; one SIGCHLD may stand for several
        std::vector<std::pair<size_t, int>> ended;
        for (auto run = running_.begin(); run != running_.end();) {
            int status = 0;
            pid_t pid = waitpid(run->first, &status, WNOHANG);
            if (pid < 0 && errno != EINTR)
                throw FlowError("lost track of the ngspice run in " + jobs_[run->second].folder);
            if (pid == run->first) {
                ended.emplace_back(run->second, status);
                run = running_.erase(run);
            } else {
                ++run;
            }
        }
        return ended;
    }

private:
    // Send SIGTERM to every running group, reap them and remove their logs
    void stopAll()
    {
        for (const auto& [pid, index] : running_) {
            kill(-pid, SIGTERM);
            // Wake a stopped group as well, or its SIGTERM waits
            kill(-pid, SIGCONT);
        }
        for (const auto& [pid, index] : running_) {
            int status = 0;
            while (waitpid(pid, &status, 0) < 0 && errno == EINTR) {
            }
            std::error_code ignored;
            std::filesystem::remove(jobs_[index].folder + "/run.log", ignored);
        }
        running_.clear();
    }

    [[noreturn]] void stopOn(int number)
    {
        // Name the stopped runs
        std::string folders;
        for (const auto& [pid, index] : running_)
            folders += " " + jobs_[index].folder;
        const char* name = number == SIGINT ? "SIGINT" : "SIGTERM";
        std::fprintf(stderr, "idle-stress: %s: stopping the ngspice runs in%s\n", name, folders.c_str());
        std::fflush(stderr);

        // Stop, restore the caller's mask and take the signal as the caller would have
        stopAll();
        pthread_sigmask(SIG_SETMASK, &previous_, nullptr);
        raise(number);

        // Stop the step where a handler of the caller's own took the signal
        throw FlowError(std::string("stopped by ") + name + "; the runs in" + folders + " were stopped");
    }

    const std::vector<SpiceJob>& jobs_;
    std::string startup_;
    std::map<pid_t, size_t> running_;
    sigset_t waited_, previous_;
};

}  // namespace

CLI::Validator runCountValidator()
{
    return countValidator("the count of parallel runs", 1, std::numeric_limits<int>::max());
}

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

std::vector<std::string> runSpiceJobs(const std::vector<SpiceJob>& jobs, int workers, std::vector<double>* seconds)
{
    checkJobs(jobs, workers);
    std::vector<std::string> logs(jobs.size());
    std::vector<std::chrono::steady_clock::time_point> started(jobs.size());
    if (seconds)
        seconds->assign(jobs.size(), 0.0);
    if (jobs.empty())
        return logs;

    // Give every run the project's start-up file, so that the caller's home holds no sway
    Runs runs(jobs, deckTemplate(kStartupFile));
    size_t next = 0, done = 0;
    std::string failure;
    while (done < jobs.size()) {
        // Start runs up to the worker count, unless one has already failed
        while (failure.empty() && next < jobs.size() && static_cast<int>(runs.count()) < workers) {
            started[next] = std::chrono::steady_clock::now();
            runs.start(next++);
        }
        if (runs.count() == 0)
            break;

        // Collect the finished runs
        for (const auto& [index, status] : runs.wait()) {
            ++done;
            try {
                logs[index] = finishRun(jobs[index], status);
                double took = std::chrono::duration<double>(std::chrono::steady_clock::now() - started[index]).count();
                if (seconds)
                    (*seconds)[index] = took;
                std::printf("  [%zu/%zu] %s (%.1f s)\n", done, jobs.size(), jobs[index].label.c_str(), took);
                std::fflush(stdout);
            } catch (const FlowError& error) {
                if (failure.empty())
                    failure = error.what();
            }
        }
    }
    if (!failure.empty())
        throw FlowError(failure);
    return logs;
}

}  // namespace idle
