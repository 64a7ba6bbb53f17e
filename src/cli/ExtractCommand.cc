#include "cli/ExtractCommand.h"

#include <cstdio>
#include <iostream>
#include <map>

#include "check/Spec.h"
#include "layout/CellExtractor.h"
#include "util/Error.h"
#include "util/Kit.h"

namespace {

const char *kUsage =
    "usage: wulk extract --cell C --run DIR [--pdk-root R] [--pdk P] [--mag FILE] [--spec FILE]";

std::map<std::string, std::string> options(const std::vector<std::string> &args) {
  static const char *known[] = {"--cell", "--run", "--pdk-root", "--pdk", "--mag", "--spec"};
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

std::string femto(double farad) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.4f", farad * 1e15);
  return buf;
}

}  // namespace

int cmdExtract(const std::vector<std::string> &args) {
  auto o = options(args);
  auto spec = wulk::Spec::load(o.count("--spec") ? o["--spec"] : wulk::Spec::defaultPath());
  auto kit = wulk::Kit::locate(spec, o["--pdk-root"], o["--pdk"]);
  wulk::layout::ExtractOptions eo;
  eo.mag_path = o["--mag"];
  auto r = wulk::layout::extractCell(kit, spec, o["--cell"], o["--run"], eo);

  std::cout << "extract " << r.cell << ": layout " << r.mag_path << "\n";
  std::cout << "  abutment box (FIXED_BBOX): " << r.width_um << " um x " << r.height_um << " um, area "
            << r.area_um2 << " um^2\n";
  std::cout << "  ports:";
  for (const auto &p : r.ports) std::cout << " " << p;
  std::cout << (r.ports == r.schematic_ports ? " (schematic: same names, same order)\n"
                                             : " (DIFFERS from the schematic's)\n");
  if (r.ports != r.schematic_ports) {
    std::cout << "  schematic ports:";
    for (const auto &p : r.schematic_ports) std::cout << " " << p;
    std::cout << "\n";
  }
  std::cout << "  devices: " << r.devices
            << (r.device_differences.empty() ? " (model, W and L as in the schematic)\n"
                                             : " (DIFFER from the schematic)\n");
  for (const auto &d : r.device_differences) std::cout << "    " << d << "\n";
  for (const auto &w : r.magic_warnings) std::cout << "  magic warning: " << w << "\n";
  std::cout << "  parasitic capacitors: " << r.capacitors << ", total " << femto(r.capacitance_total_F)
            << " fF\n  capacitance per net (fF, each capacitor on both its nets):";
  for (const auto &[net, c] : r.capacitance_by_net_F) std::cout << " " << net << "=" << femto(c);
  std::cout << "\n  wrote " << r.pex_netlist << "\n  wrote " << r.lvs_netlist << "\n  wrote " << r.area_file
            << "\n";
  return 0;
}
