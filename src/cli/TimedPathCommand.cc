#include "cli/TimedPathCommand.h"

#include <cstdio>
#include <iostream>

#include "check/Spec.h"
#include "util/OptionList.h"
#include "sta/TimedPath.h"
#include "util/Error.h"

namespace {

std::string fmt(double v, const char *f = "%.4f") {
  char b[64];
  std::snprintf(b, sizeof b, f, v);
  return b;
}

}  // namespace

int cmdTimedPath(const std::vector<std::string> &args) {
  wulk::OptionList o("timed-path", args,
                          {"liberty", "netlist-kind", "extracted", "run", "spec", "timed-path-keys"});
  wulk::sta::TimedPathOptions opt;
  opt.liberty = o.required("liberty");
  opt.netlist_kind = o.get("netlist-kind", "plain");
  opt.extracted_netlists = o.all("extracted");
  // Every file of the run goes under --run; there is no default folder (never the source tree).
  opt.run_dir = o.required("run");
  opt.spec = o.get("spec", wulk::Spec::defaultPath());
  opt.timed_path_keys = o.get("timed-path-keys");
  wulk::sta::TimedPathResult r;
  try {
    r = wulk::sta::TimedPath::run(opt);
  } catch (const wulk::Error &e) {
    std::cout << "Timed path: FAIL " << e.what() << "\n";
    return 1;
  }
  std::cout << "run folder: " << r.run_dir << "\n";
  if (!r.reason.empty()) {
    std::cout << "Timed path: FAIL " << r.reason << "\n";
    return 1;
  }
  for (const auto &e : r.edges) {
    std::cout << "input " << e.input_edge << ": arrival (ns) relative to port in\n";
    std::cout << "  pin            sta        spice      error %\n";
    for (const auto &p : e.points)
      std::cout << "  " << p.pin << std::string(p.pin.size() < 12 ? 12 - p.pin.size() : 1, ' ') << " "
                << fmt(p.sta_ns, "%9.4f") << "  " << fmt(p.spice_ns, "%9.4f") << "  "
                << fmt(100.0 * (p.sta_ns - p.spice_ns) / p.spice_ns, "%+8.2f") << "\n";
    std::cout << "  path delay: sta " << fmt(e.sta_ns()) << " ns, spice " << fmt(e.spice_ns()) << " ns, error "
              << fmt(100.0 * (e.sta_ns() - e.spice_ns()) / e.spice_ns(), "%+.2f") << " %\n";
  }
  for (const auto &l : r.gate.lines) std::cout << l << "\n";
  for (const auto &d : r.spec_differences) std::cout << "spec check DIFF " << d << "\n";
  std::cout << "spec check: " << (r.spec_differences.empty() ? "PASS" : "FAIL") << " ("
            << r.spec_differences.size() << " differences)\n";
  std::cout << "Timed path: " << (r.pass ? "PASS" : "FAIL") << "\n";
  return r.pass ? 0 : 1;
}
