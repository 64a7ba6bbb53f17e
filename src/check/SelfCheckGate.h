#pragma once
/// @file SelfCheckGate.h
/// @brief Gate g: every entry of the Liberty we wrote against an independent ngspice run.

#include <optional>
#include <string>
#include <vector>

#include "check/GateResult.h"

namespace wulk {
class Spec;
}

namespace wulk::check {

/// @brief A numeric entry passes when |written - rerun| <= max(rel_pct % of |rerun|, floor of its
/// quantity); a timing_sense entry passes when both senses are equal. The gate passes when every
/// entry passes. rel_pct must stay below 50 so that a value written at half or twice the rerun
/// value misses; the report counts the entries where the floor is half the rerun value or more
/// (there a factor of 2 stays inside the tolerance).
class SelfCheckGate {
 public:
  /// @brief The physical quantity of an entry; it selects the absolute floor.
  enum class Quantity { time, capacitance, power, current, timing_sense };

  /// @brief The relative tolerance in % and the absolute floors in SI units.
  struct Tolerances {
    double rel_pct = 0.0;
    double floor_time_s = 0.0;
    double floor_capacitance_F = 0.0;
    double floor_power_W = 0.0;
    double floor_current_A = 0.0;
    /// @brief Reads limits.self_check_rel_pct, limits.self_check_floor_time_s,
    /// limits.self_check_floor_capacitance_F and limits.self_check_floor_power_W.
    static Tolerances fromSpec(const Spec &spec);
  };

  /// @brief One written entry, named by its section path and index, e.g.
  /// "cell(X)/pin(Y)/timing(A)/cell_rise[2,3]". Numeric values in SI units; senses are Liberty's
  /// timing_sense words.
  struct Entry {
    std::string name;
    Quantity quantity = Quantity::time;
    double written = 0.0;
    double rerun = 0.0;
    std::string written_sense;
    std::string rerun_sense;
    std::optional<UnmetSubject> subject;   ///< what a miss leaves out of the library (arc or cell)
  };

  /// @brief Judges every entry. Throws wulk::Error on no entries, an unnamed or repeated entry, a
  /// non-finite value, a timing_sense that is not positive_unate, negative_unate or non_unate, a
  /// rel_pct outside (0, 50) and a non-finite or non-positive floor.
  static GateResult run(const std::vector<Entry> &entries, const Tolerances &tolerances);
};

/// @brief "time", "capacitance", "power" or "timing_sense".
const char *toString(SelfCheckGate::Quantity q);

}  // namespace wulk::check
