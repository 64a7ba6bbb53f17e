#include "sta/TimedPathVerdict.h"

#include "check/TimedPathGate.h"
#include "util/Error.h"

namespace wulk::sta {

check::GateResult TimedPathVerdict::judge(const std::vector<TimedPathEdge> &edges, double limit_pct) {
  if (edges.empty()) throw Error("timed path verdict: no edges to judge");
  std::vector<check::TimedPathGate::Path> paths;
  for (const auto &e : edges) {
    if (e.points.empty()) throw Error("timed path verdict: input " + e.input_edge + " has no path points");
    paths.push_back({"in " + e.input_edge + " -> out", e.sta_ns(), e.spice_ns()});
  }
  return check::TimedPathGate::run(paths, check::TimedPathGate::Limits{limit_pct}, 1e-9);
}

}  // namespace wulk::sta
