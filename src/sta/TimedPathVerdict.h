#pragma once
/// @file TimedPathVerdict.h
/// @brief The verdict of gate e on the path delays: |sta - spice| / spice <= limits.timed_path_pct
/// for the path of each input edge (judged by check::TimedPathGate).

#include <vector>

#include "check/GateResult.h"
#include "sta/TimedPath.h"

namespace wulk::sta {

/// @brief Judges the path delay (the last point, port out) of every edge.
class TimedPathVerdict {
 public:
  /// @brief One path per edge, named "in <edge> -> out", delays in ns; the gate passes when every
  /// path's |relative error| is within `limit_pct`. Throws wulk::Error on no edges, an edge
  /// without points, or what check::TimedPathGate refuses (non-finite delays, spice delay <= 0).
  static check::GateResult judge(const std::vector<TimedPathEdge> &edges, double limit_pct);
};

}  // namespace wulk::sta
