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
/// both lists passes. The report gives each entry, the worst of each list (greatest |error|) and a
/// histogram of error / bound over both lists.
class LeakageGate {
 public:
  /// @brief Leakage of one cell in one state (a `when` string) through one pg_pin, in nW.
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

  /// @brief Reads the bound limits.leakage_abs_nW.
  static double boundFromSpec(const Spec &spec);

  /// @brief The histogram's positive bin edges, in units of the bound.
  static const std::vector<double> &histogramEdges();

  /// @brief Judges both lists against `bound_nW` (limits.leakage_abs_nW). Throws wulk::Error when
  /// either list is empty, on a non-finite value, an entry with an empty cell, state or pg_pin name,
  /// an entry given twice, and a non-finite or non-positive bound.
  static GateResult run(const std::vector<PgPinEntry> &pg_pins, const std::vector<StateEntry> &states,
                        double bound_nW);
};

}  // namespace wulk::check
