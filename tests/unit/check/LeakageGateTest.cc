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
const std::string kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

std::vector<LeakageGate::PgPinEntry> pgPins(double err_kapwr_A = 0.0) {
  return {{kInv, "A", "KAPWR", 0.0025 + err_kapwr_A, 0.0025},
          {kInv, "A", "VGND", -0.0004, -0.0004},
          {kInv, "!A", "KAPWR", 0.0002, 0.0002},
          {kInv, "!A", "VGND", 0.00003, 0.00003}};
}

std::vector<LeakageGate::StateEntry> states(double err_not_A = 0.0) {
  return {{kInv, "A", 0.0029, 0.0028987}, {kInv, "!A", 0.0002364 + err_not_A, 0.0002364}};
}

TEST(LeakageGate, PgPinEntryJustPastFailsBothSides) {
  for (double err : {0.01001, -0.01001}) {
    auto r = LeakageGate::run(pgPins(err), states(), kBound);
    EXPECT_FALSE(r.pass) << "KAPWR in state A off by " << err << " nW, bound 0.01 nW\n" << report(r);
    ASSERT_EQ(r.misses.size(), 1u) << report(r);
    EXPECT_EQ(r.misses[0].name, "leakage " + kInv + " when \"A\" pg_pin KAPWR");
  }
}

TEST(LeakageGate, PgPinEntryJustInsidePassesBothSides) {
  for (double err : {0.00999, -0.00999}) {
    auto r = LeakageGate::run(pgPins(err), states(), kBound);
    EXPECT_TRUE(r.pass) << "KAPWR in state A off by " << err << " nW, bound 0.01 nW\n" << report(r);
  }
}

TEST(LeakageGate, StateTotalJustPastFailsBothSides) {
  for (double err : {0.01001, -0.01001}) {
    auto r = LeakageGate::run(pgPins(), states(err), kBound);
    EXPECT_FALSE(r.pass) << "total of state !A off by " << err << " nW\n" << report(r);
    ASSERT_EQ(r.misses.size(), 1u) << report(r);
    EXPECT_EQ(r.misses[0].name, "leakage " + kInv + " when \"!A\" total");
  }
  for (double err : {0.00999, -0.00999}) {
    auto r = LeakageGate::run(pgPins(), states(err), kBound);
    EXPECT_TRUE(r.pass) << "total of state !A off by " << err << " nW\n" << report(r);
  }
}

TEST(LeakageGate, ReportLinesGiveBothValuesAndError) {
  auto r = LeakageGate::run(pgPins(0.02), states(), kBound);
  EXPECT_EQ(lineWith(r, "FAIL "),
            "FAIL " + kInv + " when \"A\" pg_pin KAPWR: ours 0.0225 nW, reference 0.0025 nW, error +0.020000 nW, "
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
    auto r = LeakageGate::run(p, s, kBound);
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
  auto r = LeakageGate::run(p, s, kBound);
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
  EXPECT_THROW(LeakageGate::run({}, states(), kBound), wulk::Error);
  EXPECT_THROW(LeakageGate::run(pgPins(), {}, kBound), wulk::Error);
  EXPECT_THROW(LeakageGate::run(pgPins(nan), states(), kBound), wulk::Error);
  EXPECT_THROW(LeakageGate::run(pgPins(), states(nan), kBound), wulk::Error);
  auto dup = pgPins();
  dup.push_back(dup[0]);
  EXPECT_THROW(LeakageGate::run(dup, states(), kBound), wulk::Error);
  auto unnamed = pgPins();
  unnamed[2].pg_pin = "";
  EXPECT_THROW(LeakageGate::run(unnamed, states(), kBound), wulk::Error);
  EXPECT_THROW(LeakageGate::run(pgPins(), states(), 0.0), wulk::Error);
  EXPECT_THROW(LeakageGate::run(pgPins(), states(), nan), wulk::Error);
}

TEST(LeakageGate, BoundFromSpec) {
  std::string p = ::testing::TempDir() + "/leakage_spec.json";
  wulk::writeFile(p, R"({"limits":{"leakage_abs_nW":0.05}})");
  EXPECT_DOUBLE_EQ(LeakageGate::boundFromSpec(wulk::Spec::load(p)), 0.05);
  wulk::writeFile(p, R"({"limits":{}})");
  EXPECT_THROW(LeakageGate::boundFromSpec(wulk::Spec::load(p)), wulk::Error);
}

}  // namespace
