#include "cli/LvsCommand.h"

#include <iostream>

#include "check/Spec.h"
#include "layout/LvsRunner.h"
#include "util/Kit.h"
#include "util/OptionList.h"

namespace {

const char *kUsage =
    "usage: wulk lvs --cell C --run DIR [--pdk-root R] [--pdk P] [--netlist F] [--schematic F] "
    "[--netgen PROG] [--spec FILE]";

}  // namespace

int cmdLvs(const std::vector<std::string> &args) {
  wulk::OptionList o("lvs", args, {"cell", "run", "pdk-root", "pdk", "netlist", "schematic", "netgen", "spec"},
                     kUsage);
  std::string cell = o.required("cell"), run = o.required("run");
  auto spec = wulk::Spec::load(o.get("spec", wulk::Spec::defaultPath()));
  auto kit = wulk::Kit::locate(spec, o.get("pdk-root"), o.get("pdk"));
  wulk::layout::LvsOptions lo;
  lo.netlist = o.get("netlist");
  lo.schematic = o.get("schematic");
  lo.netgen = o.get("netgen", lo.netgen);
  auto r = wulk::layout::runLvs(kit, spec, cell, run, lo);
  std::cout << "layout:    " << r.netlist << "\nschematic: " << r.schematic << "\nreport:    " << r.report
            << "\n";
  std::cout << r.verdict.line() << "\n";
  return r.verdict.pass() ? 0 : 3;
}
