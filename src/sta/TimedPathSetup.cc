#include "sta/TimedPathSetup.h"

#include <cmath>

#include "check/Spec.h"
#include "util/Error.h"

namespace wulk::sta {

TimedPathSetup TimedPathSetup::fromSpec(const Spec &spec, const Spec &limits) {
  TimedPathSetup s;
  s.cells = spec.strings("timed_path.cells");
  s.input_transition_ns = spec.number("timed_path.input_transition_ns");
  s.output_load_pf = spec.number("timed_path.output_load_pf");
  s.wire_res_ohm = spec.number("timed_path.wire_res_ohm");
  s.wire_cap_pf = spec.number("timed_path.wire_cap_pf");
  double seg = spec.number("timed_path.wire_segments");
  s.clock_period_ns = spec.number("timed_path.clock_period_ns");
  s.input_delay_ns = spec.number("timed_path.input_delay_ns");
  s.output_delay_ns = spec.number("timed_path.output_delay_ns");
  s.derate = spec.number("timed_path.derate");
  s.limit_pct = limits.number("limits.timed_path_pct");
  auto bad = [&](const std::string &key, const std::string &why) {
    const std::string &file = key.rfind("limits.", 0) == 0 ? limits.path() : spec.path();
    return Error("in " + file + ": key '" + key + "' " + why);
  };
  if (s.cells.size() < 4) throw bad("timed_path.cells", "must name at least four stages");
  if (seg < 1 || seg != std::floor(seg)) throw bad("timed_path.wire_segments", "must be a whole number >= 1");
  s.wire_segments = static_cast<int>(seg);
  const std::pair<const char *, double> positive[] = {
      {"timed_path.input_transition_ns", s.input_transition_ns},
      {"timed_path.output_load_pf", s.output_load_pf},
      {"timed_path.wire_res_ohm", s.wire_res_ohm},
      {"timed_path.wire_cap_pf", s.wire_cap_pf},
      {"timed_path.clock_period_ns", s.clock_period_ns},
      {"timed_path.derate", s.derate},
      {"limits.timed_path_pct", s.limit_pct}};
  for (const auto &[k, v] : positive)
    if (!std::isfinite(v) || v <= 0.0) throw bad(k, "must be a positive number");
  if (!std::isfinite(s.input_delay_ns) || s.input_delay_ns < 0.0)
    throw bad("timed_path.input_delay_ns", "must be a number >= 0");
  if (!std::isfinite(s.output_delay_ns) || s.output_delay_ns < 0.0)
    throw bad("timed_path.output_delay_ns", "must be a number >= 0");
  return s;
}

}  // namespace wulk::sta
