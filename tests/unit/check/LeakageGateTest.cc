#include <gtest/gtest.h>

#include <algorithm>
#include <limits>
#include <vector>

#include "GateReport.h"
#include "check/LeakageGate.h"
#include "check/Spec.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using wulk::check::LeakageGate;
using wulk::check::test::lineWith;
using wulk::check::test::report;

constexpr double kBound = 0.01;  // nW
constexpr double kFloor = 2e-7;  // nW (2e-16 W, limits.self_check_floor_power_W)
const LeakageGate::Limits kLimits{kBound, kFloor};
const std::string kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

std::vector<LeakageGate::PgPinEntry> pgPins(double err_kapwr_A = 0.0) {
  return {{kInv, "A", "KAPWR", 0.025 + err_kapwr_A, 0.025},
          {kInv, "A", "VGND", -0.0004, -0.0004},
          {kInv, "!A", "KAPWR", 0.02, 0.02},
          {kInv, "!A", "VGND", 0.00003, 0.00003}};
}

std::vector<LeakageGate::StateEntry> states(double err_not_A = 0.0) {
  return {{kInv, "A", 0.0246, 0.0245987}, {kInv, "!A", 0.0200364 + err_not_A, 0.0200364}};
}

TEST(LeakageGate, PgPinEntryJustPastFailsBothSides) {
  for (double err : {0.01001, -0.01001}) {
    auto r = LeakageGate::run(pgPins(err), states(), kLimits);
    EXPECT_FALSE(r.pass) << "KAPWR in state A off by " << err << " nW, bound 0.01 nW\n" << report(r);
    ASSERT_EQ(r.misses.size(), 1u) << report(r);
    EXPECT_EQ(r.misses[0].name, "leakage " + kInv + " when \"A\" pg_pin KAPWR");
    // The miss leaves that state out, not the cell.
    ASSERT_TRUE(r.misses[0].subject);
    EXPECT_EQ(r.misses[0].subject->cell, kInv);
    EXPECT_EQ(r.misses[0].subject->state, "A");
    EXPECT_TRUE(r.misses[0].subject->leakageState());
    EXPECT_FALSE(r.misses[0].subject->wholeCell());
  }
}

// A four-state cell (an isolation cell's states, made-up values in nW): one state's total, or one
// pg_pin of one state, just past the bound on either side while the other fifteen items pass.
TEST(LeakageGate, FourStateCellOneItemPastTheBoundOnEitherSide) {
  const std::string iso = "sky130_fd_sc_hd__lpflow_inputiso0p_1";
  const std::vector<std::string> when{"!SLEEP&!A", "!SLEEP&A", "SLEEP&!A", "SLEEP&A"};
  auto pg = [&](const std::string &bad_state, const std::string &bad_pin, double err) {
    std::vector<LeakageGate::PgPinEntry> v;
    double k = 0.0;
    for (const auto &w : when)
      for (const char *p : {"VPWR", "VPB", "VGND", "VNB"}) {
        k += 0.001;
        double e = (w == bad_state && p == bad_pin) ? err : 0.0;
        v.push_back({iso, w, p, k + e, k});
      }
    return v;
  };
  auto st = [&](const std::string &bad_state, double err) {
    std::vector<LeakageGate::StateEntry> v;
    double k = 0.0;
    for (const auto &w : when) {
      k += 0.02;   // well above the bound, so a total lowered by it stays above zero
      v.push_back({iso, w, k + (w == bad_state ? err : 0.0), k});
    }
    return v;
  };
  for (double err : {0.01001, -0.01001}) {
    auto a = LeakageGate::run(pg("SLEEP&!A", "VPB", err), st("", 0.0), kLimits);
    EXPECT_FALSE(a.pass) << report(a);
    ASSERT_EQ(a.misses.size(), 1u) << report(a);
    EXPECT_EQ(a.misses[0].subject->state, "SLEEP&!A");
    auto b = LeakageGate::run(pg("", "", 0.0), st("!SLEEP&A", err), kLimits);
    EXPECT_FALSE(b.pass) << report(b);
    ASSERT_EQ(b.misses.size(), 1u) << report(b);
    EXPECT_EQ(b.misses[0].name, "leakage " + iso + " when \"!SLEEP&A\" total");
    EXPECT_EQ(b.misses[0].subject->state, "!SLEEP&A");
  }
  for (double err : {0.00999, -0.00999}) {
    EXPECT_TRUE(LeakageGate::run(pg("SLEEP&!A", "VPB", err), st("", 0.0), kLimits).pass) << err;
    EXPECT_TRUE(LeakageGate::run(pg("", "", 0.0), st("!SLEEP&A", err), kLimits).pass) << err;
  }
}

TEST(LeakageGate, PgPinEntryJustInsidePassesBothSides) {
  for (double err : {0.00999, -0.00999}) {
    auto r = LeakageGate::run(pgPins(err), states(), kLimits);
    EXPECT_TRUE(r.pass) << "KAPWR in state A off by " << err << " nW, bound 0.01 nW\n" << report(r);
  }
}

TEST(LeakageGate, StateTotalJustPastFailsBothSides) {
  for (double err : {0.01001, -0.01001}) {
    auto r = LeakageGate::run(pgPins(), states(err), kLimits);
    EXPECT_FALSE(r.pass) << "total of state !A off by " << err << " nW\n" << report(r);
    ASSERT_EQ(r.misses.size(), 1u) << report(r);
    EXPECT_EQ(r.misses[0].name, "leakage " + kInv + " when \"!A\" total");
  }
  for (double err : {0.00999, -0.00999}) {
    auto r = LeakageGate::run(pgPins(), states(err), kLimits);
    EXPECT_TRUE(r.pass) << "total of state !A off by " << err << " nW\n" << report(r);
  }
}

TEST(LeakageGate, ReportLinesGiveBothValuesAndError) {
  auto r = LeakageGate::run(pgPins(0.02), states(), kLimits);
  EXPECT_EQ(lineWith(r, "FAIL "),
            "FAIL " + kInv + " when \"A\" pg_pin KAPWR: ours 0.045 nW, reference 0.025 nW, error +0.020000 nW, "
                             "bound 0.01 nW");
  EXPECT_EQ(r.lines.back(), "GATE leakage: FAIL (5 of 6 entries within 0.01 nW)");
}

TEST(LeakageGate, WorstOfEachListBothOrders) {
  auto p = pgPins();
  p[1].ours_nW += 0.003;
  p[3].ours_nW -= 0.005;
  auto s = states();
  s[0].ours_nW += 0.004;
  for (int pass = 0; pass < 2; ++pass) {
    auto r = LeakageGate::run(p, s, kLimits);
    EXPECT_TRUE(r.pass) << report(r);
    EXPECT_EQ(lineWith(r, "worst pg_pin entry:"),
              "worst pg_pin entry: " + kInv + " when \"!A\" pg_pin VGND, error -0.005000 nW")
        << report(r);
    EXPECT_EQ(lineWith(r, "worst state total:"), "worst state total: " + kInv + " when \"A\", error +0.004001 nW")
        << report(r);
    std::reverse(p.begin(), p.end());
    std::reverse(s.begin(), s.end());
  }
}

TEST(LeakageGate, HistogramCountsEveryEntryInUnitsOfTheBound) {
  auto p = pgPins(0.015);  // +1.5 x bound
  auto s = states(-0.003);  // -0.3 x bound
  auto r = LeakageGate::run(p, s, kLimits);
  EXPECT_NE(lineWith(r, "error histogram"), "") << report(r);
  EXPECT_NE(lineWith(r, "(1, 2]").find("| # 1"), std::string::npos) << report(r);
  EXPECT_NE(lineWith(r, "[-0.5, -0.25)").find("| # 1"), std::string::npos) << report(r);
  // The other four entries (three pg_pins at 0 and the total of state A at +0.0000013 nW) fall in the
  // first bin above zero.
  EXPECT_NE(lineWith(r, "[0, 0.25]").find("| #### 4"), std::string::npos) << report(r);
  EXPECT_NE(lineWith(r, "[-0.25, 0)").find("|  0"), std::string::npos) << report(r);
}

TEST(LeakageGate, GarbledInputIsAnError) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(LeakageGate::run({}, states(), kLimits), wulk::Error);
  EXPECT_THROW(LeakageGate::run(pgPins(), {}, kLimits), wulk::Error);
  EXPECT_THROW(LeakageGate::run(pgPins(nan), states(), kLimits), wulk::Error);
  EXPECT_THROW(LeakageGate::run(pgPins(), states(nan), kLimits), wulk::Error);
  auto dup = pgPins();
  dup.push_back(dup[0]);
  EXPECT_THROW(LeakageGate::run(dup, states(), kLimits), wulk::Error);
  auto unnamed = pgPins();
  unnamed[2].pg_pin = "";
  EXPECT_THROW(LeakageGate::run(unnamed, states(), kLimits), wulk::Error);
  EXPECT_THROW(LeakageGate::run(pgPins(), states(), {0.0, kFloor}), wulk::Error);
  EXPECT_THROW(LeakageGate::run(pgPins(), states(), {nan, kFloor}), wulk::Error);
  EXPECT_THROW(LeakageGate::run(pgPins(), states(), {kBound, -kFloor}), wulk::Error);
  EXPECT_THROW(LeakageGate::run(pgPins(), states(), {kBound, nan}), wulk::Error);
}

TEST(LeakageGate, BoundFromSpec) {
  std::string p = ::testing::TempDir() + "/leakage_spec.json";
  wulk::writeFile(p, R"({"limits":{"leakage_abs_nW":0.05,"self_check_floor_power_W":2e-16}})");
  auto l = LeakageGate::boundFromSpec(wulk::Spec::load(p));
  EXPECT_DOUBLE_EQ(l.bound_nW, 0.05);
  EXPECT_DOUBLE_EQ(l.floor_nW, 2e-7);
  wulk::writeFile(p, R"({"limits":{"leakage_abs_nW":0.05}})");
  EXPECT_THROW(LeakageGate::boundFromSpec(wulk::Spec::load(p)), wulk::Error);
  wulk::writeFile(p, R"({"limits":{}})");
  EXPECT_THROW(LeakageGate::boundFromSpec(wulk::Spec::load(p)), wulk::Error);
}

// A written state total just past the floor below zero fails, though it lies within the bound of
// the kit's value; just inside the floor it passes.
TEST(LeakageGate, WrittenTotalBelowZeroPastTheFloorFails) {
  auto s = states();
  s[1].ours_nW = -kFloor * 1.01;
  s[1].kit_nW = 0.0;
  auto r = LeakageGate::run(pgPins(), s, kLimits);
  EXPECT_FALSE(r.pass) << report(r);
  ASSERT_EQ(r.misses.size(), 1u) << report(r);
  EXPECT_EQ(r.misses[0].name, "leakage " + kInv + " when \"!A\" total below zero");
  EXPECT_EQ(lineWith(r, "FAIL "), "FAIL " + kInv + " when \"!A\" total: written total -2.02e-07 nW is below zero "
                                   "by more than the floor 2e-07 nW");
  EXPECT_EQ(r.lines.back(), "GATE leakage: FAIL (6 of 6 entries within 0.01 nW, 1 total(s) below zero by more "
                            "than 2e-07 nW)");
  s[1].ours_nW = -kFloor * 0.99;
  auto inside = LeakageGate::run(pgPins(), s, kLimits);
  EXPECT_TRUE(inside.pass) << report(inside);
}

// The sums over pg_pins of one state: the written split (ours) and the independent runs (reference),
// each just past the floor below zero while the other stays above zero, in both roles.
TEST(LeakageGate, SumOverPgPinsBelowZeroPastTheFloorFailsForEitherSide) {
  for (int side = 0; side < 2; ++side) {
    for (double factor : {1.01, 0.99}) {
      auto p = pgPins();
      // State !A: KAPWR and VGND; one side sums to -floor * factor, the other stays at 0.02003 nW.
      double &kapwr = side == 0 ? p[2].ours_nW : p[2].reference_nW;
      double vgnd = side == 0 ? p[3].ours_nW : p[3].reference_nW;
      kapwr = -kFloor * factor - vgnd;
      // A bound of 0.1 nW, so that KAPWR's 0.02 nW between the two sides is no miss of its own.
      auto r = LeakageGate::run(p, states(), {0.1, kFloor});
      const std::string what = side == 0 ? "sum of the written split over pg_pins" : "sum of the independent runs over pg_pins";
      if (factor > 1.0) {
        EXPECT_FALSE(r.pass) << what << "\n" << report(r);
        ASSERT_EQ(r.misses.size(), 1u) << report(r);
        EXPECT_EQ(lineWith(r, "FAIL "), "FAIL " + kInv + " when \"!A\" total: " + what +
                                            " -2.02e-07 nW is below zero by more than the floor 2e-07 nW");
      } else {
        EXPECT_TRUE(r.pass) << what << "\n" << report(r);
      }
    }
  }
}

// A single pg_pin may take power in; only the sums are judged against the floor.
TEST(LeakageGate, OnePgPinBelowZeroIsNoFailure) {
  auto p = pgPins();
  ASSERT_LT(p[1].ours_nW, -kFloor);
  auto r = LeakageGate::run(p, states(), kLimits);
  EXPECT_TRUE(r.pass) << report(r);
}

}  // namespace
