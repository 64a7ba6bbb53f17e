#pragma once
/// @file KitMedianGate.h
/// @brief Gate: each of our NLDM tables against the kit's table on the same grid, by median |error|.

#include <vector>

#include "check/GateResult.h"
#include "check/TableId.h"
#include "liberty/Model.h"

namespace wulk {
class Spec;
}

namespace wulk::check {

/// @brief Judges our tables against the kit's: a table passes when the median of |relative error|
/// over its entries is at most the limit of its netlist kind (extracted or plain).
class KitMedianGate {
 public:
  /// @brief Limits in %, per netlist kind.
  struct Limits {
    double extracted_pct = 0.0;
    double plain_pct = 0.0;
    /// @brief Reads limits.kit_median_extracted_pct and limits.kit_median_plain_pct.
    static Limits fromSpec(const Spec &spec);
  };

  /// @brief Our table and the kit's table of the same arc, values in the library's time unit.
  struct TablePair {
    TableId id;
    liberty::Table ours;
    liberty::Table kit;
  };

  /// @brief Judges every table. `time_unit_s` is the library's time_unit in seconds (1e-9 for
  /// "1ns"); it turns absolute errors into ps. Throws wulk::Error on no tables, a table whose grids
  /// differ or whose values do not fill its grid, a duplicated table id, non-finite or non-positive
  /// limits, and any error ErrorStats refuses (NaN, a non-positive kit value).
  static GateResult run(const std::vector<TablePair> &tables, const Limits &limits, double time_unit_s);
};

}  // namespace wulk::check
