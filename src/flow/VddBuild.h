#pragma once
/// @file VddBuild.h
/// @brief The VDD fit over the sweep's measurements: leave-one-voltage-out per form, the choice of
/// form, one fit per arc, table and point of the common grid, and the tables it gives at a voltage
/// inside the samples' range.

#include <map>
#include <set>
#include <string>
#include <vector>

#include "fit/VddFit.h"
#include "flow/Measurements.h"
#include "flow/VddSweep.h"

namespace wulk::flow {

/// @brief Leave-one-voltage-out figures of one form for one table kind: the relative and absolute
/// error of every interior left-out sample, and how many lie within max(rel, abs).
struct HoldOutStats {
  std::vector<double> rel;        ///< (predicted - sample) / sample
  std::vector<double> abs_s;      ///< predicted - sample, seconds
  int within = 0;                 ///< left-out points within the limit
  int failed = 0;                 ///< left-out fits that the form could not make (FitError)
  double worst_ratio = 0.0;       ///< greatest |error| / allowed
  std::string worst_where;        ///< where that was
  std::string first_failure;      ///< the first FitError's message
};

/// @brief The fits of one arc: per table kind, one Fit per point of the common grid (row-major).
struct ArcFit {
  std::string cell, related_pin, pin, timing_sense;
  std::vector<double> index_1_s, index_2_F;
  std::map<std::string, int> side_inputs;
  std::map<std::string, std::vector<fit::Fit>> fits;   ///< table -> fits
  std::vector<std::string> corners;   ///< the sample corners the fit used
  std::vector<double> voltages_V;     ///< their voltages
};

/// @brief Everything the fit made.
struct VddFitResult {
  /// form -> table kind -> leave-one-voltage-out figures
  std::map<std::string, std::map<std::string, HoldOutStats>> holdout;
  std::string chosen;           ///< the form chosen (most left-out points within the limit, then least worst ratio)
  std::string choice_reason;
  std::vector<ArcFit> arcs;     ///< arcs fitted with the chosen form
  /// Arcs that could not be fitted: "cell/related->pin" -> the error (with its location)
  std::map<std::string, std::string> not_fitted;
  /// Transition points of the fitted arcs whose samples do not fall all the way (where and how)
  std::vector<std::string> transitions_not_falling;
  /// Arcs with no sample left out (fewer sample voltages than one more than the parameters), with their count
  std::vector<std::string> not_held_out;
};

/// @brief Fits every arc of `m.common` at the sample voltages not in `left_out` (keys
/// "corner|cell/related_pin/pin": the arc missed gate c at that corner). `rel` and `abs_s` are the
/// judging limit (max(rel * |value|, abs)). Throws wulk::Error when the common grids of one arc
/// differ between voltages, or a form name is unknown.
VddFitResult fitVdd(const VddMeasurements &m, const VddFitSpec &f, const std::string &model_set,
                    const std::set<std::string> &left_out, double rel, double abs_s);

/// @brief The arc's tables at `voltage_V` on its common grid; throws fit::FitError (naming the
/// range) when the voltage lies outside the fitted range.
NldmArc arcAtVoltage(const ArcFit &a, double voltage_V);

/// @brief A small SVG plot of T against VDD for one table point: the samples, the fitted curve and the
/// direct runs (any of which may be empty), with axes and a legend.
std::string vddPlotSvg(const std::string &title, const fit::Fit &curve, const std::vector<std::pair<double, double>> &samples,
                       const std::vector<std::pair<double, double>> &direct);

}  // namespace wulk::flow
