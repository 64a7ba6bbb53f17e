#include "sta/SpefWriter.h"

#include <cmath>
#include <cstdio>
#include <set>

#include "util/Error.h"

namespace wulk::sta {

namespace {

std::string num(double v) {
  char b[64];
  std::snprintf(b, sizeof b, "%.12g", v);
  return b;
}

void checkNet(const RcNet &n) {
  if (n.res_ohm.empty() || n.cap_pf.size() != n.res_ohm.size() + 1)
    throw Error("SPEF net " + n.name + ": " + std::to_string(n.res_ohm.size()) + " resistors need " +
                std::to_string(n.res_ohm.size() + 1) + " node capacitances, got " +
                std::to_string(n.cap_pf.size()));
  for (double r : n.res_ohm)
    if (!std::isfinite(r) || r < 0.0) throw Error("SPEF net " + n.name + ": resistance " + num(r));
  for (double c : n.cap_pf)
    if (!std::isfinite(c) || c < 0.0) throw Error("SPEF net " + n.name + ": capacitance " + num(c));
}

}  // namespace

std::string SpefWriter::write(const std::string &design, const std::vector<SpefPort> &ports,
                              const std::vector<RcNet> &nets) {
  std::set<std::string> names;
  for (const auto &n : nets) {
    checkNet(n);
    if (!names.insert(n.name).second) throw Error("SPEF net " + n.name + " is given twice");
  }
  std::string s;
  s += "*SPEF \"IEEE 1481-1998\"\n";
  s += "*DESIGN \"" + design + "\"\n";
  // No date: the same inputs give the same file.
  s += "*DATE \"not recorded\"\n";
  s += "*VENDOR \"Wulk\"\n";
  s += "*PROGRAM \"wulk\"\n";
  s += "*VERSION \"0.1\"\n";
  s += "*DESIGN_FLOW \"PIN_CAP NONE\"\n";
  s += "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n";
  s += "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n";
  s += "*NAME_MAP\n";
  for (std::size_t i = 0; i < nets.size(); ++i) s += "*" + std::to_string(i + 1) + " " + nets[i].name + "\n";
  s += "\n*PORTS\n";
  for (const auto &p : ports) s += p.name + " " + std::string(1, p.direction) + "\n";
  for (std::size_t i = 0; i < nets.size(); ++i) {
    const RcNet &n = nets[i];
    std::string id = "*" + std::to_string(i + 1);
    std::size_t last = n.res_ohm.size();
    auto node = [&](std::size_t k) {
      if (k == 0) return n.driver.spefName();
      if (k == last) return n.load.spefName();
      return id + ":" + std::to_string(k);
    };
    s += "\n*D_NET " + id + " " + num(n.totalCap()) + "\n";
    s += "*CONN\n";
    for (const RcPin *p : {&n.driver, &n.load}) {
      if (p->isPort())
        s += "*P " + p->spefName() + " " + std::string(1, p->direction) + "\n";
      else
        s += "*I " + p->spefName() + " " + std::string(1, p->direction) + " *D " + p->cell + "\n";
    }
    s += "*CAP\n";
    for (std::size_t k = 0; k <= last; ++k)
      s += std::to_string(k + 1) + " " + node(k) + " " + num(n.cap_pf[k]) + "\n";
    s += "*RES\n";
    for (std::size_t k = 0; k < last; ++k)
      s += std::to_string(k + 1) + " " + node(k) + " " + node(k + 1) + " " + num(n.res_ohm[k]) + "\n";
    s += "*END\n";
  }
  return s;
}

}  // namespace wulk::sta
