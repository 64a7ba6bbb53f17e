#include "layout/CdlCell.h"

#include <cctype>
#include <set>

#include "util/Error.h"

namespace wulk::layout {

namespace {

const std::string kPrefix = "sky130_fd_pr__";

std::string where(const SpiceSubckt &s, const SpiceInstance &i) {
  return "in " + s.path + ", line " + std::to_string(i.line) + ", device " + i.name;
}

}  // namespace

std::string CdlCell::spiceModel(const std::string &cdl_model) {
  return cdl_model.rfind(kPrefix, 0) == 0 ? cdl_model : kPrefix + cdl_model;
}

SpiceSubckt CdlCell::read(const std::string &path, const std::string &cell) {
  SpiceSubckt s = SpiceSubckt::read(path, cell);
  for (const auto &i : s.instances) {
    if (std::tolower(static_cast<unsigned char>(i.name[0])) != 'm')
      throw Error(where(s, i) + ": a CDL cell is read with M elements only");
    if (!i.params.count("w") || !i.params.count("l")) throw Error(where(s, i) + ": no w or l parameter");
  }
  if (!s.resistors.empty() || !s.capacitors.empty())
    throw Error("in " + path + ", line " + std::to_string(s.line) + ": .subckt " + cell +
                " holds resistors or capacitors, which a CDL cell of this kit does not");
  return s;
}

SpiceSubckt CdlCell::toSpice(const SpiceSubckt &cdl) {
  static const std::set<std::string> kept{"w", "l", "m", "sa", "sb", "sd", "nf"};
  SpiceSubckt out = cdl;
  out.instances.clear();
  for (const auto &i : cdl.instances) {
    SpiceInstance x;
    x.name = spiceName(i.name);
    x.nodes = i.nodes;
    x.model = spiceModel(i.model);
    x.line = i.line;
    for (const auto &[k, v] : i.params) {
      if (kept.count(k)) {
        x.params[k] = v;
      } else if (k == "mult") {
        if (SpiceSubckt::number(v, where(cdl, i)) != 1.0)
          throw Error(where(cdl, i) + ": mult=" + v + " is not read (only mult=1)");
      } else if (k == "topography") {
        if (v != "normal") throw Error(where(cdl, i) + ": topography=" + v + " is not read (only normal)");
      } else if (k != "area" && k != "perim") {
        throw Error(where(cdl, i) + ": parameter " + k + "=" + v + " is not read");
      }
    }
    out.instances.push_back(x);
  }
  return out;
}

}  // namespace wulk::layout
