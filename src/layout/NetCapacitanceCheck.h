#pragma once
/// @file NetCapacitanceCheck.h
/// @brief Compares, net by net and pair of nets by pair, the capacitance of an R+C netlist with the
/// C-only extraction of the same layout.

#include <string>
#include <vector>

#include "layout/SpiceSubckt.h"

namespace wulk::layout {

/// @brief One net's (or one pair of nets') capacitance in both netlists, in farad.
struct CapacitanceFigure {
  std::string net_a, net_b;  ///< net_b empty for a net's total
  double conly_F = 0.0, rc_F = 0.0;
};

/// @brief The check: PASS when every net's total capacitance (to the substrate and every other net)
/// and every pair of nets' capacitance of the R+C netlist lies within the tolerance of the C-only
/// extraction's, so that no coupling is lost and none counted twice.
///
/// Tolerance: |R+C - C-only| <= max(kRelTol x C-only, kFloor_F). The corrected netlist is written with
/// 9 significant digits per capacitor, so its sums differ from the C-only ones by about 1e-9
/// relative; 1e-6 leaves room for that and for nothing else (the uncorrected netlists are off by
/// 10 % to 90 % per net). The floor, 1e-24 F, stands for a pair that is absent from one side and
/// should be absent from both; it lies below 1e-6 of every net and pair of these cells (the smallest
/// pair is 0.0015 fF), so that the relative term alone judges them.
class NetCapacitanceCheck {
 public:
  static constexpr double kRelTol = 1e-6;
  static constexpr double kFloor_F = 1e-24;

  /// @brief Judges `rc` against `conly`. Throws wulk::Error (NodeNets) when a node of `rc` belongs
  /// to no net of `conly`: a check that cannot map the nodes cannot run.
  static NetCapacitanceCheck judge(const SpiceSubckt &rc, const SpiceSubckt &conly);

  /// @brief Whether `rc_F` lies within the tolerance of `conly_F`.
  static bool within(double rc_F, double conly_F);

  bool pass() const { return failures.empty(); }
  /// @brief "capacitance CELL: PASS (N nets, M pairs within 1e-06 of the C-only extraction)" or
  /// "capacitance CELL: FAIL <failure>; <failure>...".
  std::string line() const;

  std::string cell;
  std::vector<CapacitanceFigure> nets;   ///< each net's total, sorted by net
  std::vector<CapacitanceFigure> pairs;  ///< each pair present on either side, sorted
  /// @brief One line per net, then per pair, outside the tolerance: "net Y: 0.951 fF (R+C) against
  /// 0.509 fF (C-only), +87 %".
  std::vector<std::string> failures;
};

}  // namespace wulk::layout
