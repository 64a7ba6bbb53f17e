#include "cli/YosysCheckCommand.h"

#include <iostream>

#include "util/OptionList.h"
#include "sta/YosysMapCheck.h"
#include "util/SourceDir.h"

int cmdYosysCheck(const std::vector<std::string> &args) {
  wulk::OptionList o("yosys-check", args, {"liberty", "design", "top", "mapped", "run"});
  wulk::sta::YosysMapInputs in;
  in.liberty = o.required("liberty");
  in.design = o.get("design", wulk::sourceDir() + "/tests/cases/yosys/isolated_bus.v");
  in.top = o.get("top", "isolated_bus");
  in.mapped = o.get("mapped");
  // Every file of the check goes under --run; there is no default folder (never the source tree).
  in.run_dir = o.required("run");
  auto r = wulk::sta::YosysMapCheck::run(in);
  for (const auto &[cell, n] : r.cells) std::cout << "  " << cell << ": " << n << "\n";
  for (const auto &u : r.classes) {
    std::cout << "  class " << u.cls.function << " (" << u.cls.cells.size() << " cell(s)): "
              << u.instances << " instance(s), function of " << u.fits.size() << " design output bit(s)";
    for (std::size_t i = 0; i < u.fits.size(); ++i) std::cout << (i ? ", " : " ") << u.fits[i];
    std::cout << "\n";
  }
  std::string what = in.mapped.empty() ? "mapped by abc" : "given with --mapped";
  if (r.verdict.pass) {
    std::cout << "Yosys check: PASS (netlist " << r.mapped << ", " << what << ")\n";
    return 0;
  }
  std::cout << "Yosys check: FAIL " << r.verdict.reason << " (netlist " << (r.mapped.empty() ? "none" : r.mapped)
            << ", run " << in.run_dir << ")\n";
  return 1;
}
