#pragma once
/// @file RunStats.h
/// @brief Count of ngspice runs made by this process and the CPU and wall time they took.

#include <string>

namespace wulk::spice {

/// @brief Totals over every ngspice run made through NgspiceRunner in this process.
struct RunStats {
  int runs = 0;           ///< ngspice processes started
  int failed = 0;         ///< of those, runs that ended in a wulk::Error
  double cpu_s = 0.0;     ///< user + system CPU of the ngspice children (from wait4 rusage)
  double wall_s = 0.0;    ///< sum of the wall time of each run

  /// @brief A snapshot of the process-wide totals.
  static RunStats current();
  /// @brief Adds one finished run to the process-wide totals.
  static void record(double cpu_s, double wall_s, bool failed);
  /// @brief One line for the main job's report, e.g. "ngspice runs: 4 (0 failed), CPU 31.2 s, wall 32.0 s".
  std::string str() const;
};

}  // namespace wulk::spice
