#include "cli/TimedPathCommand.h"

#include <cstdio>
#include <iostream>

#include "check/Spec.h"
#include "sta/TimedPath.h"
#include "sta/TimedPathSetup.h"
#include "util/Error.h"
#include "util/OptionList.h"

namespace {

std::string fmt(double v, const char *f = "%.4f") {
  char b[64];
  std::snprintf(b, sizeof b, f, v);
  return b;
}

// Runs one path and prints its figures; `verdict` starts the verdict line ("Timed path" or
// "Timed path KEY").
bool runOne(const wulk::sta::TimedPathOptions &opt, const std::string &verdict) {
  wulk::sta::TimedPathResult r;
  std::cout << "path " << opt.path_key << " (keys " << (opt.timed_path_keys.empty() ? opt.spec : opt.timed_path_keys)
            << ")\n";
  try {
    r = wulk::sta::TimedPath::run(opt);
  } catch (const wulk::Error &e) {
    std::cout << verdict << ": FAIL " << e.what() << "\n";
    return false;
  }
  std::cout << "run folder: " << r.run_dir << "\n";
  if (!r.reason.empty()) {
    std::cout << verdict << ": FAIL " << r.reason << "\n";
    return false;
  }
  std::cout << "chain:";
  for (const auto &c : r.cells) std::cout << " " << c;
  std::cout << "\nside inputs held by set_case_analysis:";
  for (const auto &s : r.side_inputs) std::cout << " " << s << ";";
  std::cout << (r.side_inputs.empty() ? " none\n" : "\n");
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
  std::cout << verdict << ": " << (r.pass ? "PASS" : "FAIL") << "\n";
  return r.pass;
}

}  // namespace

int cmdTimedPath(const std::vector<std::string> &args) {
  wulk::OptionList o("timed-path", args,
                     {"liberty", "netlist-kind", "extracted", "run", "spec", "timed-path-keys", "path"});
  wulk::sta::TimedPathOptions opt;
  opt.liberty = o.required("liberty");
  opt.netlist_kind = o.get("netlist-kind", "plain");
  opt.extracted_netlists = o.all("extracted");
  // Every file of the run goes under --run; there is no default folder (never the source tree).
  const std::string run = o.required("run");
  opt.spec = o.get("spec", wulk::Spec::defaultPath());
  opt.timed_path_keys = o.get("timed-path-keys");
  std::vector<std::string> keys = o.has("path") ? o.all("path") : std::vector<std::string>{"timed_path"};
  if (keys == std::vector<std::string>{"all"}) {
    try {
      keys = wulk::sta::TimedPathSetup::pathKeys(wulk::Spec::load(opt.spec));
    } catch (const wulk::Error &e) {
      std::cout << "Timed paths: FAIL " << e.what() << "\n";
      return 1;
    }
  }
  if (keys.size() == 1) {
    opt.path_key = keys.front();
    opt.run_dir = run;
    return runOne(opt, "Timed path") ? 0 : 1;
  }
  bool all = true;
  std::string summary;
  for (const auto &k : keys) {
    opt.path_key = k;
    opt.run_dir = run + "/" + k;
    const bool pass = runOne(opt, "Timed path " + k);
    all = all && pass;
    summary += (summary.empty() ? "" : ", ") + k + (pass ? " PASS" : " FAIL");
  }
  std::cout << "Timed paths: " << (all ? "PASS" : "FAIL") << " (" << summary << ")\n";
  return all ? 0 : 1;
}
