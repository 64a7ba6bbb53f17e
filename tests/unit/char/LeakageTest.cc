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

TEST(Leakage, InputStatesCountUpFirstInputMostSignificant) {
  auto st = inputStates({"A", "B"});
  ASSERT_EQ(st.size(), 4u);
  EXPECT_EQ(st[1].at("A"), 0);
  EXPECT_EQ(st[1].at("B"), 1);
  EXPECT_EQ(st[2].at("A"), 1);
  EXPECT_EQ(st[2].at("B"), 0);
}

}  // namespace
