#pragma once
/// @file KitMedianGate.h
/// @brief Gate: each of our NLDM tables against the kit's table on the same grid, by median |error|.

#include <optional>
#include <vector>

#include "check/ClassBound.h"
#include "check/GateResult.h"
#include "check/TableId.h"
#include "liberty/Model.h"

namespace wulk {
class Spec;
}

namespace wulk::check {

/// @brief Judges our tables against the kit's: a table passes when the median of |relative error|
/// over its entries is at most the limit of its netlist kind (extracted or plain), or the wider
/// bound of the specification where that bound's class names the table.
class KitMedianGate {
 public:
  /// @brief Limits in %, per netlist kind, and the wider bound of each for the one class it names.
  struct Limits {
    double extracted_pct = 0.0;
    double plain_pct = 0.0;
    std::optional<ClassBound> extracted_class, plain_class;
    /// @brief Reads limits.kit_median_extracted_pct and limits.kit_median_plain_pct, and their
    /// wider_bounds where the specification gives them.
    static Limits fromSpec(const Spec &spec);
    /// @brief The limit of the table's netlist kind, or the class bound where its class names the table.
    double limitFor(const TableId &id) const;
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
