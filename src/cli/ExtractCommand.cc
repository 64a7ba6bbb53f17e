#include "cli/ExtractCommand.h"

#include <cstdio>
#include <iostream>

#include "check/Spec.h"
#include "layout/CellExtractor.h"
#include "util/Kit.h"
#include "util/OptionList.h"

namespace {

const char *kUsage =
    "usage: wulk extract --cell C --run DIR [--pdk-root R] [--pdk P] [--mag FILE] [--spec FILE]";

std::string femto(double farad) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.4f", farad * 1e15);
  return buf;
}

}  // namespace

int cmdExtract(const std::vector<std::string> &args) {
  wulk::OptionList o("extract", args, {"cell", "run", "pdk-root", "pdk", "mag", "spec"}, kUsage);
  std::string cell = o.required("cell"), run = o.required("run");
  auto spec = wulk::Spec::load(o.get("spec", wulk::Spec::defaultPath()));
  auto kit = wulk::Kit::locate(spec, o.get("pdk-root"), o.get("pdk"));
  wulk::layout::ExtractOptions eo;
  eo.mag_path = o.get("mag");
  auto r = wulk::layout::extractCell(kit, spec, cell, run, eo);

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
  std::cout << "  C-only extraction: " << r.capacitors << " capacitors, total " << femto(r.capacitance_total_F)
            << " fF\n  capacitance per net (fF, each capacitor on both its nets):";
  for (const auto &[net, c] : r.capacitance_by_net_F) std::cout << " " << net << "=" << femto(c);
  std::cout << "\n  device correspondence with the kit CDL: " << r.cdl_verdict.line() << "\n";
  for (const auto &[d, c] : r.cdl_device_of) {
    auto via = r.cdl_match_via.find(d);
    auto st = r.stress.find(d);
    std::cout << "    " << d << " -> " << c << " (" << (via == r.cdl_match_via.end() ? "" : via->second) << ")"
              << (st == r.stress.end() ? "" : ": " + st->second) << "\n";
  }
  if (r.pex_written) {
    std::cout << "  R+C extraction: " << r.resistors << " resistors; extresist extracted " << r.extresist_nets_extracted
              << " of " << r.extresist_nets_total << " nets\n";
    int restored = 0, removed = 0;
    for (const auto &p : r.capacitance_correction) {
      restored += p.restored ? 1 : 0;
      removed += p.double_count_removed ? 1 : 0;
    }
    std::cout << "  capacitance correction: " << r.capacitance_correction.size() << " pairs of nets, " << restored
              << " restored (lost by extresist), " << removed
              << " removed (a net's couplings that extresist put on the substrate, where the C-only extraction has "
                 "none):\n";
    for (const auto &p : r.capacitance_correction)
      std::cout << "    " << p.net_a << "-" << p.net_b << ": extresist " << femto(p.magic_F) << " fF -> "
                << femto(p.written_F) << " fF (C-only " << femto(p.conly_F) << ")" << (p.restored ? " restored" : "")
                << (p.double_count_removed ? " removed: the net's couplings counted again" : "")
                << "\n";
    std::cout << "  " << r.capacitance_check << "\n  wrote " << r.pex_netlist << " (" << r.rc_resistors
              << " resistors, " << r.resistors_shorted << " below 10 ohm shorted; " << r.rc_capacitors
              << " capacitors)\n  wrote " << r.rc_magic_netlist << "\n";
  } else {
    std::cout << "  no R+C extraction and no parasitic netlist: the device-only netlist does not match the kit CDL's "
                 "cell\n";
  }
  std::cout << "  wrote " << r.conly_netlist << "\n  wrote " << r.lvs_netlist << "\n  wrote " << r.area_file << "\n";
  return 0;
}
