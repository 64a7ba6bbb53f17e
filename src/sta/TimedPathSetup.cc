#include "sta/TimedPathSetup.h"

#include <cmath>
#include <set>

#include "check/Spec.h"
#include "util/Error.h"

namespace wulk::sta {

TimedPathSetup TimedPathSetup::fromSpec(const Spec &spec, const Spec &limits, const std::string &key) {
  TimedPathSetup s;
  s.key = key;
  const std::string k = key + ".";
  s.cells = spec.strings(k + "cells");
  s.input_transition_ns = spec.number(k + "input_transition_ns");
  s.output_load_pf = spec.number(k + "output_load_pf");
  s.wire_res_ohm = spec.number(k + "wire_res_ohm");
  s.wire_cap_pf = spec.number(k + "wire_cap_pf");
  double seg = spec.number(k + "wire_segments");
  s.clock_period_ns = spec.number(k + "clock_period_ns");
  s.input_delay_ns = spec.number(k + "input_delay_ns");
  s.output_delay_ns = spec.number(k + "output_delay_ns");
  s.derate = spec.number(k + "derate");
  s.limit_pct = limits.number("limits.timed_path_pct");
  auto bad = [&](const std::string &name, const std::string &why) {
    const std::string &file = name.rfind("limits.", 0) == 0 ? limits.path() : spec.path();
    return Error("in " + file + ": key '" + name + "' " + why);
  };
  if (s.cells.size() < 4) throw bad(k + "cells", "must name at least four stages");
  const std::string n = std::to_string(s.cells.size());
  const auto &path = spec.at(key);
  if (path.contains("pins")) {
    s.pins = spec.strings(k + "pins");
    if (s.pins.size() != s.cells.size()) throw bad(k + "pins", "must name one pin per stage (" + n + ")");
    for (const auto &p : s.pins)
      if (p.empty()) throw bad(k + "pins", "holds an empty pin name");
  }
  s.case_analysis.assign(s.cells.size(), {});
  if (path.contains("case_analysis")) {
    const auto &ca = spec.at(k + "case_analysis");
    if (!ca.is_array() || ca.size() != s.cells.size())
      throw bad(k + "case_analysis", "must be a list with one object per stage (" + n + ")");
    for (std::size_t i = 0; i < ca.size(); ++i) {
      const std::string where = "entry " + std::to_string(i + 1) + " ";
      if (!ca[i].is_object()) throw bad(k + "case_analysis", where + "is not an object of pin: 0 or 1");
      for (const auto &[pin, v] : ca[i].items()) {
        if (!v.is_number_integer() || (v.get<int>() != 0 && v.get<int>() != 1))
          throw bad(k + "case_analysis", where + "pin " + pin + ": the value must be 0 or 1");
        s.case_analysis[i][pin] = v.get<int>();
      }
    }
  }
  if (seg < 1 || seg != std::floor(seg)) throw bad(k + "wire_segments", "must be a whole number >= 1");
  s.wire_segments = static_cast<int>(seg);
  const std::pair<std::string, double> positive[] = {
      {k + "input_transition_ns", s.input_transition_ns},
      {k + "output_load_pf", s.output_load_pf},
      {k + "wire_res_ohm", s.wire_res_ohm},
      {k + "wire_cap_pf", s.wire_cap_pf},
      {k + "clock_period_ns", s.clock_period_ns},
      {k + "derate", s.derate},
      {"limits.timed_path_pct", s.limit_pct}};
  for (const auto &[name, v] : positive)
    if (!std::isfinite(v) || v <= 0.0) throw bad(name, "must be a positive number");
  if (!std::isfinite(s.input_delay_ns) || s.input_delay_ns < 0.0) throw bad(k + "input_delay_ns", "must be a number >= 0");
  if (!std::isfinite(s.output_delay_ns) || s.output_delay_ns < 0.0)
    throw bad(k + "output_delay_ns", "must be a number >= 0");
  return s;
}

std::vector<std::string> TimedPathSetup::pathKeys(const Spec &spec) {
  auto keys = spec.strings("timed_paths");
  if (keys.empty()) throw Error("in " + spec.path() + ": key 'timed_paths' is an empty list");
  std::set<std::string> seen;
  for (const auto &k : keys) {
    if (!seen.insert(k).second) throw Error("in " + spec.path() + ": key 'timed_paths' names " + k + " twice");
    if (k.empty() || k.find('.') != std::string::npos || !spec.json().contains(k))
      throw Error("in " + spec.path() + ": key 'timed_paths' names '" + k + "', which is no key of the file");
  }
  return keys;
}

}  // namespace wulk::sta
