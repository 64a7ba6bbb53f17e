#include <gtest/gtest.h>

#include <string>

#include "layout/CapacitanceCorrection.h"
#include "layout/NetCapacitanceCheck.h"
#include "layout/SpiceSubckt.h"
#include "util/Error.h"

namespace {

using wulk::layout::CapacitanceCorrection;
using wulk::layout::NetCapacitanceCheck;
using wulk::layout::SpiceSubckt;

const std::string kBuf = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";
const std::string kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

std::string fixture(const std::string &name) { return std::string(WULK_TESTS_DIR) + "/fixtures/layout/" + name; }

struct Cell {
  SpiceSubckt conly, raw, corrected;
};

Cell inverter() {
  Cell c{SpiceSubckt::read(fixture("clkinv.conly.spice"), kInv), SpiceSubckt::read(fixture("clkinv.rc-magic.spice"), kInv),
         {}};
  c.corrected = CapacitanceCorrection::apply(c.raw, c.conly).corrected;
  return c;
}

// The failures that name a net's total ("net X: ...").
std::vector<std::string> netFailures(const NetCapacitanceCheck &k) {
  std::vector<std::string> out;
  for (const auto &f : k.failures)
    if (f.rfind("net ", 0) == 0) out.push_back(f.substr(0, f.find(':')));
  return out;
}

std::vector<std::string> pairFailures(const NetCapacitanceCheck &k) {
  std::vector<std::string> out;
  for (const auto &f : k.failures)
    if (f.rfind("nets ", 0) == 0) out.push_back(f.substr(0, f.find(':')));
  return out;
}

double netTotal(const NetCapacitanceCheck &k, const std::string &net) {
  for (const auto &n : k.nets)
    if (n.net_a == net) return n.conly_F;
  ADD_FAILURE() << "no net " << net;
  return 0.0;
}

double pairTotal(const NetCapacitanceCheck &k, const std::string &a, const std::string &b) {
  for (const auto &n : k.pairs)
    if (n.net_a == a && n.net_b == b) return n.conly_F;
  ADD_FAILURE() << "no pair " << a << "-" << b;
  return 0.0;
}

// Adds `delta_F` to the first capacitor between a node of net Y (not Y itself) and VNB.
SpiceSubckt nudgeY(SpiceSubckt s, double delta_F) {
  for (auto &c : s.capacitors)
    if (c.node_a.rfind("Y.", 0) == 0 && c.node_b == "VNB") {
      c.farad += delta_F;
      return s;
    }
  ADD_FAILURE() << "no capacitor Y.* - VNB";
  return s;
}

TEST(NetCapacitanceCheck, WithinItsToleranceOnEachSide) {
  const double c = 0.5e-15, r = NetCapacitanceCheck::kRelTol, f = NetCapacitanceCheck::kFloor_F;
  EXPECT_TRUE(NetCapacitanceCheck::within(c, c));
  EXPECT_TRUE(NetCapacitanceCheck::within(c * (1 + 0.99 * r), c));
  EXPECT_TRUE(NetCapacitanceCheck::within(c * (1 - 0.99 * r), c));
  EXPECT_FALSE(NetCapacitanceCheck::within(c * (1 + 1.01 * r), c));
  EXPECT_FALSE(NetCapacitanceCheck::within(c * (1 - 1.01 * r), c));
  // A pair absent from the C-only extraction: the floor.
  EXPECT_TRUE(NetCapacitanceCheck::within(0.99 * f, 0.0));
  EXPECT_FALSE(NetCapacitanceCheck::within(1.01 * f, 0.0));
  EXPECT_FALSE(NetCapacitanceCheck::within(0.0, 1e-18));
}

TEST(NetCapacitanceCheck, CorrectedNetlistsPassNetByNet) {
  for (auto [cell, name] : {std::make_pair(kInv, std::string("clkinv")), std::make_pair(kBuf, std::string("clkbuf"))}) {
    auto conly = SpiceSubckt::read(fixture(name + ".conly.spice"), cell);
    auto raw = SpiceSubckt::read(fixture(name + ".rc-magic.spice"), cell);
    auto k = NetCapacitanceCheck::judge(CapacitanceCorrection::apply(raw, conly).corrected, conly);
    EXPECT_TRUE(k.pass()) << k.line();
    EXPECT_EQ(k.nets.size(), name == "clkinv" ? 7u : 8u);
    EXPECT_EQ(k.pairs.size(), conly.capacitors.size() == 21 ? 21u : 28u);
  }
}

// The uncorrected netlists as Magic writes them: every net that extresist spread counts its couplings
// twice; the buffer's internal net loses its couplings.
TEST(NetCapacitanceCheck, UncorrectedNetlistsFail) {
  Cell inv = inverter();
  auto k = NetCapacitanceCheck::judge(inv.raw, inv.conly);
  EXPECT_FALSE(k.pass());
  auto nets = netFailures(k);
  EXPECT_EQ(nets, (std::vector<std::string>{"net A", "net KAPWR", "net VGND", "net VNB", "net VPB", "net VPWR", "net Y"}));
  for (const auto &n : k.nets)
    if (n.net_a == "Y") {
      EXPECT_NEAR(n.rc_F * 1e15, 0.9518, 1e-5);
      EXPECT_NEAR(n.conly_F * 1e15, 0.50868, 1e-5);
    }

  auto bc = SpiceSubckt::read(fixture("clkbuf.conly.spice"), kBuf);
  auto br = SpiceSubckt::read(fixture("clkbuf.rc-magic.spice"), kBuf);
  auto kb = NetCapacitanceCheck::judge(br, bc);
  EXPECT_FALSE(kb.pass());
  auto pairs = pairFailures(kb);
  for (const auto &lost : {"nets A-a_75_212#", "nets KAPWR-a_75_212#", "nets VGND-a_75_212#", "nets VPB-a_75_212#",
                           "nets VPWR-a_75_212#", "nets X-a_75_212#"})
    EXPECT_NE(std::find(pairs.begin(), pairs.end(), lost), pairs.end()) << lost << " lost and not reported";
  bool saw = false;
  for (const auto &f : kb.failures)
    if (f == "nets X-a_75_212#: 0 fF (R+C) against 0.1082 fF (C-only), -100 %") saw = true;
  EXPECT_TRUE(saw) << kb.line();
}

// One net just past the tolerance, on each side: that net fails and every other net passes.
TEST(NetCapacitanceCheck, OneNetJustPastTheToleranceFailsAloneOnEachSide) {
  Cell inv = inverter();
  auto base = NetCapacitanceCheck::judge(inv.corrected, inv.conly);
  ASSERT_TRUE(base.pass()) << base.line();
  const double y = netTotal(base, "Y"), r = NetCapacitanceCheck::kRelTol;
  for (double sign : {+1.0, -1.0}) {
    auto k = NetCapacitanceCheck::judge(nudgeY(inv.corrected, sign * 1.01 * r * y), inv.conly);
    EXPECT_EQ(netFailures(k), (std::vector<std::string>{"net Y"})) << k.line();
    // VNB, the other end of the nudged capacitor, moves by less than the tolerance of its larger total.
    EXPECT_EQ(pairFailures(k), (std::vector<std::string>{"nets VNB-Y"})) << k.line();
  }
}

// One pair just past and just within the tolerance of the pair, on each side.
TEST(NetCapacitanceCheck, OnePairJustPastTheToleranceFailsAloneOnEachSide) {
  Cell inv = inverter();
  auto base = NetCapacitanceCheck::judge(inv.corrected, inv.conly);
  const double p = pairTotal(base, "VNB", "Y"), r = NetCapacitanceCheck::kRelTol;
  for (double sign : {+1.0, -1.0}) {
    auto out = NetCapacitanceCheck::judge(nudgeY(inv.corrected, sign * 1.01 * r * p), inv.conly);
    EXPECT_EQ(pairFailures(out), (std::vector<std::string>{"nets VNB-Y"})) << out.line();
    EXPECT_TRUE(netFailures(out).empty()) << out.line();
    auto in = NetCapacitanceCheck::judge(nudgeY(inv.corrected, sign * 0.99 * r * p), inv.conly);
    EXPECT_TRUE(in.pass()) << in.line();
  }
}

TEST(NetCapacitanceCheck, LineSaysPassOrEveryFailure) {
  Cell inv = inverter();
  EXPECT_EQ(NetCapacitanceCheck::judge(inv.corrected, inv.conly).line(),
            "capacitance " + kInv + ": PASS (7 nets, 21 pairs of nets within 1e-06 of the C-only extraction)");
  auto k = NetCapacitanceCheck::judge(nudgeY(inv.corrected, 1e-17), inv.conly);
  EXPECT_EQ(k.line(), "capacitance " + kInv +
                          ": FAIL net VNB: 1.13686 fF (R+C) against 1.12686 fF (C-only), +0.887 %; net Y: 0.51868 fF "
                          "(R+C) against 0.50868 fF (C-only), +1.97 %; nets VNB-Y: 0.07555 fF (R+C) against 0.06555 fF "
                          "(C-only), +15.3 %");
}

}  // namespace
