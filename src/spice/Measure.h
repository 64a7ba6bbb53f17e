#pragma once
/// @file Measure.h
/// @brief Crossing times, delay and transition from sampled waveforms (linear interpolation between
/// samples). Works on plain vectors; no SPICE involved.

#include <optional>
#include <string>
#include <vector>

#include "util/Error.h"

namespace wulk::spice {

/// @brief measureEdge's error for an output that did not switch, or switched but did not reach
/// within 2 % of its rail, by the end of its window: a longer window may settle it (the output may
/// also have been still on its way from the edge before), unlike the other errors.
class NotSettledError : public Error {
 public:
  explicit NotSettledError(const std::string &what) : Error(what) {}
};

/// @brief Direction of a signal edge.
enum class Edge { rise, fall };
/// @brief "rise" or "fall".
const char *toString(Edge e);

/// @brief One crossing of a level, at an interpolated time.
struct Crossing {
  double time = 0.0;
  Edge edge = Edge::rise;
};

/// @brief Measurement thresholds as fractions of the swing (Liberty's *_pct / 100) and the derate.
struct Thresholds {
  double input_rise = 0.5, input_fall = 0.5;     ///< input_threshold_pct_rise/fall
  double output_rise = 0.5, output_fall = 0.5;   ///< output_threshold_pct_rise/fall
  double slew_lower_rise = 0.2, slew_upper_rise = 0.8;   ///< slew_lower/upper_threshold_pct_rise
  double slew_lower_fall = 0.2, slew_upper_fall = 0.8;   ///< slew_lower/upper_threshold_pct_fall
  double slew_derate = 1.0;                      ///< slew_derate_from_library
};

/// @brief Delay and transition of one output edge caused by one input edge (seconds).
struct EdgeMeasurement {
  Edge input_edge = Edge::rise;
  Edge output_edge = Edge::rise;
  double input_time = 0.0;     ///< input crossing of its threshold
  double output_time = 0.0;    ///< output crossing of its threshold
  double delay = 0.0;          ///< output_time - input_time
  double transition = 0.0;     ///< (upper - lower crossing) / slew_derate
};

/// @brief Every crossing of `level` by v(t) with t in [t_from, t_to], in time order. A sample lying
/// exactly on the level counts once, in the direction the signal leaves it.
std::vector<Crossing> crossings(const std::vector<double> &t, const std::vector<double> &v, double level,
                                double t_from, double t_to);

/// @brief Edges of a signal swinging between `low` and `high`: a rise is a crossing of the mid
/// level after the signal was at or below low + 10 % of the swing; likewise a fall. Glitches that
/// cross the mid level without reaching the far side are not edges.
std::vector<Crossing> detectEdges(const std::vector<double> &t, const std::vector<double> &v, double low,
                                  double high);

/// @brief The settling crossing of `level` in direction `edge` inside [t_from, t_to]: the last one,
/// after which the signal stays on the far side. Throws wulk::Error naming `what` when there is none.
double settlingCrossing(const std::vector<double> &t, const std::vector<double> &v, double level, Edge edge,
                        double t_from, double t_to, const std::string &what);

/// @brief Measures one input edge and the output edge it causes, both inside [t_from, t_to], for
/// signals swinging between `low` and `high` volts. The output edge is taken from the output's
/// values at t_from and t_to; `expect_output` (when given) must match it. Throws wulk::Error naming
/// `what` on: input edge not found in the given direction, output not switching (no crossing), an
/// output edge other than expected, or an output that does not settle within 2 % of the swing.
EdgeMeasurement measureEdge(const std::vector<double> &t, const std::vector<double> &vin,
                            const std::vector<double> &vout, Edge input_edge, double t_from, double t_to,
                            double low, double high, const Thresholds &th,
                            std::optional<Edge> expect_output, const std::string &what);

/// @brief Value of v at time x by linear interpolation (clamped to the ends).
double valueAt(const std::vector<double> &t, const std::vector<double> &v, double x);

/// @brief Integral of v over [t_from, t_to] by the trapezoidal rule on the samples (with
/// interpolated end points).
double integrate(const std::vector<double> &t, const std::vector<double> &v, double t_from, double t_to);

}  // namespace wulk::spice
