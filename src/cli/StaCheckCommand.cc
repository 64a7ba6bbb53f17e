#include "cli/StaCheckCommand.h"

#include <filesystem>
#include <iostream>

#include "util/OptionList.h"
#include "sta/StaReadCheck.h"

int cmdStaCheck(const std::vector<std::string> &args) {
  wulk::OptionList o("sta-check", args, {"liberty", "verilog", "top", "spef", "sdf", "run"});
  wulk::sta::StaReadInputs in;
  in.liberty = o.all("liberty");
  if (in.liberty.empty()) o.required("liberty");
  in.verilog = o.get("verilog");
  in.top = o.get("top");
  in.spef = o.get("spef");
  in.sdf = o.get("sdf");
  // Every file of the check goes under --run; there is no default folder (never the source tree).
  std::string run = o.required("run");
  auto v = wulk::sta::StaReadCheck::run(in, run);
  if (v.pass) {
    std::cout << "STA read check: PASS\n";
    return 0;
  }
  std::cout << "STA read check: FAIL " << v.reason << "\n";
  if (std::filesystem::exists(run + "/read_check.out"))
    std::cout << "(log: " << run << "/read_check.out, read_check.err)\n";
  return 1;
}
