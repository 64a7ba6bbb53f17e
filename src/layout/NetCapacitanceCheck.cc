#include "layout/NetCapacitanceCheck.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

#include "layout/NodeNets.h"

namespace wulk::layout {

namespace {

std::string figure(const CapacitanceFigure &f) {
  char b[200];
  std::string what = f.net_b.empty() ? "net " + f.net_a : "nets " + f.net_a + "-" + f.net_b;
  if (f.conly_F != 0.0)
    std::snprintf(b, sizeof b, ": %.6g fF (R+C) against %.6g fF (C-only), %+.3g %%", f.rc_F * 1e15, f.conly_F * 1e15,
                  100.0 * (f.rc_F - f.conly_F) / f.conly_F);
  else
    std::snprintf(b, sizeof b, ": %.6g fF (R+C) against none (C-only)", f.rc_F * 1e15);
  return what + b;
}

}  // namespace

bool NetCapacitanceCheck::within(double rc_F, double conly_F) {
  return std::fabs(rc_F - conly_F) <= std::max(kRelTol * std::fabs(conly_F), kFloor_F);
}

NetCapacitanceCheck NetCapacitanceCheck::judge(const SpiceSubckt &rc, const SpiceSubckt &conly) {
  NodeNets nn = NodeNets::map(rc, conly);
  NetCapacitanceCheck k;
  k.cell = conly.name;
  std::map<std::string, double> net_c, net_r;
  std::map<std::pair<std::string, std::string>, double> pair_c, pair_r;
  auto ordered = [](const std::string &a, const std::string &b) { return a < b ? std::make_pair(a, b) : std::make_pair(b, a); };
  for (const auto &c : conly.capacitors) {
    net_c[c.node_a] += c.farad;
    net_c[c.node_b] += c.farad;
    pair_c[ordered(c.node_a, c.node_b)] += c.farad;
  }
  for (const auto &c : rc.capacitors) {
    const std::string &a = nn.net(c.node_a), &b = nn.net(c.node_b);
    net_r[a] += c.farad;
    net_r[b] += c.farad;
    pair_r[ordered(a, b)] += c.farad;
  }
  std::set<std::string> nets;
  for (const auto &[n, v] : net_c) nets.insert(n);
  for (const auto &[n, v] : net_r) nets.insert(n);
  for (const auto &n : nets) {
    CapacitanceFigure f;
    f.net_a = n;
    f.conly_F = net_c.count(n) ? net_c[n] : 0.0;
    f.rc_F = net_r.count(n) ? net_r[n] : 0.0;
    k.nets.push_back(f);
    if (!within(f.rc_F, f.conly_F)) k.failures.push_back(figure(f));
  }
  std::set<std::pair<std::string, std::string>> pairs;
  for (const auto &[p, v] : pair_c) pairs.insert(p);
  for (const auto &[p, v] : pair_r) pairs.insert(p);
  for (const auto &p : pairs) {
    CapacitanceFigure f;
    f.net_a = p.first;
    f.net_b = p.second;
    f.conly_F = pair_c.count(p) ? pair_c[p] : 0.0;
    f.rc_F = pair_r.count(p) ? pair_r[p] : 0.0;
    k.pairs.push_back(f);
    if (!within(f.rc_F, f.conly_F)) k.failures.push_back(figure(f));
  }
  return k;
}

std::string NetCapacitanceCheck::line() const {
  if (pass()) {
    char b[160];
    std::snprintf(b, sizeof b, "PASS (%zu nets, %zu pairs of nets within %g of the C-only extraction)", nets.size(),
                  pairs.size(), kRelTol);
    return "capacitance " + cell + ": " + b;
  }
  std::string s = "capacitance " + cell + ": FAIL ";
  for (std::size_t i = 0; i < failures.size(); ++i) s += (i ? "; " : "") + failures[i];
  return s;
}

}  // namespace wulk::layout
