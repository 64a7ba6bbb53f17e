#pragma once
/// @file UnseenPointsGate.h
/// @brief Gate: values interpolated from our Liberty tables against direct ngspice runs at points
/// off the table grid.

#include <optional>
#include <vector>

#include "check/ClassBound.h"
#include "check/GateResult.h"
#include "check/TableId.h"

namespace wulk {
class Spec;
}

namespace wulk::check {

/// @brief A point passes when |ours - direct| <= max(worst_pct % of |direct|, worst_ps ps); the gate
/// passes when every point passes. The worst point is the one with the greatest error/allowed ratio.
class UnseenPointsGate {
 public:
  /// @brief The relative term in % and the absolute term in ps, and the wider bound of each for the
  /// one class it names.
  struct Limits {
    double worst_pct = 0.0;
    double worst_ps = 0.0;
    std::optional<ClassBound> pct_class, ps_class;
    /// @brief Reads limits.unseen_worst_pct and limits.unseen_worst_ps, and their wider_bounds where
    /// the specification gives them.
    static Limits fromSpec(const Spec &spec);
    /// @brief The relative term (%) that judges a point of table `id`.
    double pctFor(const TableId &id) const { return limitFor(worst_pct, pct_class, id); }
    /// @brief The absolute term (ps) that judges a point of table `id`.
    double psFor(const TableId &id) const { return limitFor(worst_ps, ps_class, id); }
  };

  /// @brief One point: the table, its coordinates (index_1, index_2 values), the value interpolated
  /// from our Liberty table and the value of a direct run there, both in the library's time unit.
  struct Point {
    TableId id;
    double x1 = 0.0;
    double x2 = 0.0;
    double ours = 0.0;
    double direct = 0.0;
  };

  /// @brief Judges every point; `time_unit_s` is the library's time_unit in seconds. Throws
  /// wulk::Error on no points, a non-finite value or coordinate, non-finite or non-positive limits.
  static GateResult run(const std::vector<Point> &points, const Limits &limits, double time_unit_s);
};

}  // namespace wulk::check
