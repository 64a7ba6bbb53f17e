#include "check/LeakageGate.h"

#include <algorithm>
#include <cmath>
#include <set>

#include "check/ErrorHistogram.h"
#include "check/ErrorStats.h"
#include "check/Format.h"
#include "check/Spec.h"
#include "util/Error.h"

namespace wulk::check {

namespace {

std::string stateName(const std::string &cell, const std::string &state) {
  return cell + " when \"" + state + "\"";
}

std::string judged(double ours, double ref, const char *ref_name, double err, double bound) {
  return "ours " + general(ours) + " nW, " + ref_name + " " + general(ref) + " nW, error " + signedFixed(err, 6) +
         " nW, bound " + general(bound) + " nW";
}

}  // namespace

LeakageGate::Limits LeakageGate::boundFromSpec(const Spec &spec) {
  Limits l;
  l.bound_nW = spec.number("limits.leakage_abs_nW");
  l.floor_nW = spec.number("limits.self_check_floor_power_W") / 1e-9;
  return l;
}

const std::vector<double> &LeakageGate::histogramEdges() {
  static const std::vector<double> edges = {0.25, 0.5, 1.0, 2.0};
  return edges;
}

GateResult LeakageGate::run(const std::vector<PgPinEntry> &pg_pins, const std::vector<StateEntry> &states,
                            const Limits &limits) {
  const double bound_nW = limits.bound_nW, floor_nW = limits.floor_nW;
  if (!std::isfinite(bound_nW) || bound_nW <= 0.0)
    throw Error("leakage gate: the bound leakage_abs_nW must be a positive finite number");
  if (!std::isfinite(floor_nW) || floor_nW < 0.0)
    throw Error("leakage gate: the floor self_check_floor_power_W must be a finite number >= 0");
  if (pg_pins.empty()) throw Error("leakage gate: no per-pg_pin entries to judge");
  if (states.empty()) throw Error("leakage gate: no per-state entries to judge");
  std::vector<double> ours_p, ref_p, ours_s, ref_s;
  std::set<std::string> seen;
  for (std::size_t i = 0; i < pg_pins.size(); ++i) {
    const auto &e = pg_pins[i];
    if (e.cell.empty() || e.state.empty() || e.pg_pin.empty())
      throw Error("leakage gate, pg_pin entry " + std::to_string(i) + ": cell, state or pg_pin is empty");
    if (!seen.insert("p " + stateName(e.cell, e.state) + " " + e.pg_pin).second)
      throw Error("leakage gate: " + stateName(e.cell, e.state) + " pg_pin " + e.pg_pin + " is given twice");
    ours_p.push_back(e.ours_nW);
    ref_p.push_back(e.reference_nW);
  }
  for (std::size_t i = 0; i < states.size(); ++i) {
    const auto &e = states[i];
    if (e.cell.empty() || e.state.empty())
      throw Error("leakage gate, state entry " + std::to_string(i) + ": cell or state is empty");
    if (!seen.insert("s " + stateName(e.cell, e.state)).second)
      throw Error("leakage gate: " + stateName(e.cell, e.state) + " total is given twice");
    ours_s.push_back(e.ours_nW);
    ref_s.push_back(e.kit_nW);
  }
  // Leakage may be negative through a pg_pin that sources current, so no relative errors here.
  ErrorStats::Options opt;
  opt.relative = false;
  opt.abs_unit = "nW";
  opt.what = "leakage gate, per-pg_pin entries";
  ErrorStats sp = ErrorStats::compute(ours_p, ref_p, opt);
  opt.what = "leakage gate, per-state entries";
  ErrorStats ss = ErrorStats::compute(ours_s, ref_s, opt);

  GateResult r;
  r.pass = true;
  std::size_t passed = 0;
  ErrorHistogram hist(histogramEdges(), "x bound");
  for (std::size_t i = 0; i < pg_pins.size(); ++i) {
    const auto &e = pg_pins[i];
    double err = sp.abs()[i];
    bool ok = std::fabs(err) <= bound_nW;
    hist.add(err / bound_nW);
    std::string name = stateName(e.cell, e.state) + " pg_pin " + e.pg_pin;
    std::string fig = judged(e.ours_nW, e.reference_nW, "reference", err, bound_nW);
    r.lines.push_back(std::string(ok ? "PASS " : "FAIL ") + name + ": " + fig);
    if (ok)
      ++passed;
    else
      r.misses.push_back({UnmetKind::figure, "leakage " + name, "leakage gate: " + fig, UnmetSubject{e.cell, "", "", e.state}});
    r.pass = r.pass && ok;
  }
  for (std::size_t i = 0; i < states.size(); ++i) {
    const auto &e = states[i];
    double err = ss.abs()[i];
    bool ok = std::fabs(err) <= bound_nW;
    hist.add(err / bound_nW);
    std::string name = stateName(e.cell, e.state) + " total";
    std::string fig = judged(e.ours_nW, e.kit_nW, "kit", err, bound_nW);
    r.lines.push_back(std::string(ok ? "PASS " : "FAIL ") + name + ": " + fig);
    if (ok)
      ++passed;
    else
      r.misses.push_back({UnmetKind::figure, "leakage " + name, "leakage gate: " + fig, UnmetSubject{e.cell, "", "", e.state}});
    r.pass = r.pass && ok;
  }
  // A state's total below zero by more than the solver's floor is no measurement, however near its
  // reference it lies (a sign error in the sum can sit in both). Judged on the written total, on the
  // sum of the written split over pg_pins and on the sum of the independent runs.
  struct Sums {
    std::string cell, state;
    double split = 0.0, independent = 0.0;
  };
  std::vector<Sums> sums;
  for (const auto &e : pg_pins) {
    auto it = std::find_if(sums.begin(), sums.end(),
                           [&](const Sums &x) { return x.cell == e.cell && x.state == e.state; });
    if (it == sums.end()) it = sums.insert(sums.end(), Sums{e.cell, e.state});
    it->split += e.ours_nW;
    it->independent += e.reference_nW;
  }
  std::size_t negative = 0;
  auto sign = [&](const std::string &cell, const std::string &state, const std::string &name, const char *what,
                  double v) {
    if (v >= -floor_nW) return;
    std::string fig = what + (" " + general(v)) + " nW is below zero by more than the floor " + general(floor_nW) +
                      " nW";
    r.lines.push_back("FAIL " + name + ": " + fig);
    r.misses.push_back(
        {UnmetKind::figure, "leakage " + name + " below zero", "leakage gate: " + fig, UnmetSubject{cell, "", "", state}});
    r.pass = false;
    ++negative;
  };
  for (const auto &e : states) sign(e.cell, e.state, stateName(e.cell, e.state) + " total", "written total", e.ours_nW);
  for (const auto &x : sums) {
    sign(x.cell, x.state, stateName(x.cell, x.state) + " total", "sum of the written split over pg_pins", x.split);
    sign(x.cell, x.state, stateName(x.cell, x.state) + " total", "sum of the independent runs over pg_pins",
         x.independent);
  }
  std::size_t wp = sp.worstAbsIndex(), ws = ss.worstAbsIndex();
  r.lines.push_back("worst pg_pin entry: " + stateName(pg_pins[wp].cell, pg_pins[wp].state) + " pg_pin " +
                    pg_pins[wp].pg_pin + ", error " + signedFixed(sp.worstAbs(), 6) + " nW");
  r.lines.push_back("worst state total: " + stateName(states[ws].cell, states[ws].state) + ", error " +
                    signedFixed(ss.worstAbs(), 6) + " nW");
  r.lines.push_back("error histogram (error / bound, bound " + general(bound_nW) + " nW, " +
                    std::to_string(pg_pins.size() + states.size()) + " entries):");
  for (auto &l : hist.lines()) r.lines.push_back(l);
  std::string below;
  if (negative)
    below = ", " + std::to_string(negative) + " total(s) below zero by more than " + general(floor_nW) + " nW";
  r.lines.push_back(std::string("GATE leakage: ") + (r.pass ? "PASS" : "FAIL") + " (" + std::to_string(passed) +
                    " of " + std::to_string(pg_pins.size() + states.size()) + " entries within " +
                    general(bound_nW) + " nW" + below + ")");
  return r;
}

}  // namespace wulk::check
