#include <gtest/gtest.h>

#include <limits>
#include <vector>

#include "GateReport.h"
#include "check/Spec.h"
#include "check/UnseenPointsGate.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using wulk::check::NetlistKind;
using wulk::check::TableId;
using wulk::check::TableKind;
using wulk::check::UnseenPointsGate;
using wulk::check::test::lineWith;
using wulk::check::test::report;

const UnseenPointsGate::Limits kLimits{5.0, 2.0};
constexpr double kNs = 1e-9;

TableId id(const std::string &cell, TableKind k = TableKind::cell_fall) {
  return TableId{cell, "A", "Y", k, NetlistKind::extracted};
}

// A point with values given in ps (the library unit is ns).
UnseenPointsGate::Point pt(const TableId &tid, double ours_ps, double direct_ps, double x1 = 0.05, double x2 = 0.002) {
  return {tid, x1, x2, ours_ps * 1e-3, direct_ps * 1e-3};
}

bool passes(double ours_ps, double direct_ps) {
  return UnseenPointsGate::run({pt(id("c"), ours_ps, direct_ps)}, kLimits, kNs).pass;
}

// At 100 ps the relative term (5 ps) is greater than the absolute term (2 ps).
TEST(UnseenPointsGate, RelativeTermJustPastFailsBothSides) {
  EXPECT_FALSE(passes(105.01, 100.0)) << "ours 105.01 ps, direct 100 ps: +5.01 %";
  EXPECT_FALSE(passes(94.99, 100.0)) << "ours 94.99 ps, direct 100 ps: -5.01 %";
}

TEST(UnseenPointsGate, RelativeTermJustInsidePassesBothSides) {
  EXPECT_TRUE(passes(104.99, 100.0)) << "ours 104.99 ps, direct 100 ps: +4.99 % (4.99 ps > 2 ps)";
  EXPECT_TRUE(passes(95.01, 100.0)) << "ours 95.01 ps, direct 100 ps: -4.99 %";
}

// At 20 ps the absolute term (2 ps) is greater than the relative term (1 ps).
TEST(UnseenPointsGate, AbsoluteTermJustPastFailsBothSides) {
  EXPECT_FALSE(passes(22.01, 20.0)) << "ours 22.01 ps, direct 20 ps: +2.01 ps";
  EXPECT_FALSE(passes(17.99, 20.0)) << "ours 17.99 ps, direct 20 ps: -2.01 ps";
}

TEST(UnseenPointsGate, AbsoluteTermJustInsidePassesBothSides) {
  EXPECT_TRUE(passes(21.99, 20.0)) << "ours 21.99 ps, direct 20 ps: +1.99 ps (9.95 % > 5 %)";
  EXPECT_TRUE(passes(18.01, 20.0)) << "ours 18.01 ps, direct 20 ps: -1.99 ps";
}

TEST(UnseenPointsGate, ZeroDirectValueUsesAbsoluteTerm) {
  EXPECT_TRUE(passes(1.99, 0.0));
  EXPECT_FALSE(passes(-2.01, 0.0));
}

TEST(UnseenPointsGate, OnePointMissesAmongSeveralEachSideAndTerm) {
  const std::vector<std::pair<double, double>> misses = {{105.01, 100}, {94.99, 100}, {22.01, 20}, {17.99, 20}};
  for (const auto &[ours, direct] : misses) {
    std::vector<UnseenPointsGate::Point> ps = {pt(id("a"), 101, 100), pt(id("a"), 20.5, 20),
                                               pt(id("b"), ours, direct), pt(id("c"), 49, 50)};
    auto r = UnseenPointsGate::run(ps, kLimits, kNs);
    EXPECT_FALSE(r.pass) << "ours " << ours << " ps, direct " << direct << " ps\n" << report(r);
    ASSERT_EQ(r.misses.size(), 1u) << report(r);
    EXPECT_EQ(r.misses[0].name, id("b").str());
    EXPECT_EQ(r.lines.back(), "GATE unseen_points: FAIL (3 of 4 points within max(5.000 %, 2.000 ps))");
  }
}

TEST(UnseenPointsGate, AllInsidePasses) {
  std::vector<UnseenPointsGate::Point> ps = {pt(id("a"), 104, 100), pt(id("a"), 21.5, 20), pt(id("b"), 49, 50)};
  auto r = UnseenPointsGate::run(ps, kLimits, kNs);
  EXPECT_TRUE(r.pass) << report(r);
  EXPECT_TRUE(r.misses.empty());
}

TEST(UnseenPointsGate, WorstPointIsByRatioBothOrders) {
  // Point p: 4 ps of 5 ps allowed (ratio 0.8); point q: 1.8 ps of 2 ps allowed (ratio 0.9).
  auto p = pt(id("p"), 104, 100, 0.1, 0.01);
  auto q = pt(id("q"), 21.8, 20, 0.2, 0.02);
  for (auto ps : {std::vector<UnseenPointsGate::Point>{p, q}, std::vector<UnseenPointsGate::Point>{q, p}}) {
    auto r = UnseenPointsGate::run(ps, kLimits, kNs);
    const std::string w = lineWith(r, "worst point:");
    EXPECT_NE(w.find(id("q").str() + " at (0.2, 0.02): ours 0.0218, direct 0.02, error +1.800 ps (+9.000 %)"),
              std::string::npos)
        << w;
    EXPECT_NE(w.find("allowed 2.000 ps, ratio 0.900"), std::string::npos) << w;
  }
}

TEST(UnseenPointsGate, WorstFailingPointOfATableIsNamedInItsMiss) {
  std::vector<UnseenPointsGate::Point> ps = {pt(id("b"), 23, 20, 0.1), pt(id("b"), 26, 20, 0.2),
                                             pt(id("b"), 24, 20, 0.3)};
  auto r = UnseenPointsGate::run(ps, kLimits, kNs);
  ASSERT_EQ(r.misses.size(), 1u);
  EXPECT_NE(r.misses[0].reason.find("3 point(s) outside the limit, worst " + id("b").str() + " at (0.2, "),
            std::string::npos)
      << r.misses[0].reason;
}

TEST(UnseenPointsGate, GarbledInputIsAnError) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();
  EXPECT_THROW(UnseenPointsGate::run({}, kLimits, kNs), wulk::Error);
  auto a = pt(id("c"), 1, 1);
  a.ours = nan;
  EXPECT_THROW(UnseenPointsGate::run({a}, kLimits, kNs), wulk::Error);
  auto b = pt(id("c"), 1, 1);
  b.direct = inf;
  EXPECT_THROW(UnseenPointsGate::run({b}, kLimits, kNs), wulk::Error);
  auto c = pt(id("c"), 1, 1);
  c.x2 = nan;
  try {
    UnseenPointsGate::run({pt(id("c"), 1, 1), c}, kLimits, kNs);
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()),
              "unseen points gate, point 1 of " + id("c").str() + ": a coordinate or value is not a finite number");
  }
  EXPECT_THROW(UnseenPointsGate::run({pt(id("c"), 1, 1)}, {0.0, 2.0}, kNs), wulk::Error);
  EXPECT_THROW(UnseenPointsGate::run({pt(id("c"), 1, 1)}, {5.0, nan}, kNs), wulk::Error);
  EXPECT_THROW(UnseenPointsGate::run({pt(id("c"), 1, 1)}, kLimits, -1e-9), wulk::Error);
}

TEST(UnseenPointsGate, LimitsFromSpec) {
  std::string p = ::testing::TempDir() + "/unseen_spec.json";
  wulk::writeFile(p, R"({"limits":{"unseen_worst_pct":4,"unseen_worst_ps":3}})");
  auto l = UnseenPointsGate::Limits::fromSpec(wulk::Spec::load(p));
  EXPECT_DOUBLE_EQ(l.worst_pct, 4.0);
  EXPECT_DOUBLE_EQ(l.worst_ps, 3.0);
}

}  // namespace

namespace {

// The wider bound of the relative term holds for the cells its class names; another cell's point
// is judged by 5 %. Just past 6 % misses on either side for the class too, and the miss names the arc.
TEST(UnseenPointsGate, WiderBoundAppliesOnlyToItsClass) {
  UnseenPointsGate::Limits l{5.0, 2.0};
  wulk::check::ClassBound b;
  b.value = 6.0;
  b.cells = {"c"};
  l.pct_class = b;
  EXPECT_TRUE(UnseenPointsGate::run({pt(id("c"), 105.5, 100.0)}, l, kNs).pass);
  EXPECT_TRUE(UnseenPointsGate::run({pt(id("c"), 94.5, 100.0)}, l, kNs).pass);
  auto other = UnseenPointsGate::run({pt(id("c"), 105.5, 100.0), pt(id("d"), 105.5, 100.0)}, l, kNs);
  EXPECT_FALSE(other.pass);
  ASSERT_EQ(other.misses.size(), 1u);
  ASSERT_TRUE(other.misses[0].subject);
  EXPECT_EQ(other.misses[0].subject->cell, "d");
  EXPECT_EQ(other.misses[0].subject->pin, "Y");
  EXPECT_FALSE(UnseenPointsGate::run({pt(id("c"), 106.01, 100.0)}, l, kNs).pass);
  EXPECT_FALSE(UnseenPointsGate::run({pt(id("c"), 93.99, 100.0)}, l, kNs).pass);
}

}  // namespace
