#pragma once
/// @file ParallelRunner.h
/// @brief Runs independent jobs on a fixed number of worker threads (each job owns its run folder and
/// starts its own single-threaded ngspice), printing one progress line per finished job.

#include <functional>
#include <string>
#include <vector>

namespace wulk {

/// @brief One job: a name for progress lines and the work.
struct Job {
  std::string name;
  std::function<void()> work;
};

/// @brief Runs every job on `workers` threads. Every job runs even when another fails; then, if any
/// failed, throws wulk::Error listing each failed job with its message.
void runJobs(const std::vector<Job> &jobs, int workers, const std::string &stage);

}  // namespace wulk
