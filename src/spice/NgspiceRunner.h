#pragma once
/// @file NgspiceRunner.h
/// @brief Runs `ngspice -b` on a filled deck in a run folder and turns every kind of failure into a
/// wulk::Error that names the deck and the log.

#include <string>
#include <vector>

namespace wulk::spice {

/// @brief One finished ngspice run that passed every check.
struct NgspiceRun {
  std::string deck_path;    ///< the filled deck, kept in the run folder
  std::string log_path;     ///< stdout and stderr of ngspice
  std::string log;          ///< the log text
  double cpu_s = 0.0;       ///< user + system CPU of the ngspice process
  /// CPU (user + system) ngspice had used when the circuit and its models were loaded, as the deck's
  /// `shell sh <scripts/ngspice_cpu.sh>` printed it right after `source`; -1 when the deck does not
  /// run that script
  double load_cpu_s = -1.0;
  double wall_s = 0.0;
};

/// @brief Runs ngspice in batch mode in one run folder; at most setMaxConcurrent() ngspice processes
/// at once per Wulk process (two unless set).
class NgspiceRunner {
 public:
  /// @brief How many ngspice processes may run at once in this Wulk process (at least 1).
  static void setMaxConcurrent(int n);
  /// @brief `program` is the ngspice executable (name on PATH or path); `run_dir` is created;
  /// `spinit` (may be empty) is copied to run_dir/.spiceinit, where ngspice reads it at start.
  NgspiceRunner(std::string program, std::string run_dir, std::string spinit = "");

  /// @brief Writes `deck_text` to run_dir/deck_name, runs `ngspice -b deck_name` there, checks the
  /// exit status, the log and each of `outputs` (file names in run_dir, written by the deck):
  /// present and with at least `min_output_lines` lines, and no NaN or inf in them.
  /// Throws wulk::Error naming deck and log on any failure.
  NgspiceRun run(const std::string &deck_name, const std::string &deck_text,
                 const std::vector<std::string> &outputs, std::size_t min_output_lines = 2) const;

  /// @brief Throws wulk::Error when the log holds an ngspice error or convergence failure; the
  /// message gives `what` (deck and log names) and the log line.
  static void checkLog(const std::string &log, const std::string &what);
  /// @brief The CPU seconds in the line "ngspice cpu ticks: N per second: T" that scripts/ngspice_cpu.sh
  /// printed in `log` (the last one), or -1 when there is none. Throws wulk::Error naming `what` and
  /// the log line when a line starting "ngspice cpu ticks:" says anything else.
  static double loadCpu(const std::string &log, const std::string &what);
  /// @brief Throws wulk::Error when a text output holds a NaN or inf number.
  static void checkNumbers(const std::string &text, const std::string &what);

  const std::string &runDir() const { return run_dir_; }
  const std::string &program() const { return program_; }

 private:
  std::string program_, run_dir_;
};

}  // namespace wulk::spice
