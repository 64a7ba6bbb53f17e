#pragma once
/// @file Compare.h
/// @brief Compares two Library models entry by entry, with explicit tolerances per kind of number.

#include <string>
#include <vector>

#include "liberty/Model.h"

namespace wulk::liberty {

/// @brief Model comparison: what differs, where (section path) and both values.
class Compare {
 public:
  /// @brief Two numbers agree when |a-b| <= abs or |a-b| <= rel * max(|a|, |b|).
  struct Tolerance {
    double rel = 0.0;
    double abs = 0.0;
  };

  /// @brief One tolerance per kind of number; all zero (exact) by default.
  struct Tolerances {
    Tolerance time;         ///< cell_rise, cell_fall, rise_transition, fall_transition values
    Tolerance capacitance;  ///< pin capacitances and max_capacitance
    Tolerance leakage;      ///< cell_leakage_power and leakage_power values
    Tolerance area;
    Tolerance index;        ///< table index_1 / index_2 breakpoints
    Tolerance other;        ///< every other number (thresholds, voltages, numbers in extras)
    bool extras = true;     ///< also compare the attributes and groups kept in extras
  };

  /// @brief One difference.
  struct Difference {
    enum class Kind {
      value,    ///< two numbers differ beyond the tolerance
      text,     ///< two strings or shapes differ
      missing,  ///< in the first library only
      extra     ///< in the second library only
    };
    Kind kind = Kind::value;
    std::string path;   ///< e.g. "cell(C)/pin(X)/timing(related_pin A)/cell_rise values[2][4]"
    std::string a, b;   ///< both values as text ("absent" for a missing item)
    double va = 0.0, vb = 0.0;  ///< both numbers for Kind::value
    /// @brief One line, e.g. "cell(C)/pin(X)/.../cell_rise values[2][4]: 0.1234 vs 0.1301 (5.4 %)".
    std::string str() const;
  };

  /// @brief All differences between `a` and `b`, in model order.
  static std::vector<Difference> libraries(const Library &a, const Library &b, const Tolerances &tol);
  /// @brief True when x and y agree within t.
  static bool agree(double x, double y, const Tolerance &t);
};

}  // namespace wulk::liberty
