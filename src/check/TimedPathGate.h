#pragma once
/// @file TimedPathGate.h
/// @brief Gate: the delay of a timed path by STA with our Liberty against the same path in ngspice.

#include <string>
#include <vector>

#include "check/GateResult.h"

namespace wulk {
class Spec;
}

namespace wulk::check {

/// @brief A path passes when |sta - spice| / spice <= timed_path_pct %; the gate passes when every
/// path passes. The worst path is the one with the greatest |relative error|.
class TimedPathGate {
 public:
  /// @brief The limit in %.
  struct Limits {
    double timed_path_pct = 0.0;
    /// @brief Reads limits.timed_path_pct.
    static Limits fromSpec(const Spec &spec);
  };

  /// @brief One path: its name, the STA delay and the ngspice delay, in the same time unit.
  struct Path {
    std::string name;
    double sta_delay = 0.0;
    double spice_delay = 0.0;
  };

  /// @brief Judges every path; `time_unit_s` is the unit of the delays in seconds (for the ps
  /// figures). Throws wulk::Error on no paths, an unnamed or repeated path, a non-finite delay,
  /// a non-positive spice delay and a non-finite or non-positive limit.
  static GateResult run(const std::vector<Path> &paths, const Limits &limits, double time_unit_s);
};

}  // namespace wulk::check
