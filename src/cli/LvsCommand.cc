#include "cli/LvsCommand.h"

#include <iostream>
#include <map>

#include "check/Spec.h"
#include "layout/LvsRunner.h"
#include "util/Error.h"
#include "util/Kit.h"

namespace {

const char *kUsage =
    "usage: wulk lvs --cell C --run DIR [--pdk-root R] [--pdk P] [--netlist F] [--schematic F] "
    "[--netgen PROG] [--spec FILE]";

std::map<std::string, std::string> options(const std::vector<std::string> &args) {
  static const char *known[] = {"--cell", "--run", "--pdk-root", "--pdk", "--netlist", "--schematic", "--netgen",
                                "--spec"};
  std::map<std::string, std::string> out;
  for (std::size_t i = 0; i < args.size(); ++i) {
    bool ok = false;
    for (const char *k : known) ok = ok || args[i] == k;
    if (!ok) throw wulk::Error("unknown argument '" + args[i] + "'; " + kUsage);
    if (i + 1 >= args.size()) throw wulk::Error(args[i] + " needs a value; " + kUsage);
    out[args[i]] = args[i + 1];
    ++i;
  }
  for (const char *k : {"--cell", "--run"})
    if (!out.count(k)) throw wulk::Error(std::string("missing ") + k + "; " + kUsage);
  return out;
}

}  // namespace

int cmdLvs(const std::vector<std::string> &args) {
  auto o = options(args);
  auto spec = wulk::Spec::load(o.count("--spec") ? o["--spec"] : wulk::Spec::defaultPath());
  auto kit = wulk::Kit::locate(spec, o["--pdk-root"], o["--pdk"]);
  wulk::layout::LvsOptions lo;
  lo.netlist = o["--netlist"];
  lo.schematic = o["--schematic"];
  if (o.count("--netgen")) lo.netgen = o["--netgen"];
  auto r = wulk::layout::runLvs(kit, spec, o["--cell"], o["--run"], lo);
  std::cout << "layout:    " << r.netlist << "\nschematic: " << r.schematic << "\nreport:    " << r.report
            << "\n";
  std::cout << r.verdict.line() << "\n";
  return r.verdict.pass() ? 0 : 3;
}
