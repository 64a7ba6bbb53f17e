#include "check/SelfCheckGate.h"

#include <cmath>
#include <set>

#include "check/Format.h"
#include "check/Spec.h"
#include "util/Error.h"

namespace wulk::check {

namespace {

bool isSense(const std::string &s) {
  return s == "positive_unate" || s == "negative_unate" || s == "non_unate";
}

double floorOf(SelfCheckGate::Quantity q, const SelfCheckGate::Tolerances &t) {
  switch (q) {
    case SelfCheckGate::Quantity::time: return t.floor_time_s;
    case SelfCheckGate::Quantity::capacitance: return t.floor_capacitance_F;
    case SelfCheckGate::Quantity::power: return t.floor_power_W;
    case SelfCheckGate::Quantity::current: return t.floor_current_A;
    case SelfCheckGate::Quantity::timing_sense: break;
  }
  return 0.0;
}

const char *siUnit(SelfCheckGate::Quantity q) {
  switch (q) {
    case SelfCheckGate::Quantity::time: return "s";
    case SelfCheckGate::Quantity::capacitance: return "F";
    case SelfCheckGate::Quantity::power: return "W";
    case SelfCheckGate::Quantity::current: return "A";
    case SelfCheckGate::Quantity::timing_sense: break;
  }
  return "";
}

void requirePositive(double v, const char *name) {
  if (!std::isfinite(v) || v <= 0.0)
    throw Error(std::string("self-check gate: tolerance ") + name + " must be a positive finite number");
}

}  // namespace

SelfCheckGate::Tolerances SelfCheckGate::Tolerances::fromSpec(const Spec &spec) {
  Tolerances t;
  t.rel_pct = spec.number("limits.self_check_rel_pct");
  t.floor_time_s = spec.number("limits.self_check_floor_time_s");
  t.floor_capacitance_F = spec.number("limits.self_check_floor_capacitance_F");
  t.floor_power_W = spec.number("limits.self_check_floor_power_W");
  t.floor_current_A = spec.number("limits.self_check_floor_current_A");
  return t;
}

const char *toString(SelfCheckGate::Quantity q) {
  switch (q) {
    case SelfCheckGate::Quantity::time: return "time";
    case SelfCheckGate::Quantity::capacitance: return "capacitance";
    case SelfCheckGate::Quantity::power: return "power";
    case SelfCheckGate::Quantity::current: return "current";
    case SelfCheckGate::Quantity::timing_sense: return "timing_sense";
  }
  return "time";
}

GateResult SelfCheckGate::run(const std::vector<Entry> &entries, const Tolerances &t) {
  // Written at half the rerun value the relative error is -50 %, at twice it is +100 %: a
  // tolerance of 50 % or more would let a factor of 2 pass.
  if (!std::isfinite(t.rel_pct) || t.rel_pct <= 0.0 || t.rel_pct >= 50.0)
    throw Error("self-check gate: tolerance rel_pct must lie in (0, 50) % so that a factor of 2 misses");
  requirePositive(t.floor_time_s, "floor_time_s");
  requirePositive(t.floor_capacitance_F, "floor_capacitance_F");
  requirePositive(t.floor_power_W, "floor_power_W");
  requirePositive(t.floor_current_A, "floor_current_A");
  if (entries.empty()) throw Error("self-check gate: no entries to judge");
  GateResult r;
  r.pass = true;
  std::size_t passed = 0, floor_dominated = 0;
  std::set<std::string> names;
  for (std::size_t i = 0; i < entries.size(); ++i) {
    const Entry &e = entries[i];
    if (e.name.empty()) throw Error("self-check gate, entry " + std::to_string(i) + ": the entry has no name");
    if (!names.insert(e.name).second) throw Error("self-check gate, entry " + e.name + ": the entry is given twice");
    bool ok;
    std::string fig;
    if (e.quantity == Quantity::timing_sense) {
      for (const std::string *s : {&e.written_sense, &e.rerun_sense})
        if (!isSense(*s))
          throw Error("self-check gate, entry " + e.name + ": '" + *s +
                      "' is not a timing_sense (positive_unate, negative_unate, non_unate)");
      ok = e.written_sense == e.rerun_sense;
      fig = "written " + e.written_sense + ", rerun " + e.rerun_sense;
    } else {
      if (!std::isfinite(e.written) || !std::isfinite(e.rerun))
        throw Error("self-check gate, entry " + e.name + ": a value is not a finite number");
      double floor = floorOf(e.quantity, t);
      double err = e.written - e.rerun;
      double allowed = std::max(t.rel_pct / 100.0 * std::fabs(e.rerun), floor);
      ok = std::fabs(err) <= allowed;
      if (floor >= 0.5 * std::fabs(e.rerun)) ++floor_dominated;
      const char *u = siUnit(e.quantity);
      fig = "written " + general(e.written) + " " + u + ", rerun " + general(e.rerun) + " " + u + ", error " +
            general(err) + " " + u +
            (e.rerun != 0.0 ? " (" + signedFixed(100.0 * err / std::fabs(e.rerun)) + " %)" : std::string()) +
            ", allowed " + general(allowed) + " " + u;
    }
    r.lines.push_back(std::string(ok ? "PASS " : "FAIL ") + e.name + " (" + toString(e.quantity) + "): " + fig);
    if (ok) {
      ++passed;
    } else {
      r.pass = false;
      r.misses.push_back({UnmetKind::figure, e.name, "self-check gate: " + fig, e.subject});
    }
  }
  r.lines.push_back("tolerance: max(" + fixed(t.rel_pct) + " %, floor " + general(t.floor_time_s) + " s | " +
                    general(t.floor_capacitance_F) + " F | " + general(t.floor_power_W) + " W | " +
                    general(t.floor_current_A) + " A); " +
                    std::to_string(floor_dominated) +
                    " numeric entries where the floor is half the rerun value or more");
  r.lines.push_back(std::string("GATE self_check: ") + (r.pass ? "PASS" : "FAIL") + " (" + std::to_string(passed) +
                    " of " + std::to_string(entries.size()) + " entries within tolerance)");
  return r;
}

}  // namespace wulk::check
