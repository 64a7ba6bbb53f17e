#include "layout/ResistorMerge.h"

#include <algorithm>
#include <tuple>

#include "util/Error.h"

namespace wulk::layout {

ResistorMerge ResistorMerge::apply(const SpiceSubckt &s, double min_ohm) {
  std::map<std::string, std::string> parent;
  auto find = [&](std::string n) {
    for (auto it = parent.find(n); it != parent.end() && it->second != n; it = parent.find(n)) n = it->second;
    return n;
  };
  auto isPort = [&](const std::string &n) { return std::find(s.ports.begin(), s.ports.end(), n) != s.ports.end(); };
  auto rank = [&](const std::string &n) {
    return std::make_tuple(isPort(n) ? 0 : n.find('.') == std::string::npos ? 1 : 2, n);
  };
  ResistorMerge r;
  for (const auto &x : s.resistors) {
    if (!(x.ohm < min_ohm)) continue;
    ++r.shorted;
    std::string a = find(x.node_a), b = find(x.node_b);
    if (a == b) continue;
    if (isPort(a) && isPort(b))
      throw Error("in " + s.path + ", line " + std::to_string(x.line) + ": resistor " + x.name + " joins ports " +
                  a + " and " + b);
    if (rank(b) < rank(a)) std::swap(a, b);
    parent[b] = a;
  }
  r.merged = s;
  for (auto &d : r.merged.instances)
    for (auto &n : d.nodes) n = find(n);
  r.merged.resistors.clear();
  for (auto x : s.resistors) {
    x.node_a = find(x.node_a);
    x.node_b = find(x.node_b);
    if (x.ohm < min_ohm || x.node_a == x.node_b) {
      ++r.dropped;
      continue;
    }
    r.merged.resistors.push_back(x);
  }
  for (auto &c : r.merged.capacitors) {
    c.node_a = find(c.node_a);
    c.node_b = find(c.node_b);
    if (c.node_a == c.node_b)
      throw Error("in " + s.path + ", line " + std::to_string(c.line) + ": capacitor " + c.name +
                  " would join node " + c.node_a + " to itself once resistors below " + std::to_string(min_ohm) +
                  " ohm are shorted");
  }
  for (const auto &[n, p] : parent) r.merged_into[n] = find(n);
  return r;
}

}  // namespace wulk::layout
