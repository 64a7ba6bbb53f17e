#include "sta/CellClasses.h"

#include <algorithm>
#include <map>
#include <set>

#include "char/BoolFunction.h"
#include "util/Error.h"

namespace wulk::sta {

namespace {

bool hasTrueAttribute(const liberty::Extras &e, const std::string &name) {
  for (const auto &n : e.nodes)
    if (!n.isGroup() && n.name == name && !n.values.empty() && n.values[0].text == "true") return true;
  return false;
}

bool hasAttribute(const liberty::Extras &e, const std::string &name) {
  for (const auto &n : e.nodes)
    if (!n.isGroup() && n.name == name) return true;
  return false;
}

// The Liberty groups that give a cell an internal state: its output is then no function of its
// inputs alone, and ABC's mapper does not take it as a gate.
bool hasStateGroup(const liberty::Extras &e) {
  static const std::set<std::string> kState = {"ff", "latch", "ff_bank", "latch_bank", "statetable"};
  for (const auto &n : e.nodes)
    if (n.isGroup() && kState.count(n.name)) return true;
  return false;
}

}  // namespace

std::vector<CellClass> CellClasses::of(const liberty::Library &lib) {
  std::vector<CellClass> classes;
  for (const auto &c : lib.cells) {
    if (hasStateGroup(c.extras) || hasTrueAttribute(c.extras, "dont_use")) continue;
    std::vector<const liberty::Pin *> ins, outs;
    bool inout = false;
    for (const auto &p : c.pins) {
      if (p.direction == "input") ins.push_back(&p);
      if (p.direction == "output") outs.push_back(&p);
      if (p.direction == "inout") inout = true;
    }
    if (inout || ins.empty() || outs.size() != 1 || !outs[0]->function) continue;
    const liberty::Pin &out = *outs[0];
    if (hasAttribute(out.extras, "three_state")) continue;
    std::string where = "in " + out.loc.str() + ", cell(" + c.name + ")/pin(" + out.name + ")";
    characterisation::BoolFunction f(*out.function, where);
    std::vector<std::string> names;
    for (const auto *p : ins) names.push_back(p->name);
    for (const auto &used : f.pins())
      if (std::find(names.begin(), names.end(), used) == names.end())
        throw Error(where + ": function \"" + *out.function + "\" names " + used +
                    ", which is not an input pin of the cell");
    if (names.size() > 16)
      throw Error(where + ": " + std::to_string(names.size()) + " input pins; cell classes are formed for at most 16");
    TruthTable t;
    t.inputs = static_cast<int>(names.size());
    t.bits.resize(std::size_t{1} << names.size());
    for (std::size_t row = 0; row < t.bits.size(); ++row) {
      std::map<std::string, int> v;
      for (std::size_t k = 0; k < names.size(); ++k) v[names[k]] = (row >> k) & 1;
      t.bits[row] = f.eval(v);
    }
    auto same = std::find_if(classes.begin(), classes.end(), [&](const CellClass &k) { return k.table == t; });
    if (same != classes.end()) {
      same->cells.push_back(c.name);
      continue;
    }
    classes.push_back({*out.function, names, t, {c.name}});
  }
  return classes;
}

std::string CellClasses::describe(const std::vector<CellClass> &classes) {
  std::string s;
  for (const auto &k : classes) {
    if (!s.empty()) s += "; ";
    s += k.function + " (";
    for (std::size_t i = 0; i < k.cells.size(); ++i) s += (i ? ", " : "") + k.cells[i];
    s += ")";
  }
  return s;
}

}  // namespace wulk::sta
