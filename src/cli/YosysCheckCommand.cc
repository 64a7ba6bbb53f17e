#include "cli/YosysCheckCommand.h"

#include <iostream>

#include "util/OptionList.h"
#include "sta/YosysMapCheck.h"
#include "util/SourceDir.h"

int cmdYosysCheck(const std::vector<std::string> &args) {
  wulk::OptionList o("yosys-check", args, {"liberty", "design", "top", "mapper", "run"});
  wulk::sta::YosysMapInputs in;
  in.liberty = o.required("liberty");
  in.design = o.get("design", wulk::sourceDir() + "/tests/cases/yosys/clock_fanout.v");
  in.top = o.get("top", "clock_fanout");
  in.mapper = o.get("mapper", "bufinv");
  // Every file of the check goes under --run; there is no default folder (never the source tree).
  in.run_dir = o.required("run");
  auto r = wulk::sta::YosysMapCheck::run(in);
  for (const auto &[cell, n] : r.cells) std::cout << "  " << cell << ": " << n << "\n";
  if (r.verdict.pass) {
    std::cout << "Yosys check: PASS (mapper " << in.mapper << ", netlist " << r.mapped << ")\n";
    return 0;
  }
  std::cout << "Yosys check: FAIL " << r.verdict.reason << " (mapper " << in.mapper << ", run " << in.run_dir
            << ")\n";
  return 1;
}
