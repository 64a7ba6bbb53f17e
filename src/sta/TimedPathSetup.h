#pragma once
/// @file TimedPathSetup.h
/// @brief A timed path of gate e as the specification gives it: the keys under one path key
/// (`timed_path`, `timed_path_isolation`, ...; the list `timed_paths` names them) and
/// limits.timed_path_pct.

#include <map>
#include <string>
#include <vector>

namespace wulk {
class Spec;
}

namespace wulk::sta {

/// @brief The chain, its constraints and its wire RC, in Liberty's units (ns, pF) and ohms.
struct TimedPathSetup {
  std::string key = "timed_path";    ///< the path's key in the specification
  std::vector<std::string> cells;     ///< KEY.cells: one cell per stage, input to output
  /// KEY.pins (optional): per stage, the input pin the path runs through; empty = not given (the
  /// chain then takes the cell's only input pin, else its isolation_cell_data_pin; ChainDesign).
  std::vector<std::string> pins;
  /// KEY.case_analysis (optional, absent = no side input anywhere): per stage, the value of each
  /// side input (input pin off the path), as the SDC's set_case_analysis must set it. The run
  /// derives the values from the cell's function; check 6 compares them with these.
  std::vector<std::map<std::string, int>> case_analysis;
  double input_transition_ns = 0.0;   ///< KEY.input_transition_ns (set_input_transition)
  double output_load_pf = 0.0;        ///< KEY.output_load_pf (set_load on the output port)
  double wire_res_ohm = 0.0;          ///< KEY.wire_res_ohm: R of each net between stages
  double wire_cap_pf = 0.0;           ///< KEY.wire_cap_pf: C to ground of each such net
  int wire_segments = 0;              ///< KEY.wire_segments: ladder segments (1 = pi)
  double clock_period_ns = 0.0;       ///< KEY.clock_period_ns (virtual clock)
  double input_delay_ns = 0.0;        ///< KEY.input_delay_ns
  double output_delay_ns = 0.0;       ///< KEY.output_delay_ns
  double derate = 0.0;                ///< KEY.derate (set_timing_derate -early and -late)
  double limit_pct = 0.0;             ///< limits.timed_path_pct

  /// @brief Reads KEY.* (KEY = `key`) from `keys` and limits.timed_path_pct from `limits` (both may
  /// be the same specification). Throws wulk::Error naming the key and file when one is missing or
  /// out of range (fewer than four stages, a non-positive R, C, load, transition, period or
  /// segment count, a derate other than positive, a pins or case_analysis list whose length is not
  /// the number of stages, a case value other than 0 or 1).
  static TimedPathSetup fromSpec(const Spec &keys, const Spec &limits, const std::string &key = "timed_path");

  /// @brief The path keys of the specification: its list `timed_paths`. Throws wulk::Error naming
  /// the file when the list is missing, empty, repeats a key or names a key the file lacks.
  static std::vector<std::string> pathKeys(const Spec &spec);
};

}  // namespace wulk::sta
