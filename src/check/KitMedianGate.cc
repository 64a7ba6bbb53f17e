#include "check/KitMedianGate.h"

#include <cmath>
#include <set>

#include "check/ErrorStats.h"
#include "check/Format.h"
#include "check/Spec.h"
#include "util/Error.h"

namespace wulk::check {

namespace {

// Breakpoints written by two writers may differ in the last printed digit; 1e-6 relative is far
// below any step of a 7-point grid, so a grid that differs by more is a different grid.
constexpr double kGridRelTol = 1e-6;

void requireSameAxis(const std::string &what, const char *axis, const std::vector<double> &ours,
                     const std::vector<double> &kit) {
  if (ours.size() != kit.size())
    throw Error(what + ": grids differ: our " + axis + " has " + std::to_string(ours.size()) +
                " breakpoints, the kit's " + std::to_string(kit.size()));
  for (std::size_t i = 0; i < ours.size(); ++i) {
    if (!std::isfinite(ours[i]) || !std::isfinite(kit[i]))
      throw Error(what + ": " + axis + "[" + std::to_string(i) + "] is not a finite number");
    double tol = kGridRelTol * std::max(std::fabs(ours[i]), std::fabs(kit[i]));
    if (std::fabs(ours[i] - kit[i]) > tol)
      throw Error(what + ": grids differ at " + axis + "[" + std::to_string(i) + "]: ours " +
                  general(ours[i]) + ", the kit's " + general(kit[i]));
  }
}

void requireFilled(const std::string &what, const char *whose, const liberty::Table &t) {
  std::size_t n = t.index_1.size() * std::max<std::size_t>(1, t.index_2.size());
  if (t.index_1.empty()) throw Error(what + ": " + whose + " table has no index_1");
  if (t.values.size() != n)
    throw Error(what + ": " + whose + " table has " + std::to_string(t.values.size()) +
                " values for a grid of " + std::to_string(n));
}

std::string at(const liberty::Table &t, std::size_t k) {
  std::size_t n2 = std::max<std::size_t>(1, t.index_2.size());
  std::string s = "(index_1 " + general(t.index_1[k / n2]);
  if (!t.index_2.empty()) s += ", index_2 " + general(t.index_2[k % n2]);
  return s + ")";
}

void requireLimit(double v, const char *name) {
  if (!std::isfinite(v) || v <= 0.0)
    throw Error(std::string("kit median gate: limit ") + name + " must be a positive finite number");
}

}  // namespace

KitMedianGate::Limits KitMedianGate::Limits::fromSpec(const Spec &spec) {
  return Limits{spec.number("limits.kit_median_extracted_pct"), spec.number("limits.kit_median_plain_pct"),
                ClassBound::fromSpec(spec, "kit_median_extracted_pct"),
                ClassBound::fromSpec(spec, "kit_median_plain_pct")};
}

double KitMedianGate::Limits::limitFor(const TableId &id) const {
  return id.netlist == NetlistKind::extracted ? check::limitFor(extracted_pct, extracted_class, id)
                                              : check::limitFor(plain_pct, plain_class, id);
}

GateResult KitMedianGate::run(const std::vector<TablePair> &tables, const Limits &limits, double time_unit_s) {
  requireLimit(limits.extracted_pct, "kit_median_extracted_pct");
  requireLimit(limits.plain_pct, "kit_median_plain_pct");
  if (!std::isfinite(time_unit_s) || time_unit_s <= 0.0)
    throw Error("kit median gate: the time unit must be a positive finite number of seconds");
  if (tables.empty()) throw Error("kit median gate: no tables to judge");
  GateResult r;
  r.pass = true;
  std::set<TableId> seen;
  std::size_t passed = 0;
  for (const auto &t : tables) {
    const std::string what = "kit median gate, table " + t.id.str();
    if (!seen.insert(t.id).second) throw Error(what + ": the table is given twice");
    requireFilled(what, "our", t.ours);
    requireFilled(what, "the kit's", t.kit);
    requireSameAxis(what, "index_1", t.ours.index_1, t.kit.index_1);
    requireSameAxis(what, "index_2", t.ours.index_2, t.kit.index_2);
    ErrorStats::Options opt;
    opt.what = what;
    opt.abs_scale = time_unit_s * 1e12;
    opt.abs_unit = "ps";
    ErrorStats s = ErrorStats::compute(t.ours.values, t.kit.values, opt);
    const double limit = limits.limitFor(t.id);
    bool ok = s.medianAbsRelPct() <= limit;
    std::string figures = "median |err| " + fixed(s.medianAbsRelPct()) + " % (" + fixed(s.medianAbsAbs()) +
                          " ps), worst " + signedFixed(s.worstRelPct()) + " % at " + at(t.kit, s.worstRelIndex()) +
                          ", worst " + signedFixed(s.worstAbs()) + " ps at " + at(t.kit, s.worstAbsIndex()) +
                          ", " + std::to_string(s.size()) + " entries, limit " + fixed(limit) + " %";
    r.lines.push_back(std::string(ok ? "PASS " : "FAIL ") + t.id.str() + ": " + figures);
    if (ok) {
      ++passed;
    } else {
      r.pass = false;
      r.misses.push_back(
          {UnmetKind::arc, t.id.str(), "kit median gate: " + figures, UnmetSubject{t.id.cell, t.id.related_pin, t.id.pin}});
    }
  }
  r.lines.push_back(std::string("GATE kit_median: ") + (r.pass ? "PASS" : "FAIL") + " (" +
                    std::to_string(passed) + " of " + std::to_string(tables.size()) + " tables within limit)");
  return r;
}

}  // namespace wulk::check
