#include <gtest/gtest.h>

#include <string>

#include "layout/CapacitanceCorrection.h"
#include "layout/NetCapacitanceCheck.h"
#include "layout/ResistorMerge.h"
#include "layout/SpiceSubckt.h"
#include "util/Error.h"

namespace {

using wulk::layout::ResistorMerge;
using wulk::layout::SpiceSubckt;

const std::string kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

std::string fixture(const std::string &name) { return std::string(WULK_TESTS_DIR) + "/fixtures/layout/" + name; }

TEST(ResistorMerge, ShortsOnlyResistorsBelowTheMinimumOnEachSide) {
  auto s = SpiceSubckt::parse(".subckt c a b\nX0 a.t0 b.t0 m\nR0 a a.t0 9.99\nR1 b b.t0 10.01\nC0 a.t0 b.t0 1f\n.ends\n",
                              "c.sp", "c");
  auto m = ResistorMerge::apply(s, 10.0);
  EXPECT_EQ(m.shorted, 1);
  ASSERT_EQ(m.merged.resistors.size(), 1u);
  EXPECT_EQ(m.merged.resistors[0].name, "R1");
  EXPECT_EQ(m.merged.instances[0].nodes, (std::vector<std::string>{"a", "b.t0"}));
  EXPECT_EQ(m.merged.capacitors[0].node_a, "a");
  EXPECT_EQ(m.merged_into.at("a.t0"), "a");
}

TEST(ResistorMerge, KeepsPortsAndDropsResistorsMadeSelfLoops) {
  // R1 (6 ohm) lies in parallel with R0 (0.02 ohm): once R0 is shorted it joins Y to itself.
  auto s = SpiceSubckt::parse(
      ".subckt c Y g\nR0 Y.n1 Y 0.02\nR1 Y Y.n1 6\nR2 Y.n1 Y.t0 240\nR3 Y.n2 Y.n1 0.5\nC0 Y.n2 g 1f\n.ends\n", "c.sp", "c");
  auto m = ResistorMerge::apply(s);
  EXPECT_EQ(m.shorted, 3);
  EXPECT_EQ(m.dropped, 3);
  ASSERT_EQ(m.merged.resistors.size(), 1u);
  EXPECT_EQ(m.merged.resistors[0].node_a, "Y");
  EXPECT_EQ(m.merged.resistors[0].node_b, "Y.t0");
  EXPECT_EQ(m.merged.capacitors[0].node_a, "Y");
  auto ports = SpiceSubckt::parse(".subckt c a b\nR0 a b 1\n.ends\n", "p.sp", "c");
  try {
    ResistorMerge::apply(ports);
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "in p.sp, line 2: resistor R0 joins ports a and b");
  }
}

// On the inverter: the seven resistors of 0.02-0.83 ohm and the 6.2 ohm one in parallel go; every
// net keeps its capacitance.
TEST(ResistorMerge, InverterKeepsEveryNetsCapacitance) {
  auto conly = SpiceSubckt::read(fixture("clkinv.conly.spice"), kInv);
  auto raw = SpiceSubckt::read(fixture("clkinv.rc-magic.spice"), kInv);
  auto m = ResistorMerge::apply(wulk::layout::CapacitanceCorrection::apply(raw, conly).corrected);
  EXPECT_EQ(m.shorted, 8);
  EXPECT_EQ(m.merged.resistors.size(), raw.resistors.size() - 8);
  for (const auto &r : m.merged.resistors) EXPECT_GE(r.ohm, ResistorMerge::kMinOhm) << r.name;
  auto k = wulk::layout::NetCapacitanceCheck::judge(m.merged, conly);
  EXPECT_TRUE(k.pass()) << k.line();
}

}  // namespace
