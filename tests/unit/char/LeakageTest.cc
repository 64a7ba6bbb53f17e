#include <gtest/gtest.h>

#include "TestCells.h"
#include "char/IndependentCheck.h"
#include "char/Leakage.h"
#include "util/Error.h"

namespace {

using namespace wulk::characterisation;

TEST(Leakage, SignConventionAndPowerPerPgPinOnResistors) {
  // rc_inv: KAPWR feeds 1.8 V / 1 Meg plus 1 uS * v(A) to VGND; VPB feeds 1.8 V / 2 Meg to VNB.
  auto r = characteriseLeakage(test::rcSetup("leak_rc"), test::rcCell("rc_inv", "(!A)"));
  ASSERT_EQ(r.states.size(), 2u);
  const auto &low = r.states[0], &high = r.states[1];
  EXPECT_EQ(low.when, "!A");
  EXPECT_EQ(high.when, "A");
  // ngspice: a source feeding the circuit has a negative branch current; power -V*i is positive.
  EXPECT_NEAR(low.pg_pin_current_A.at("KAPWR"), -1.8e-6, 1e-15);
  EXPECT_NEAR(high.pg_pin_current_A.at("KAPWR"), -3.6e-6, 1e-15);
  EXPECT_NEAR(low.pg_pin_current_A.at("VGND"), 1.8e-6, 1e-15);
  EXPECT_NEAR(low.pg_pin_power_W.at("KAPWR"), 3.24e-6, 1e-15);
  EXPECT_NEAR(high.pg_pin_power_W.at("KAPWR"), 6.48e-6, 1e-15);
  EXPECT_NEAR(low.pg_pin_power_W.at("VPB"), 1.62e-6, 1e-15);
  EXPECT_NEAR(low.pg_pin_power_W.at("VGND"), 0.0, 1e-18);
  EXPECT_NEAR(low.pg_pin_power_W.at("VPWR"), 0.0, 1e-18);
  EXPECT_NEAR(low.total_W, 4.86e-6, 1e-15);
  EXPECT_NEAR(high.total_W, 8.10e-6, 1e-15);
  EXPECT_LT(low.total_W, high.total_W) << "states swapped";
  EXPECT_NEAR(low.kcl_sum_A, 0.0, 1e-15);
  EXPECT_NEAR(high.kcl_sum_A, 0.0, 1e-15);
}

TEST(Leakage, InputSourcePowerIsReportedApartFromTheTotal) {
  auto r = characteriseLeakage(test::rcSetup("leak_in"), test::rcCell("rc_leaky_in", "(!A)"));
  ASSERT_EQ(r.states.size(), 2u);
  EXPECT_NEAR(r.states[0].input_power_W, 0.0, 1e-18);
  EXPECT_NEAR(r.states[1].input_power_W, 3.24e-6, 1e-15);
  EXPECT_NEAR(r.states[1].input_current_A.at("A"), -1.8e-6, 1e-15);
  EXPECT_NEAR(r.states[1].total_W, 3.24e-6, 1e-15) << "total holds the pg_pin sources only";
  EXPECT_NEAR(r.states[1].kcl_sum_A, 0.0, 1e-15);
}

TEST(Leakage, IndependentOpDeckGivesTheSameCurrents) {
  auto s = test::rcSetup("leak_indep");
  auto cell = test::rcCell("rc_inv", "(!A)");
  auto a = characteriseLeakage(s, cell);
  for (const auto &st : a.states) {
    auto b = independentLeakage(test::rcIndependentSetup("leak", "rc_inv"), test::rcCellsPath(), st.inputs);
    EXPECT_EQ(b.when, st.when);
    for (const auto &kv : st.pg_pin_current_A)
      EXPECT_NEAR(b.current_A.at(kv.first), kv.second, 1e-15) << st.when << " " << kv.first;
    EXPECT_NEAR(b.total_W, st.total_W, 1e-15) << st.when;
  }
}

TEST(Leakage, MissingSupplyVoltageIsAnError) {
  auto s = test::rcSetup("leak_nosupply");
  s.supply_V.erase("VPB");
  try {
    characteriseLeakage(s, test::rcCell("rc_inv", "(!A)"));
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "leakage of rc_inv: no supply voltage for pg_pin VPB");
  }
}

TEST(Leakage, ResistorsInsideOneNetAreShortedForTheOperatingPoint) {
  // Pieces of nets as Magic's extresist writes them; RB joins two nets and stays.
  const std::string in =
      "* cell\n"
      ".subckt c1 A VPWR Y\n"
      "X0 Y.t0 A.t1 mid.t0 VPWR.t1 pfet w=1\n"
      "X1 mid.t1 A.t0\n"
      "+ VPWR.t0 VPWR.t2 pfet l=0.15\n"
      "R0 A A.t0 120.5\n"
      "R1 A.t0 A.t1 80\n"
      "r2 MID.T0 mid.t1 41.37\n"
      "R3 VPWR VPWR.t0 25\n"
      "R4 VPWR.t0 VPWR.t1 30\n"
      "R5 VPWR.t1 VPWR.t2 35\n"
      "RB Y.t0 VPWR.t2 1meg\n"
      "C0 mid.t0 mid.t1 0.01f\n"
      "C1 A.t1 Y.t0 0.02f\n"
      ".ends\n";
  int shorted = -1;
  std::string out = shortNetResistors(in, "c1.spice", shorted);
  EXPECT_EQ(shorted, 6);
  EXPECT_EQ(out,
            "* cell\n"
            ".subckt c1 A VPWR Y\n"
            "X0 Y.t0 A mid.t0 VPWR pfet w=1\n"
            "X1 mid.t0 A\n"
            "+ VPWR VPWR pfet l=0.15\n"
            "RB Y.t0 VPWR 1meg\n"
            "C1 A Y.t0 0.02f\n"
            ".ends\n");
}

TEST(Leakage, PiecesOfOneNetNotJoinedByAResistorStayApart) {
  const std::string in =
      ".subckt c2 A Y\n"
      "R0 n.t0 n.t1 10\n"
      "R1 n.t2 n.t3 10\n"
      "X0 n.t1 A n.t3 Y dev\n"
      ".ends\n";
  int shorted = 0;
  EXPECT_EQ(shortNetResistors(in, "c2.spice", shorted), ".subckt c2 A Y\nX0 n.t0 A n.t2 Y dev\n.ends\n");
  EXPECT_EQ(shorted, 2);
}

TEST(Leakage, ResistorsBetweenNetsAndTheStandInCellsAreKept) {
  const std::string in = ".subckt c3 A Y\nR1 yi Y 10k\nRKG A Y.t0 1meg\nR2 Y.x Y.t0 5\nR3 Y Y.t 5\n.ends\n";
  int shorted = -1;
  EXPECT_EQ(shortNetResistors(in, "c3.spice", shorted), in);
  EXPECT_EQ(shorted, 0);
}

TEST(Leakage, ResistorWithOneNodeIsAnErrorNamingFileAndLine) {
  int shorted = 0;
  try {
    shortNetResistors("* c\n.subckt c4 A\nR7 A\n.ends\n", "c4.spice", shorted);
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "in c4.spice, line 3: resistor R7 has fewer than two nodes");
  }
}

TEST(Leakage, InputStatesCountUpFirstInputMostSignificant) {
  auto st = inputStates({"A", "B"});
  ASSERT_EQ(st.size(), 4u);
  EXPECT_EQ(st[1].at("A"), 0);
  EXPECT_EQ(st[1].at("B"), 1);
  EXPECT_EQ(st[2].at("A"), 1);
  EXPECT_EQ(st[2].at("B"), 0);
}

}  // namespace
