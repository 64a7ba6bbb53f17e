#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <string>

#include "layout/CapacitanceCorrection.h"
#include "layout/SpiceSubckt.h"
#include "util/Error.h"

namespace {

using wulk::layout::CapacitanceCorrection;
using wulk::layout::SpiceSubckt;

const std::string kBuf = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";
const std::string kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

std::string fixture(const std::string &name) { return std::string(WULK_TESTS_DIR) + "/fixtures/layout/" + name; }

std::string errorOf(const SpiceSubckt &rc, const SpiceSubckt &c) {
  try {
    CapacitanceCorrection::apply(rc, c);
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "no error";
}

TEST(CapacitanceCorrection, InverterScalesTheSubstrateShareAndKeepsCouplings) {
  auto conly = SpiceSubckt::read(fixture("clkinv.conly.spice"), kInv);
  auto raw = SpiceSubckt::read(fixture("clkinv.rc-magic.spice"), kInv);
  auto k = CapacitanceCorrection::apply(raw, conly);
  EXPECT_EQ(k.restoredPairs(), 0);
  EXPECT_EQ(k.pairs.size(), 21u);
  EXPECT_EQ(k.corrected.capacitors.size(), raw.capacitors.size());
  EXPECT_EQ(k.corrected.resistors.size(), raw.resistors.size());
  EXPECT_EQ(k.corrected.instances.size(), raw.instances.size());
  for (const auto &p : k.pairs) {
    EXPECT_NEAR(p.written_F, p.conly_F, 1e-9 * p.conly_F) << p.net_a << "-" << p.net_b;
    if (p.net_a == "VNB" && p.net_b == "Y") {
      // extresist put Y's whole 0.509 fF (couplings included) on the substrate.
      EXPECT_NEAR(p.magic_F * 1e15, 0.50867, 1e-5);
      EXPECT_NEAR(p.conly_F * 1e15, 0.06555, 1e-5);
      EXPECT_EQ(p.magic_capacitors, 6);
      EXPECT_EQ(p.written_capacitors, 6);
    }
    if (p.net_a == "A" && p.net_b == "Y") {
      EXPECT_DOUBLE_EQ(p.magic_F, p.conly_F);
    }
  }
}

TEST(CapacitanceCorrection, BufferRestoresTheCouplingsOfItsInternalNet) {
  auto conly = SpiceSubckt::read(fixture("clkbuf.conly.spice"), kBuf);
  auto raw = SpiceSubckt::read(fixture("clkbuf.rc-magic.spice"), kBuf);
  auto k = CapacitanceCorrection::apply(raw, conly);
  EXPECT_EQ(k.restoredPairs(), 6);
  for (const auto &p : k.pairs) {
    EXPECT_NEAR(p.written_F, p.conly_F, 1e-9 * p.conly_F) << p.net_a << "-" << p.net_b;
    EXPECT_EQ(p.restored, p.net_b == "a_75_212#" && p.net_a != "VNB") << p.net_a << "-" << p.net_b;
  }
  // A restored coupling of the internal net (no node of its own name) is spread over its six nodes,
  // at the other net's own node (X), in proportion to what extresist gave each node.
  std::map<std::string, double> toX;
  for (const auto &c : k.corrected.capacitors) {
    if (c.node_a == "X" && c.node_b.rfind("a_75_212.", 0) == 0) toX[c.node_b] += c.farad;
    if (c.node_b == "X" && c.node_a.rfind("a_75_212.", 0) == 0) toX[c.node_a] += c.farad;
  }
  EXPECT_EQ(toX.size(), 6u);
  double sum = 0.0;
  for (const auto &[n, f] : toX) sum += f;
  EXPECT_NEAR(sum * 1e15, 0.1082, 1e-9);
  // a_75_212.n1 holds 0.25587 of the internal net's 0.60597 fF in Magic's netlist.
  EXPECT_NEAR(toX.at("a_75_212.n1") / sum, 0.25587 / 0.60597, 1e-6);
}

TEST(CapacitanceCorrection, RestoredCouplingSpreadsByEachNodesShare) {
  auto c = SpiceSubckt::parse(".subckt c a g\nC0 n# g 2f\nC1 n# a 0.4f\nC2 a g 1f\n.ends\n", "c.sp", "c");
  auto rc = SpiceSubckt::parse(
      ".subckt c a g\nR0 n.t0 n.t1 10\nC0 n.t0 g 1f\nC1 n.t1 g 3f\nC2 a g 1f\n.ends\n", "rc.sp", "c");
  auto k = CapacitanceCorrection::apply(rc, c);
  EXPECT_EQ(k.restoredPairs(), 1);
  std::map<std::string, double> f;
  for (const auto &x : k.corrected.capacitors)
    f[std::min(x.node_a, x.node_b) + "-" + std::max(x.node_a, x.node_b)] = x.farad * 1e15;
  EXPECT_NEAR(f.at("g-n.t0"), 0.5, 1e-12);
  EXPECT_NEAR(f.at("g-n.t1"), 1.5, 1e-12);
  EXPECT_NEAR(f.at("a-g"), 1.0, 1e-12);
  EXPECT_NEAR(f.at("a-n.t0"), 0.1, 1e-12);
  EXPECT_NEAR(f.at("a-n.t1"), 0.3, 1e-12);
  // New capacitors take names not used before.
  EXPECT_EQ(k.corrected.capacitors[3].name, "C3");
  EXPECT_EQ(k.corrected.capacitors[4].name, "C4");
}

TEST(CapacitanceCorrection, CapacitanceWithNothingToScaleToIsAnError) {
  auto c = SpiceSubckt::parse(".subckt c a g\nC0 a g 1f\n.ends\n", "c.sp", "c");
  auto rc = SpiceSubckt::parse(".subckt c a g b\nC0 a g 1f\n.ends\n", "rc.sp", "c");
  auto between = SpiceSubckt::parse(".subckt c a g\nR0 a a.t0 1\nR1 g g.t0 1\nC0 a g 1f\nC1 a.t0 a 1f\n.ends\n",
                                    "rc.sp", "c");
  EXPECT_EQ(errorOf(between, c),
            "in rc.sp, line 5: capacitor C1 (a.t0, a) has both ends on net a; the C-only extraction has no such "
            "capacitance");
  auto c2 = SpiceSubckt::parse(".subckt c a g\nC0 a g 1f\nX0 a g b m\n.ends\n", "c.sp", "c");
  auto extra = SpiceSubckt::parse(".subckt c a g\nX0 a g b m\nC0 a g 1f\nC1 b g 1f\n.ends\n", "rc.sp", "c");
  EXPECT_EQ(errorOf(extra, c2),
            "in rc.sp, line 4: capacitor C1 (b, g) lies between nets b and g, between which the C-only extraction "
            "c.sp has no capacitance to scale it to");
  EXPECT_EQ(errorOf(rc, c), "in rc.sp, line 1: port list differs from the one in c.sp");
}

TEST(CapacitanceCorrection, SubstrateDoubleCountOfANetWithoutSubstrateCapacitanceIsRemoved) {
  // Net n has couplings 2 fF (to g) and 0.4 fF (to a) and no substrate capacitance in the C-only
  // netlist (a p-diffusion node inside the well); extresist put its whole 2.4 fF on substrate s.
  auto c = SpiceSubckt::parse(".subckt c a g s\nC0 n# g 2f\nC1 n# a 0.4f\nC2 a s 1f\n.ends\n", "c.sp", "c");
  auto rc = SpiceSubckt::parse(".subckt c a g s\nR0 n.t0 n.t1 10\nC0 n.t0 s 1.2f\nC1 n.t1 s 1.2f\nC2 a s 1f\n.ends\n",
                               "rc.sp", "c");
  auto k = CapacitanceCorrection::apply(rc, c, "s");
  for (const auto &x : k.corrected.capacitors) EXPECT_FALSE(x.node_b == "s" && x.node_a.rfind("n.", 0) == 0) << x.name;
  bool seen = false;
  for (const auto &p : k.pairs)
    if (p.net_a == "n#" && p.net_b == "s") {
      seen = true;
      EXPECT_TRUE(p.double_count_removed);
      EXPECT_EQ(p.conly_F, 0.0);
      EXPECT_NEAR(p.magic_F * 1e15, 2.4, 1e-12);
      EXPECT_EQ(p.written_F, 0.0);
    }
  EXPECT_TRUE(seen);
  EXPECT_EQ(k.restoredPairs(), 2);  // n#-g and n#-a
  // Without the substrate's name the capacitance has nothing to scale to.
  EXPECT_NE(errorOf(rc, c).find("line 3: capacitor C0 (n.t0, s) lies between nets n# and s"), std::string::npos)
      << errorOf(rc, c);
  // Just past the agreement on each side: not the double count, an error.
  for (const char *v : {"1.2025f", "1.1975f"}) {
    auto off = SpiceSubckt::parse(std::string(".subckt c a g s\nR0 n.t0 n.t1 10\nC0 n.t0 s 1.2f\nC1 n.t1 s ") + v +
                                      "\nC2 a s 1f\n.ends\n",
                                  "rc.sp", "c");
    try {
      CapacitanceCorrection::apply(off, c, "s");
      ADD_FAILURE() << v << ": no error";
    } catch (const wulk::Error &e) {
      EXPECT_NE(std::string(e.what()).find("it is not n#'s couplings counted again (2.4 fF, 0 of them written as 0)"),
                std::string::npos)
          << e.what();
    }
  }
  // Inside the agreement on each side: removed.
  for (const char *v : {"1.2023f", "1.1977f"}) {
    auto in = SpiceSubckt::parse(std::string(".subckt c a g s\nR0 n.t0 n.t1 10\nC0 n.t0 s 1.2f\nC1 n.t1 s ") + v +
                                     "\nC2 a s 1f\n.ends\n",
                                 "rc.sp", "c");
    EXPECT_NO_THROW(CapacitanceCorrection::apply(in, c, "s")) << v;
  }
  // A coupling the C-only netlist writes as 0 (Magic: below 1 aF) may hide up to 1 aF of the sum:
  // 2.4 fF + 1 aF + 1e-3 of 2.4 fF allowed, just past it not.
  auto c0 = SpiceSubckt::parse(".subckt c a g s\nC0 n# g 2f\nC1 n# a 0.4f\nC2 a s 1f\nC3 n# s2 0\n.ends\n", "c.sp", "c");
  for (auto [v, ok] : std::vector<std::pair<const char *, bool>>{{"1.2033f", true}, {"1.2035f", false}}) {
    auto x = SpiceSubckt::parse(std::string(".subckt c a g s\nR0 n.t0 n.t1 10\nC0 n.t0 s 1.2f\nC1 n.t1 s ") + v +
                                    "\nC2 a s 1f\nC3 n.t0 s2 0\n.ends\n",
                                "rc.sp", "c");
    bool threw = false;
    try {
      CapacitanceCorrection::apply(x, c0, "s");
    } catch (const wulk::Error &e) {
      threw = true;
      EXPECT_NE(std::string(e.what()).find("1 of them written as 0"), std::string::npos) << e.what();
    }
    EXPECT_EQ(threw, !ok) << v;
  }
  // A pair of two other nets that the C-only netlist lacks stays an error with the substrate named.
  auto other = SpiceSubckt::parse(".subckt c a g s\nR0 n.t0 n.t1 10\nC0 n.t0 s 1.2f\nC1 n.t1 s 1.2f\nC2 a s 1f\nC3 a g 1f\n.ends\n",
                                  "rc.sp", "c");
  try {
    CapacitanceCorrection::apply(other, c, "s");
    ADD_FAILURE() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_NE(std::string(e.what()).find("line 6: capacitor C3 (a, g) lies between nets a and g"), std::string::npos)
        << e.what();
  }
}

}  // namespace
