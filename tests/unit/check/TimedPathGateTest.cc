#include <gtest/gtest.h>

#include <limits>
#include <vector>

#include "GateReport.h"
#include "check/Spec.h"
#include "check/TimedPathGate.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using wulk::check::TimedPathGate;
using wulk::check::test::lineWith;
using wulk::check::test::report;

const TimedPathGate::Limits kLimits{10.0};
constexpr double kNs = 1e-9;

// Delays given in ps, the unit of the gate is ns.
TimedPathGate::Path path(const std::string &name, double sta_ps, double spice_ps) {
  return {name, sta_ps * 1e-3, spice_ps * 1e-3};
}

bool passes(double sta_ps, double spice_ps) {
  return TimedPathGate::run({path("p", sta_ps, spice_ps)}, kLimits, kNs).pass;
}

TEST(TimedPathGate, JustPastFailsBothSides) {
  EXPECT_FALSE(passes(110.01, 100.0)) << "sta 110.01 ps, spice 100 ps";
  EXPECT_FALSE(passes(89.99, 100.0)) << "sta 89.99 ps, spice 100 ps";
}

TEST(TimedPathGate, JustInsidePassesBothSides) {
  EXPECT_TRUE(passes(109.99, 100.0)) << "sta 109.99 ps, spice 100 ps";
  EXPECT_TRUE(passes(90.01, 100.0)) << "sta 90.01 ps, spice 100 ps";
}

TEST(TimedPathGate, RelativeToSpiceNotToSta) {
  // |sta - spice| / sta would be 9.5 % here; / spice it is 10.5 %.
  EXPECT_FALSE(passes(210.0, 190.0));
}

TEST(TimedPathGate, OnePathMissesAmongSeveralEachSide) {
  for (double sta : {110.01, 89.99}) {
    auto r = TimedPathGate::run({path("a", 101, 100), path("b", sta, 100), path("c", 95, 100)}, kLimits, kNs);
    EXPECT_FALSE(r.pass) << report(r);
    ASSERT_EQ(r.misses.size(), 1u);
    EXPECT_EQ(r.misses[0].name, "timed path b");
    EXPECT_EQ(r.lines.back(), "GATE timed_path: FAIL (2 of 3 paths within limit)");
  }
}

TEST(TimedPathGate, WorstPathBothOrders) {
  auto a = TimedPathGate::run({path("small", 102, 100), path("big", 92, 100)}, kLimits, kNs);
  auto b = TimedPathGate::run({path("big", 92, 100), path("small", 102, 100)}, kLimits, kNs);
  for (const auto &r : {a, b}) {
    EXPECT_TRUE(r.pass) << report(r);
    EXPECT_EQ(lineWith(r, "worst path:"),
              "worst path: big: sta 0.092, spice 0.1, error -8.000 % (-8.000 ps), limit 10.000 %")
        << report(r);
  }
}

TEST(TimedPathGate, GarbledInputIsAnError) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(TimedPathGate::run({}, kLimits, kNs), wulk::Error);
  EXPECT_THROW(TimedPathGate::run({path("p", nan, 100)}, kLimits, kNs), wulk::Error);
  EXPECT_THROW(TimedPathGate::run({path("p", 100, nan)}, kLimits, kNs), wulk::Error);
  EXPECT_THROW(TimedPathGate::run({path("p", 100, 0)}, kLimits, kNs), wulk::Error);
  EXPECT_THROW(TimedPathGate::run({path("p", 100, -5)}, kLimits, kNs), wulk::Error);
  EXPECT_THROW(TimedPathGate::run({path("", 100, 100)}, kLimits, kNs), wulk::Error);
  EXPECT_THROW(TimedPathGate::run({path("p", 100, 100), path("p", 1, 1)}, kLimits, kNs), wulk::Error);
  EXPECT_THROW(TimedPathGate::run({path("p", 100, 100)}, {0.0}, kNs), wulk::Error);
}

TEST(TimedPathGate, LimitsFromSpec) {
  std::string p = ::testing::TempDir() + "/timed_path_spec.json";
  wulk::writeFile(p, R"({"limits":{"timed_path_pct":12}})");
  EXPECT_DOUBLE_EQ(TimedPathGate::Limits::fromSpec(wulk::Spec::load(p)).timed_path_pct, 12.0);
}

}  // namespace
