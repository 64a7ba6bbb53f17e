#include "check/TimedPathGate.h"

#include <cmath>
#include <set>

#include "check/ErrorStats.h"
#include "check/Format.h"
#include "check/Spec.h"
#include "util/Error.h"

namespace wulk::check {

TimedPathGate::Limits TimedPathGate::Limits::fromSpec(const Spec &spec) {
  return Limits{spec.number("limits.timed_path_pct")};
}

GateResult TimedPathGate::run(const std::vector<Path> &paths, const Limits &limits, double time_unit_s) {
  if (!std::isfinite(limits.timed_path_pct) || limits.timed_path_pct <= 0.0)
    throw Error("timed path gate: limit timed_path_pct must be a positive finite number");
  if (!std::isfinite(time_unit_s) || time_unit_s <= 0.0)
    throw Error("timed path gate: the time unit must be a positive finite number of seconds");
  if (paths.empty()) throw Error("timed path gate: no paths to judge");
  std::vector<double> sta, spice;
  std::set<std::string> names;
  for (std::size_t i = 0; i < paths.size(); ++i) {
    if (paths[i].name.empty()) throw Error("timed path gate, path " + std::to_string(i) + ": the path has no name");
    if (!names.insert(paths[i].name).second)
      throw Error("timed path gate, path " + paths[i].name + ": the path is given twice");
    sta.push_back(paths[i].sta_delay);
    spice.push_back(paths[i].spice_delay);
  }
  ErrorStats::Options opt;
  opt.what = "timed path gate";
  opt.abs_scale = time_unit_s * 1e12;
  opt.abs_unit = "ps";
  ErrorStats s = ErrorStats::compute(sta, spice, opt);
  GateResult r;
  r.pass = true;
  std::size_t passed = 0;
  auto describe = [&](std::size_t i) {
    return paths[i].name + ": sta " + general(paths[i].sta_delay) + ", spice " + general(paths[i].spice_delay) +
           ", error " + signedFixed(s.relPct()[i]) + " % (" + signedFixed(s.abs()[i]) + " ps), limit " +
           fixed(limits.timed_path_pct) + " %";
  };
  for (std::size_t i = 0; i < paths.size(); ++i) {
    bool ok = std::fabs(s.relPct()[i]) <= limits.timed_path_pct;
    r.lines.push_back(std::string(ok ? "PASS " : "FAIL ") + describe(i));
    if (ok) {
      ++passed;
    } else {
      r.pass = false;
      r.misses.push_back({UnmetKind::figure, "timed path " + paths[i].name, "timed path gate: " + describe(i)});
    }
  }
  r.lines.push_back("worst path: " + describe(s.worstRelIndex()));
  r.lines.push_back(std::string("GATE timed_path: ") + (r.pass ? "PASS" : "FAIL") + " (" + std::to_string(passed) +
                    " of " + std::to_string(paths.size()) + " paths within limit)");
  return r;
}

}  // namespace wulk::check
