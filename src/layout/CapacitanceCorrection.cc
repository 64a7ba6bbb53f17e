#include "layout/CapacitanceCorrection.h"

#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <utility>

#include "layout/NodeNets.h"
#include "util/Error.h"

namespace wulk::layout {

namespace {

using Pair = std::pair<std::string, std::string>;

Pair ordered(const std::string &a, const std::string &b) { return a < b ? Pair{a, b} : Pair{b, a}; }

std::string farads(double f) {
  char b[40];
  std::snprintf(b, sizeof b, "%.5g fF", f * 1e15);
  return b;
}

// Where a restored coupling of `net` attaches, with weights summing to 1: the node named after the
// net when the R+C netlist has one, else every node of the net by its share of the capacitance
// Magic gave the net's nodes (equal shares when Magic gave none).
std::vector<std::pair<std::string, double>> anchors(const NodeNets &nn, const std::map<std::string, double> &node_cap,
                                                    const std::string &net, const std::string &rc_path) {
  if (nn.hasNode(net)) return {{net, 1.0}};
  auto it = nn.nodes_of.find(net);
  if (it == nn.nodes_of.end() || it->second.empty())
    throw Error("in " + rc_path + ": net " + net + " of the C-only extraction has no node");
  double sum = 0.0;
  for (const auto &n : it->second) {
    auto c = node_cap.find(n);
    if (c != node_cap.end()) sum += c->second;
  }
  std::vector<std::pair<std::string, double>> out;
  for (const auto &n : it->second) {
    auto c = node_cap.find(n);
    double w = sum > 0.0 ? (c != node_cap.end() ? c->second : 0.0) / sum : 1.0 / it->second.size();
    if (w > 0.0) out.emplace_back(n, w);
  }
  return out;
}

}  // namespace

int CapacitanceCorrection::restoredPairs() const {
  int n = 0;
  for (const auto &p : pairs) n += p.restored ? 1 : 0;
  return n;
}

CapacitanceCorrection CapacitanceCorrection::apply(const SpiceSubckt &rc, const SpiceSubckt &conly,
                                                   const std::string &substrate) {
  NodeNets nn = NodeNets::map(rc, conly);
  std::map<Pair, double> want, have;
  std::map<Pair, int> have_count;
  for (const auto &c : conly.capacitors) {
    if (c.node_a == c.node_b)
      throw Error("in " + conly.path + ", line " + std::to_string(c.line) + ": capacitor " + c.name +
                  " has both ends on net " + c.node_a);
    want[ordered(c.node_a, c.node_b)] += c.farad;
  }
  // Each net's couplings in the C-only netlist (capacitance to nets other than the substrate).
  // Magic's ext2spice writes a capacitance below 1 aF as 0, so each coupling written as 0 may hide
  // up to kPrintedZero_F of the sum.
  std::map<std::string, double> couplings;
  std::map<std::string, int> printed_zero;
  for (const auto &c : conly.capacitors)
    if (c.node_a != substrate && c.node_b != substrate) {
      couplings[c.node_a] += c.farad;
      couplings[c.node_b] += c.farad;
      if (c.farad == 0.0) {
        printed_zero[c.node_a] += 1;
        printed_zero[c.node_b] += 1;
      }
    }
  // Pairs of a net and the substrate that the C-only netlist lacks: checked below, once summed.
  std::map<Pair, std::vector<int>> missing_substrate;
  std::map<std::string, double> node_cap;
  for (const auto &c : rc.capacitors) {
    Pair p = ordered(nn.net(c.node_a), nn.net(c.node_b));
    std::string at = "in " + rc.path + ", line " + std::to_string(c.line) + ": capacitor " + c.name + " (" +
                     c.node_a + ", " + c.node_b + ")";
    if (p.first == p.second) throw Error(at + " has both ends on net " + p.first + "; the C-only extraction has no such capacitance");
    if (!want.count(p)) {
      if (substrate.empty() || (p.first != substrate && p.second != substrate))
        throw Error(at + " lies between nets " + p.first + " and " + p.second +
                    ", between which the C-only extraction " + conly.path + " has no capacitance to scale it to");
      missing_substrate[p].push_back(c.line);
    }
    have[p] += c.farad;
    have_count[p] += 1;
    node_cap[c.node_a] += c.farad;
    node_cap[c.node_b] += c.farad;
  }

  for (const auto &[p, lines] : missing_substrate) {
    const std::string &net = p.first == substrate ? p.second : p.first;
    double c = couplings.count(net) ? couplings[net] : 0.0;
    int zeros = printed_zero.count(net) ? printed_zero[net] : 0;
    if (!(std::fabs(have[p] - c) <= kDoubleCountRel * c + zeros * kPrintedZero_F))
      throw Error("in " + rc.path + ", line " + std::to_string(lines.front()) + ": " + std::to_string(lines.size()) +
                  " capacitor(s) put " + farads(have[p]) + " between net " + net + " and the substrate " + substrate +
                  ", between which the C-only extraction " + conly.path + " has no capacitance; it is not " + net +
                  "'s couplings counted again (" + farads(c) + ", " + std::to_string(zeros) +
                  " of them written as 0), so there is nothing to scale it to");
    want[p] = 0.0;
  }

  CapacitanceCorrection r;
  r.corrected = rc;
  r.corrected.capacitors.clear();
  std::set<std::string> names;
  for (const auto &c : rc.capacitors) names.insert(c.name);
  std::map<Pair, NetPairCorrection> rec;
  for (const auto &[p, f] : want) {
    NetPairCorrection x;
    x.net_a = p.first;
    x.net_b = p.second;
    x.conly_F = f;
    x.magic_F = have.count(p) ? have[p] : 0.0;
    x.magic_capacitors = have_count.count(p) ? have_count[p] : 0;
    x.double_count_removed = missing_substrate.count(p) > 0;
    rec[p] = x;
  }
  // Scaled: every capacitor of a pair by the same factor, so extresist's spread over the nodes stays.
  for (const auto &c : rc.capacitors) {
    Pair p = ordered(nn.net(c.node_a), nn.net(c.node_b));
    NetPairCorrection &x = rec[p];
    if (!(x.magic_F > 0.0)) continue;  // all of this pair's capacitors are zero: restored below
    if (x.double_count_removed) continue;  // extresist's double count where the C-only has none
    SpiceCapacitor k = c;
    k.farad = c.farad * (x.conly_F / x.magic_F);
    r.corrected.capacitors.push_back(k);
    x.written_F += k.farad;
    x.written_capacitors += 1;
  }
  // Restored: pairs Magic lost (or wrote as zero).
  std::size_t next = rc.capacitors.size();
  auto newName = [&]() {
    std::string n;
    do n = "C" + std::to_string(next++);
    while (names.count(n));
    names.insert(n);
    return n;
  };
  for (auto &[p, x] : rec) {
    if (x.magic_F > 0.0 || x.double_count_removed) continue;
    x.restored = true;
    for (const auto &[na, wa] : anchors(nn, node_cap, p.first, rc.path))
      for (const auto &[nb, wb] : anchors(nn, node_cap, p.second, rc.path)) {
        SpiceCapacitor k;
        k.name = newName();
        k.node_a = na;
        k.node_b = nb;
        k.farad = x.conly_F * wa * wb;
        r.corrected.capacitors.push_back(k);
        x.written_F += k.farad;
        x.written_capacitors += 1;
      }
  }
  for (const auto &[p, x] : rec) r.pairs.push_back(x);
  return r;
}

}  // namespace wulk::layout
