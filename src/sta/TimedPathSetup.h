#pragma once
/// @file TimedPathSetup.h
/// @brief The timed path of gate e as the specification gives it (keys timed_path.* and
/// limits.timed_path_pct).

#include <string>
#include <vector>

namespace wulk {
class Spec;
}

namespace wulk::sta {

/// @brief The chain, its constraints and its wire RC, in Liberty's units (ns, pF) and ohms.
struct TimedPathSetup {
  std::vector<std::string> cells;     ///< timed_path.cells: one cell per stage, input to output
  double input_transition_ns = 0.0;   ///< timed_path.input_transition_ns (set_input_transition)
  double output_load_pf = 0.0;        ///< timed_path.output_load_pf (set_load on the output port)
  double wire_res_ohm = 0.0;          ///< timed_path.wire_res_ohm: R of each net between stages
  double wire_cap_pf = 0.0;           ///< timed_path.wire_cap_pf: C to ground of each such net
  int wire_segments = 0;              ///< timed_path.wire_segments: ladder segments (1 = pi)
  double clock_period_ns = 0.0;       ///< timed_path.clock_period_ns (virtual clock)
  double input_delay_ns = 0.0;        ///< timed_path.input_delay_ns
  double output_delay_ns = 0.0;       ///< timed_path.output_delay_ns
  double derate = 0.0;                ///< timed_path.derate (set_timing_derate -early and -late)
  double limit_pct = 0.0;             ///< limits.timed_path_pct

  /// @brief Reads timed_path.* from `keys` and limits.timed_path_pct from `limits` (both may be
  /// the same specification). Throws wulk::Error naming the key and file when one is missing or
  /// out of range (fewer than four stages, a non-positive R, C, load, transition, period or
  /// segment count, a derate other than positive).
  static TimedPathSetup fromSpec(const Spec &keys, const Spec &limits);
};

}  // namespace wulk::sta
