#include "check/ClassBound.h"

#include "check/Spec.h"
#include "util/Error.h"

namespace wulk::check {

bool ClassBound::appliesTo(const TableId &id) const {
  if (!cells.count(id.cell)) return false;
  return !netlist || *netlist == id.netlist;
}

std::optional<ClassBound> ClassBound::fromSpec(const Spec &spec, const std::string &name) {
  const double base = spec.number("limits." + name);
  const auto &j = spec.json();
  if (!j.contains("wider_bounds") || !j["wider_bounds"].contains(name)) return std::nullopt;
  const std::string key = "wider_bounds." + name;
  ClassBound b;
  b.value = spec.number(key + ".value");
  spec.string(key + ".reason");
  b.class_text = spec.string(key + ".class");
  if (!(b.value > base) || b.value > 2.0 * base)
    throw Error("in " + spec.path() + ": " + key + ".value " + std::to_string(b.value) +
                " must lie above the limit " + std::to_string(base) + " and at most twice it");
  // The class is enforced where it is named: the cells (and netlist kind) it applies to.
  for (const auto &c : spec.strings(key + ".applies_to.cells")) b.cells.insert(c);
  if (b.cells.empty()) throw Error("in " + spec.path() + ": " + key + ".applies_to.cells names no cell");
  const auto &applies = spec.at(key + ".applies_to");
  if (applies.contains("netlist_kind")) {
    const std::string k = spec.string(key + ".applies_to.netlist_kind");
    b.netlist = netlistKindFromString(k);
    if (!b.netlist)
      throw Error("in " + spec.path() + ": " + key + ".applies_to.netlist_kind '" + k +
                  "' is neither extracted nor plain");
  }
  for (const auto &[k, v] : applies.items())
    if (k != "cells" && k != "netlist_kind")
      throw Error("in " + spec.path() + ": " + key + ".applies_to has an unknown key '" + k + "'");
  return b;
}

double limitFor(double base, const std::optional<ClassBound> &bound, const TableId &id) {
  return bound && bound->appliesTo(id) ? bound->value : base;
}

}  // namespace wulk::check
