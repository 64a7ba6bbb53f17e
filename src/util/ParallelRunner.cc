#include "util/ParallelRunner.h"

#include <atomic>
#include <chrono>
#include <cstdio>
#include <mutex>
#include <thread>

#include "util/Error.h"

namespace wulk {

void runJobs(const std::vector<Job> &jobs, int workers, const std::string &stage) {
  if (workers < 1) workers = 1;
  std::atomic<std::size_t> next{0};
  std::mutex mu;
  std::size_t done = 0;
  std::vector<std::string> failures;
  auto worker = [&]() {
    for (;;) {
      std::size_t i = next++;
      if (i >= jobs.size()) return;
      auto t0 = std::chrono::steady_clock::now();
      std::string err;
      try {
        jobs[i].work();
      } catch (const std::exception &e) {
        err = e.what();
      }
      double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      std::lock_guard<std::mutex> lock(mu);
      ++done;
      std::printf("[%s %zu/%zu] %s: %s (%.1f s)\n", stage.c_str(), done, jobs.size(), jobs[i].name.c_str(),
                  err.empty() ? "done" : "FAILED", s);
      std::fflush(stdout);
      if (!err.empty()) failures.push_back(jobs[i].name + ": " + err);
    }
  };
  std::vector<std::thread> threads;
  int n = std::min<int>(workers, static_cast<int>(jobs.size()));
  for (int t = 0; t < n; ++t) threads.emplace_back(worker);
  for (auto &t : threads) t.join();
  if (!failures.empty()) {
    std::string msg = stage + ": " + std::to_string(failures.size()) + " of " + std::to_string(jobs.size()) +
                      " jobs failed:";
    for (const auto &f : failures) msg += "\n  " + f;
    throw Error(msg);
  }
}

}  // namespace wulk
