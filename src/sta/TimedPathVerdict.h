#pragma once
/// @file TimedPathVerdict.h
/// @brief The verdict of gate e on the path delays: |sta - spice| / spice <= limits.timed_path_pct
/// for the path of each input edge (judged by check::TimedPathGate).

#include <string>
#include <vector>

#include "check/GateResult.h"
#include "sta/TimedPath.h"

namespace wulk::sta {

/// @brief Judges the path delay (the last point, port out) of every edge.
class TimedPathVerdict {
 public:
  /// @brief One path per edge, named "in <edge> -> out" (with a non-empty `path_name` "<path_name>
  /// in <edge> -> out"), delays in ns; the gate passes when every path's |relative error| is within
  /// `limit_pct`. Throws wulk::Error on no edges, an edge without points, or what
  /// check::TimedPathGate refuses (non-finite delays, spice delay <= 0).
  static check::GateResult judge(const std::vector<TimedPathEdge> &edges, double limit_pct,
                                 const std::string &path_name = "");

  /// @brief The cells a missed path (chain `missed`) leaves out of the library: those that no chain
  /// in `passed` (the paths that passed) holds, or, when each is in one, every cell of `missed`;
  /// each once, in chain order. A cell another path times within the limit is not the one to blame
  /// while the missed path has cells no passing path times.
  static std::vector<std::string> leaveOut(const std::vector<std::string> &missed,
                                           const std::vector<std::vector<std::string>> &passed);
};

}  // namespace wulk::sta
