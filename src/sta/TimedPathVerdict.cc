#include "sta/TimedPathVerdict.h"

#include <set>

#include "check/TimedPathGate.h"
#include "util/Error.h"

namespace wulk::sta {

check::GateResult TimedPathVerdict::judge(const std::vector<TimedPathEdge> &edges, double limit_pct,
                                          const std::string &path_name) {
  if (edges.empty()) throw Error("timed path verdict: no edges to judge");
  std::vector<check::TimedPathGate::Path> paths;
  for (const auto &e : edges) {
    if (e.points.empty()) throw Error("timed path verdict: input " + e.input_edge + " has no path points");
    paths.push_back({(path_name.empty() ? "" : path_name + " ") + "in " + e.input_edge + " -> out", e.sta_ns(),
                     e.spice_ns()});
  }
  return check::TimedPathGate::run(paths, check::TimedPathGate::Limits{limit_pct}, 1e-9);
}

std::vector<std::string> TimedPathVerdict::leaveOut(const std::vector<std::string> &missed,
                                                    const std::vector<std::vector<std::string>> &passed) {
  std::set<std::string> timed;
  for (const auto &chain : passed) timed.insert(chain.begin(), chain.end());
  std::vector<std::string> out, all;
  std::set<std::string> done;
  for (const auto &c : missed)
    if (done.insert(c).second) {
      all.push_back(c);
      if (!timed.count(c)) out.push_back(c);
    }
  return out.empty() ? all : out;
}

}  // namespace wulk::sta
