#pragma once
/// @file RunStats.h
/// @brief Count of ngspice runs made by this process and the CPU and wall time they took.

#include <map>
#include <string>

namespace wulk::spice {

/// @brief The runs of one kind of deck (the deck name's first word: nldm, refine, pincap, leakage,
/// indep, ...).
struct RunKindStats {
  int runs = 0;
  double cpu_s = 0.0;
  double load_cpu_s = 0.0;   ///< as in RunStats, over the runs of this kind that report it
};

/// @brief Totals over every ngspice run made through NgspiceRunner in this process.
struct RunStats {
  int runs = 0;           ///< ngspice processes started
  int failed = 0;         ///< of those, runs that ended in a wulk::Error
  double cpu_s = 0.0;     ///< user + system CPU of the ngspice children (from wait4 rusage)
  double wall_s = 0.0;    ///< sum of the wall time of each run
  /// CPU ngspice had used when its circuit and models were loaded (NgspiceRun::load_cpu_s), summed
  /// over the runs that report it
  double load_cpu_s = 0.0;
  int runs_with_load = 0;  ///< runs whose deck printed those figures
  std::map<std::string, RunKindStats> by_kind;   ///< the same per kind of deck

  /// @brief The kind of a deck: its name up to the first '_' (or '.'), e.g. "nldm" for
  /// "nldm_<cell>_A-Y_t7_....sp".
  static std::string kindOf(const std::string &deck_name);

  /// @brief A snapshot of the process-wide totals.
  static RunStats current();
  /// @brief Adds one finished run to the process-wide totals.
  static void record(double cpu_s, double wall_s, bool failed, double load_cpu_s = -1.0,
                     const std::string &kind = "");
  /// @brief One line for the main job's report, e.g. "ngspice runs: 4 (0 failed), CPU 31.2 s (model
  /// loading 1.0 s in 4 runs that report it), wall 32.0 s". A negative `load_cpu_s` in record() means
  /// the run did not report it.
  std::string str() const;
};

}  // namespace wulk::spice
