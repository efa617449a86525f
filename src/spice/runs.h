// ngspice run pool
#pragma once

#include <CLI/CLI.hpp>

#include <string>
#include <vector>

namespace idle {

// The folder below which each step gives every ngspice run a folder of its own.
inline const std::string runRoot = "build/runs";

struct SpiceJob {
    std::string folder;  // the run's own folder; emptied, then the deck is written there as run.sp, and
                         // decks/spiceinit as .spiceinit, which ngspice reads ahead of any in the home folder
    std::string deck;    // the whole deck text
    std::string label;   // what the progress line names
};

// Runs every job, at most `workers` at once, each as one single-threaded ngspice in its own folder and
// its own process group, started without a shell. Returns the text of each run's log, in the order given.
// A run that cannot start, exits non-zero, or whose log holds an ngspice error or an aborted analysis,
// throws FlowError naming its folder; so do a worker count below 1 and a job without a folder or sharing
// one, before any folder is touched.
//
// While runs are going, SIGINT and SIGTERM are held in the calling thread (the tool has no other). On
// one of them every running group gets SIGTERM and is reaped, the run.log of each stopped run is
// removed, and the signal is raised again once the caller's signal mask is back.
//
// With `seconds`, the wall-clock time of each run is returned there, in the same order.
std::vector<std::string> runSpiceJobs(const std::vector<SpiceJob>& jobs, int workers,
                                      std::vector<double>* seconds = nullptr);

// Refuses a --jobs count below one or an empty one, naming the count.
CLI::Validator runCountValidator();

// The number of parallel runs: $IDLE_STRESS_JOBS when set, else the machine's cores.
int defaultWorkers();

}  // namespace idle
