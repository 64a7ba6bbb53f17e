#pragma once
/// @file LeakageGate.h
/// @brief Gate: leakage per (cell, state, pg_pin) against a reference and per-state totals against
/// the kit, within an absolute bound in nW, with an error histogram.

#include <string>
#include <vector>

#include "check/GateResult.h"

namespace wulk {
class Spec;
}

namespace wulk::check {

/// @brief An entry passes when |ours - reference| <= bound_nW; the gate passes when every entry of
/// both lists passes and no state's total is below zero by more than the solver's floor: neither the
/// written total, nor the sum over pg_pins of the written split, nor the sum of the independent
/// runs. The report gives each entry, the worst of each list (greatest |error|) and a histogram of
/// error / bound over both lists.
class LeakageGate {
 public:
  /// @brief The bound and the floor, in nW.
  struct Limits {
    double bound_nW = 0.0;  ///< limits.leakage_abs_nW
    double floor_nW = 0.0;  ///< limits.self_check_floor_power_W, in nW: how far below zero a total may lie
  };

  /// @brief Leakage of one cell in one state (a `when` string) through one pg_pin, in nW: ours from
  /// the written split, the reference from the independent runs. One pg_pin may take power in (a value
  /// below zero); the sum over the pg_pins of a state may not.
  struct PgPinEntry {
    std::string cell;
    std::string state;
    std::string pg_pin;
    double ours_nW = 0.0;
    double reference_nW = 0.0;
  };

  /// @brief Total leakage of one cell in one state, ours against the kit's leakage_power value, in nW.
  struct StateEntry {
    std::string cell;
    std::string state;
    double ours_nW = 0.0;
    double kit_nW = 0.0;
  };

  /// @brief Reads the bound limits.leakage_abs_nW and the floor limits.self_check_floor_power_W
  /// (converted to nW).
  static Limits boundFromSpec(const Spec &spec);

  /// @brief The histogram's positive bin edges, in units of the bound.
  static const std::vector<double> &histogramEdges();

  /// @brief Judges both lists against the bound and each state's totals against the floor. Throws
  /// wulk::Error when either list is empty, on a non-finite value, an entry with an empty cell, state
  /// or pg_pin name, an entry given twice, a non-finite or non-positive bound, and a non-finite or
  /// negative floor.
  static GateResult run(const std::vector<PgPinEntry> &pg_pins, const std::vector<StateEntry> &states,
                        const Limits &limits);
};

}  // namespace wulk::check
