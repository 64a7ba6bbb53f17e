#include "layout/NodeNets.h"

#include <algorithm>
#include <cctype>

#include "util/Error.h"

namespace wulk::layout {

namespace {

// "Y.t12" -> "Y", "a_75_212.n0" -> "a_75_212"; "" when the node has no such suffix.
std::string extresistBase(const std::string &node) {
  auto dot = node.rfind('.');
  if (dot == std::string::npos || dot == 0 || dot + 2 > node.size()) return "";
  char k = node[dot + 1];
  if (k != 't' && k != 'n') return "";
  if (dot + 2 == node.size()) return "";
  for (std::size_t i = dot + 2; i < node.size(); ++i)
    if (!std::isdigit(static_cast<unsigned char>(node[i]))) return "";
  return node.substr(0, dot);
}

}  // namespace

std::set<std::string> NodeNets::netsOf(const SpiceSubckt &s) {
  std::set<std::string> n(s.ports.begin(), s.ports.end());
  for (const auto &i : s.instances) n.insert(i.nodes.begin(), i.nodes.end());
  for (const auto &r : s.resistors) n.insert({r.node_a, r.node_b});
  for (const auto &c : s.capacitors) n.insert({c.node_a, c.node_b});
  return n;
}

NodeNets NodeNets::map(const SpiceSubckt &rc, const SpiceSubckt &conly) {
  if (rc.ports != conly.ports)
    throw Error("in " + rc.path + ", line " + std::to_string(rc.line) + ": port list differs from the one in " +
                conly.path);
  NodeNets m;
  m.nets = netsOf(conly);
  auto add = [&](const std::string &node, int line, const std::string &element) {
    if (m.net_of.count(node)) return;
    std::string net;
    if (m.nets.count(node)) {
      net = node;
    } else {
      std::string base = extresistBase(node);
      if (!base.empty() && m.nets.count(base))
        net = base;
      else if (!base.empty() && m.nets.count(base + "#"))
        net = base + "#";
    }
    if (net.empty())
      throw Error("in " + rc.path + ", line " + std::to_string(line) + ": node " + node + " of " + element +
                  " belongs to no net of " + conly.path);
    m.net_of[node] = net;
    m.nodes_of[net].push_back(node);
  };
  for (const auto &p : rc.ports) add(p, rc.line, ".subckt " + rc.name);
  for (const auto &i : rc.instances)
    for (const auto &n : i.nodes) add(n, i.line, i.name);
  for (const auto &r : rc.resistors) {
    add(r.node_a, r.line, r.name);
    add(r.node_b, r.line, r.name);
  }
  for (const auto &c : rc.capacitors) {
    add(c.node_a, c.line, c.name);
    add(c.node_b, c.line, c.name);
  }
  for (auto &[net, nodes] : m.nodes_of) std::sort(nodes.begin(), nodes.end());
  return m;
}

const std::string &NodeNets::net(const std::string &node) const {
  auto it = net_of.find(node);
  if (it == net_of.end()) throw Error("node " + node + " is not a node of the R+C netlist");
  return it->second;
}

}  // namespace wulk::layout
