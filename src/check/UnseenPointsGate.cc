#include "check/UnseenPointsGate.h"

#include <cmath>
#include <map>

#include "check/Format.h"
#include "check/Spec.h"
#include "util/Error.h"

namespace wulk::check {

namespace {

struct Judged {
  double err_ps;     // signed, ours - direct
  double err_pct;    // signed, relative to |direct|; infinite when direct is 0
  double allowed_ps;
  double ratio;      // |err| / allowed
};

std::string describe(const UnseenPointsGate::Point &p, const Judged &j) {
  return p.id.str() + " at (" + general(p.x1) + ", " + general(p.x2) + "): ours " + general(p.ours) +
         ", direct " + general(p.direct) + ", error " + signedFixed(j.err_ps) + " ps (" +
         (std::isfinite(j.err_pct) ? signedFixed(j.err_pct) + " %" : std::string("direct value is 0")) +
         "), allowed " + fixed(j.allowed_ps) + " ps, ratio " + fixed(j.ratio);
}

}  // namespace

UnseenPointsGate::Limits UnseenPointsGate::Limits::fromSpec(const Spec &spec) {
  return Limits{spec.number("limits.unseen_worst_pct"), spec.number("limits.unseen_worst_ps"),
                ClassBound::fromSpec(spec, "unseen_worst_pct"), ClassBound::fromSpec(spec, "unseen_worst_ps")};
}

GateResult UnseenPointsGate::run(const std::vector<Point> &points, const Limits &limits, double time_unit_s) {
  if (!std::isfinite(limits.worst_pct) || limits.worst_pct <= 0.0 || !std::isfinite(limits.worst_ps) ||
      limits.worst_ps <= 0.0)
    throw Error("unseen points gate: limits unseen_worst_pct and unseen_worst_ps must be positive finite numbers");
  if (!std::isfinite(time_unit_s) || time_unit_s <= 0.0)
    throw Error("unseen points gate: the time unit must be a positive finite number of seconds");
  if (points.empty()) throw Error("unseen points gate: no points to judge");
  const double to_ps = time_unit_s * 1e12;
  GateResult r;
  r.pass = true;
  std::size_t passed = 0, worst = 0;
  std::vector<Judged> judged;
  // Per table: failing point count and the index of its worst failing point, for the unmet list.
  std::map<TableId, std::pair<std::size_t, std::size_t>> failing;
  for (std::size_t i = 0; i < points.size(); ++i) {
    const Point &p = points[i];
    for (double v : {p.x1, p.x2, p.ours, p.direct})
      if (!std::isfinite(v))
        throw Error("unseen points gate, point " + std::to_string(i) + " of " + p.id.str() +
                    ": a coordinate or value is not a finite number");
    Judged j;
    j.err_ps = (p.ours - p.direct) * to_ps;
    j.err_pct = p.direct != 0.0 ? 100.0 * (p.ours - p.direct) / std::fabs(p.direct) : INFINITY;
    j.allowed_ps = std::max(limits.pctFor(p.id) / 100.0 * std::fabs(p.direct) * to_ps, limits.psFor(p.id));
    j.ratio = std::fabs(j.err_ps) / j.allowed_ps;
    judged.push_back(j);
    bool ok = std::fabs(j.err_ps) <= j.allowed_ps;
    r.lines.push_back(std::string(ok ? "PASS " : "FAIL ") + describe(p, j));
    if (ok) {
      ++passed;
    } else {
      r.pass = false;
      auto it = failing.find(p.id);
      if (it == failing.end())
        failing[p.id] = {1, i};
      else if (j.ratio > judged[it->second.second].ratio)
        it->second = {it->second.first + 1, i};
      else
        ++it->second.first;
    }
    if (j.ratio > judged[worst].ratio) worst = i;
  }
  r.lines.push_back("worst point: " + describe(points[worst], judged[worst]));
  for (const auto &[id, f] : failing)
    r.misses.push_back({UnmetKind::arc, id.str(),
                        "unseen points gate: " + std::to_string(f.first) + " point(s) outside the limit, worst " +
                            describe(points[f.second], judged[f.second]),
                        UnmetSubject{id.cell, id.related_pin, id.pin}});
  std::string within = "max(" + fixed(limits.worst_pct) + " %, " + fixed(limits.worst_ps) + " ps)";
  if (limits.pct_class || limits.ps_class)
    within += ", or max(" + fixed(limits.pct_class ? limits.pct_class->value : limits.worst_pct) + " %, " +
              fixed(limits.ps_class ? limits.ps_class->value : limits.worst_ps) + " ps) for the class of the wider bound";
  r.lines.push_back(std::string("GATE unseen_points: ") + (r.pass ? "PASS" : "FAIL") + " (" +
                    std::to_string(passed) + " of " + std::to_string(points.size()) + " points within " + within +
                    ")");
  return r;
}

}  // namespace wulk::check
