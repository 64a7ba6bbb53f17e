#include "cli/StaLeakageCommand.h"

#include <cmath>
#include <cstdio>
#include <iostream>

#include "util/OptionList.h"
#include "sta/StaLeakage.h"
#include "util/Error.h"

namespace {

double number(const std::string &option, const std::string &text) {
  try {
    std::size_t used = 0;
    double v = std::stod(text, &used);
    if (used == text.size() && std::isfinite(v)) return v;
  } catch (const std::exception &) {
  }
  throw wulk::Error("wulk sta-leakage: option --" + option + " needs a number, got '" + text + "'");
}

std::string sci(double v) {
  char b[64];
  std::snprintf(b, sizeof b, "%.6e", v);
  return b;
}

}  // namespace

int cmdStaLeakage(const std::vector<std::string> &args) {
  wulk::OptionList o("sta-leakage", args, {"liberty", "cell", "state", "run", "expect", "tol-pct"});
  wulk::sta::StaLeakageQuery q;
  q.liberty = o.required("liberty");
  q.cell = o.required("cell");
  q.state = wulk::sta::StaLeakage::parseState(o.required("state"));
  q.run_dir = o.required("run");
  bool compare = o.has("expect");
  if (compare != o.has("tol-pct"))
    throw wulk::Error("wulk sta-leakage: --expect and --tol-pct go together");
  if (compare) {
    double e = number("expect", o.get("expect")), t = number("tol-pct", o.get("tol-pct"));
    if (!(e > 0.0) || !(t >= 0.0)) throw wulk::Error("wulk sta-leakage: --expect must be > 0 and --tol-pct >= 0");
  }
  double w = wulk::sta::StaLeakage::run(q);
  std::cout << "OpenSTA leakage: " << sci(w) << " W (cell " << q.cell << ", state " << o.get("state") << ")\n";
  if (!compare) return 0;
  double expect = number("expect", o.get("expect")), tol = number("tol-pct", o.get("tol-pct"));
  double err = 0.0;
  bool pass = wulk::sta::StaLeakage::within(w, expect, tol, err);
  std::cout << "STA leakage check: " << (pass ? "PASS" : "FAIL") << " sta " << sci(w) << " W, expected "
            << sci(expect) << " W, error " << err << " %, limit " << tol << " %\n";
  return pass ? 0 : 1;
}
