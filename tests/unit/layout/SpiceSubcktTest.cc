#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "layout/SpiceSubckt.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using wulk::layout::SpiceSubckt;

const std::string kBuf = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";

std::string fixture(const std::string &name) { return std::string(WULK_TESTS_DIR) + "/fixtures/layout/" + name; }

std::string errorOf(const std::string &text, const std::string &cell) {
  try {
    SpiceSubckt::parse(text, "t.sp", cell);
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "no error";
}

void expectNear(double got, double want, double tol, const std::string &what) {
  EXPECT_LE(std::fabs(got - want), tol) << what << ": got " << got << ", want " << want << " +- " << tol;
}

TEST(SpiceSubckt, ReadsMagicParasiticNetlist) {
  auto s = SpiceSubckt::read(fixture("clkbuf.conly.spice"), kBuf);
  EXPECT_EQ(s.ports, (std::vector<std::string>{"A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"}));
  ASSERT_EQ(s.instances.size(), 4u);
  EXPECT_EQ(s.instances[0].name, "X0");
  EXPECT_EQ(s.instances[0].model, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_EQ(s.instances[0].nodes, (std::vector<std::string>{"KAPWR", "a_75_212#", "X", "VPB"}));
  EXPECT_EQ(s.instances[0].params.at("w"), "0.79");
  EXPECT_EQ(s.capacitors.size(), 28u);
  // Sums of the values printed in the fixture (fF), each capacitor once / on both its nets.
  expectNear(s.totalCapacitance() * 1e15, 2.2485, 5e-4, "total");
  auto byNet = s.capacitanceByNet();
  expectNear(byNet.at("A") * 1e15, 0.4081, 5e-4, "net A");
  expectNear(byNet.at("a_75_212#") * 1e15, 0.7781, 5e-4, "net a_75_212#");
  expectNear(byNet.at("VNB") * 1e15, 1.1233, 5e-4, "net VNB");
}

TEST(SpiceSubckt, DeviceOnlyNetlistHasNoCapacitors) {
  auto s = SpiceSubckt::read(fixture("clkbuf.lvs.spice"), kBuf);
  EXPECT_EQ(s.instances.size(), 4u);
  EXPECT_TRUE(s.capacitors.empty());
}

TEST(SpiceSubckt, ShortedCopyLosesAPort) {
  auto s = SpiceSubckt::read(fixture("clkbuf_shorted.lvs.spice"), kBuf);
  EXPECT_EQ(s.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "X"}));
}

TEST(SpiceSubckt, Numbers) {
  expectNear(SpiceSubckt::number("840000u", "w"), 0.84, 1e-12, "840000u");
  expectNear(SpiceSubckt::number("0.10015f", "c") * 1e15, 0.10015, 1e-12, "0.10015f");
  expectNear(SpiceSubckt::number("1e+06u", "w"), 1.0, 1e-12, "1e+06u");
  expectNear(SpiceSubckt::number("2meg", "r"), 2e6, 1e-6, "2meg");
  expectNear(SpiceSubckt::number("3mil", "l"), 3 * 25.4e-6, 1e-15, "3mil");
  expectNear(SpiceSubckt::number("5pF", "c"), 5e-12, 1e-24, "5pF");
  expectNear(SpiceSubckt::number("1.5", "x"), 1.5, 0.0, "1.5");
  EXPECT_THROW(SpiceSubckt::number("abc", "w"), wulk::Error);
  EXPECT_THROW(SpiceSubckt::number("1.5u3", "w"), wulk::Error);
  try {
    SpiceSubckt::number("x1", "in f.sp, line 4");
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "in f.sp, line 4: 'x1' is not a number");
  }
}

TEST(SpiceSubckt, ContinuationAndCommentsAndMosfet) {
  std::string text =
      "* comment\n.SUBCKT inv A Y\n+ VDD VSS\nM1 Y A VSS VSS nmos w=1u\n+ l = 0.15u\n* inner comment\n"
      "MP Y A VDD VDD pmos W=2u L=0.15u\nC1 Y VSS 1f\n.ENDS inv\n";
  auto s = SpiceSubckt::parse(text, "t.sp", "inv");
  EXPECT_EQ(s.ports, (std::vector<std::string>{"A", "Y", "VDD", "VSS"}));
  ASSERT_EQ(s.instances.size(), 2u);
  EXPECT_EQ(s.instances[0].model, "nmos");
  EXPECT_EQ(s.instances[0].params.at("l"), "0.15u");
  EXPECT_EQ(s.instances[1].params.at("w"), "2u");
  EXPECT_EQ(s.instances[1].line, 7);
  ASSERT_EQ(s.capacitors.size(), 1u);
  EXPECT_EQ(s.capacitors[0].line, 8);
}

TEST(SpiceSubckt, ErrorsNameFileLineAndSubckt) {
  EXPECT_EQ(errorOf(".subckt c a b\nX1 a b m w=1\nL1 a b 1n\n.ends\n", "c"),
            "in t.sp, line 3, inside .subckt c: card 'L1' is not read here (only X, M, R and C elements)");
  EXPECT_EQ(errorOf(".subckt c a b\nR1 a b\n.ends\n", "c"),
            "in t.sp, line 2, inside .subckt c: resistor R1 needs two nodes and a value");
  EXPECT_EQ(errorOf(".subckt c a b\nR1 a b 1x2\n.ends\n", "c"),
            "in t.sp, line 2, inside .subckt c, resistor R1: '1x2' is not a number");
  EXPECT_EQ(errorOf(".subckt c a b\nC1 a b\n.ends\n", "c"),
            "in t.sp, line 2, inside .subckt c: capacitor C1 needs two nodes and a value");
  EXPECT_EQ(errorOf(".subckt c a b\nC1 a b 1..2\n.ends\n", "c"),
            "in t.sp, line 2, inside .subckt c, capacitor C1: '1..2' is not a number");
  EXPECT_EQ(errorOf(".subckt c a b\nM1 a b a nmos\n.ends\n", "c"),
            "in t.sp, line 2, inside .subckt c: device M1 has 4 nodes and model names; expected 5");
  EXPECT_EQ(errorOf(".subckt c a b\nX1 a b m w=1 extra\n.ends\n", "c"),
            "in t.sp, line 2, inside .subckt c: 'extra' follows the parameters of X1");
  EXPECT_EQ(errorOf(".subckt c a b\nX1 a b m\n", "c"), "in t.sp, line 1: .subckt c has no .ends");
  EXPECT_EQ(errorOf(".subckt d a b\n.ends\n", "c"), "in t.sp: no .subckt c");
  EXPECT_EQ(errorOf(".subckt c a\n.ends\n.subckt c a\n.ends\n", "c"), "in t.sp: .subckt c is defined 2 times");
}

TEST(SpiceSubckt, ReadsResistors) {
  auto s = SpiceSubckt::parse(".subckt c a b\nX1 a.t0 b m w=1\nR0 a a.t0 250.06\nR1 a.t0 b 1k\n.ends\n", "t.sp", "c");
  ASSERT_EQ(s.resistors.size(), 2u);
  EXPECT_EQ(s.resistors[0].name, "R0");
  EXPECT_EQ(s.resistors[0].node_a, "a");
  EXPECT_EQ(s.resistors[0].node_b, "a.t0");
  expectNear(s.resistors[0].ohm, 250.06, 1e-12, "R0");
  expectNear(s.resistors[1].ohm, 1000.0, 1e-9, "R1");
  EXPECT_EQ(s.resistors[1].line, 4);
}

TEST(SpiceSubckt, CutKeepsTheLinesOfOneSubckt) {
  std::string text = "* head\n.subckt a p\nX1 p m\n.ends\n\n.subckt b q r\nX1 q r\n+ m\n.ends\n* tail\n";
  EXPECT_EQ(SpiceSubckt::cut(text, "k.sp", "b"), ".subckt b q r\nX1 q r\n+ m\n.ends\n");
  EXPECT_THROW(SpiceSubckt::cut(text, "k.sp", "c"), wulk::Error);
  EXPECT_THROW(SpiceSubckt::cut(".subckt b q\nX1 q m\n", "k.sp", "b"), wulk::Error);
  // A name that only begins like the cell's is another cell.
  EXPECT_THROW(SpiceSubckt::cut(".subckt bb q\n.ends\n", "k.sp", "b"), wulk::Error);
}

}  // namespace
