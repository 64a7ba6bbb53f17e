#pragma once
/// @file ErrorStats.h
/// @brief Error figures of pairs (ours, reference): signed relative and absolute errors, median, worst.

#include <cstddef>
#include <string>
#include <vector>

namespace wulk::check {

/// @brief Error figures of equally long lists `ours` and `reference`.
///
/// Relative error of entry i: 100 * (ours[i] - reference[i]) / reference[i], in %, signed.
/// Absolute error of entry i: (ours[i] - reference[i]) * abs_scale, signed, in `abs_unit`
/// (abs_scale 1e12 turns seconds into ps; 1e3 turns ns into ps).
/// The median of an even count is the mean of the two middle values. The worst entry is the one
/// with the greatest magnitude; of equal magnitudes the first in list order is taken.
class ErrorStats {
 public:
  /// @brief How to compute and what to name in error messages.
  struct Options {
    std::string what = "values";  ///< named in every error message, e.g. a table id
    double abs_scale = 1.0;       ///< multiplies ours - reference into `abs_unit`
    std::string abs_unit;         ///< e.g. "ps"
    bool relative = true;         ///< relative errors wanted: every reference must be > 0
  };

  /// @brief Computes all figures. Throws wulk::Error on empty input, mismatched lengths, NaN or
  /// infinite values, a non-finite or non-positive abs_scale, and (when relative errors are wanted)
  /// a zero or negative reference; the message names `what` and the entry index.
  static ErrorStats compute(const std::vector<double> &ours, const std::vector<double> &reference,
                            const Options &options);

  /// @brief Median of `v` (even count: mean of the two middle values); throws on empty input.
  static double median(std::vector<double> v);

  /// @brief Number of entries compared.
  std::size_t size() const { return abs_.size(); }
  /// @brief True when relative errors were computed (Options::relative).
  bool hasRelative() const { return !rel_pct_.empty(); }
  /// @brief Signed relative errors in %, one per entry (empty when not wanted).
  const std::vector<double> &relPct() const { return rel_pct_; }
  /// @brief Signed absolute errors in abs_unit, one per entry.
  const std::vector<double> &abs() const { return abs_; }
  /// @brief The unit of the absolute errors, as given in Options::abs_unit.
  const std::string &absUnit() const { return abs_unit_; }

  /// @brief Median of |relative error| in %. Throws when relative errors were not wanted.
  double medianAbsRelPct() const;
  /// @brief Index of the greatest |relative error|. Throws when relative errors were not wanted.
  std::size_t worstRelIndex() const;
  /// @brief The signed relative error at worstRelIndex(), in %.
  double worstRelPct() const;
  /// @brief Median of |absolute error| in abs_unit.
  double medianAbsAbs() const { return median_abs_abs_; }
  /// @brief Index of the greatest |absolute error|.
  std::size_t worstAbsIndex() const { return worst_abs_index_; }
  /// @brief The signed absolute error at worstAbsIndex(), in abs_unit.
  double worstAbs() const { return abs_[worst_abs_index_]; }

 private:
  void requireRelative(const char *what) const;

  std::string what_;
  std::string abs_unit_;
  std::vector<double> rel_pct_, abs_;
  double median_abs_rel_pct_ = 0.0, median_abs_abs_ = 0.0;
  std::size_t worst_rel_index_ = 0, worst_abs_index_ = 0;
};

}  // namespace wulk::check
