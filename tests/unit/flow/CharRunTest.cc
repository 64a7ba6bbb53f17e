// The unseen points and the refinement's limits of the main job's measuring stage, without ngspice.
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "char/BreakpointRefiner.h"
#include "check/Spec.h"
#include "flow/CharRun.h"
#include "util/Error.h"

namespace {

using wulk::characterisation::BreakpointRefiner;
using wulk::characterisation::SweepPoint;

const std::string kSpecJson = std::string(WULK_SOURCE_DIR) + "/spec/spec.json";

TEST(CharRun, UnseenPointsAreAFixedFractionOfKitIntervalsIncludingTheLast) {
  const std::vector<double> i1{1, 2, 4, 8}, i2{10, 30, 70};
  auto p = wulk::flow::unseenPoints(i1, i2, {{0, 0}, {2, 1}}, 0.25);
  ASSERT_EQ(p.size(), 2u);
  EXPECT_DOUBLE_EQ(p[0].first, 1.25);
  EXPECT_DOUBLE_EQ(p[0].second, 15.0);
  EXPECT_DOUBLE_EQ(p[1].first, 5.0);    // last interval of axis 1
  EXPECT_DOUBLE_EQ(p[1].second, 40.0);  // last interval of axis 2
  EXPECT_THROW(wulk::flow::unseenPoints(i1, i2, {{3, 0}}, 0.25), wulk::Error);
  EXPECT_THROW(wulk::flow::unseenPoints(i1, i2, {{0, 2}}, 0.25), wulk::Error);
  // The midpoint is what the refinement runs; 0 and 1 are breakpoints.
  for (double f : {0.5, 0.0, 1.0, -0.1})
    EXPECT_THROW(wulk::flow::unseenPoints(i1, i2, {{0, 0}}, f), wulk::Error) << f;
}

TEST(CharRun, RefinementAddsPastHalfTheSpecificationsUnseenLimit) {
  const auto spec = wulk::Spec::load(kSpecJson);
  const auto l = wulk::flow::refinementLimits(spec);
  EXPECT_DOUBLE_EQ(l.miss_rel, 0.5 * spec.number("limits.unseen_worst_pct") / 100.0);
  EXPECT_DOUBLE_EQ(l.miss_abs, 0.5 * spec.number("limits.unseen_worst_ps") * 1e-12);
  EXPECT_NEAR(l.miss_rel, 0.025, 1e-15);
  EXPECT_NEAR(l.miss_abs, 1e-12, 1e-27);
  EXPECT_EQ(l.max_added_per_axis, static_cast<int>(spec.number("refinement.max_added_per_axis")));
}

// The spec's unseen points against every point a refinement with the spec's limits runs, on a grid
// of the kit's shape (7x7, geometric) and tables that curve in both axes enough that every interval
// is split as far as the count allows: no unseen point shares a coordinate with a run or a
// breakpoint of the refined grid, in either axis (the last interval of each axis included).
TEST(CharRun, NoUnseenPointCoincidesWithARefinementRun) {
  const auto spec = wulk::Spec::load(kSpecJson);
  auto l = wulk::flow::refinementLimits(spec);
  std::vector<double> i1, i2;
  for (int k = 0; k < 7; ++k) {
    i1.push_back(0.01e-9 * std::pow(2.3, k));
    i2.push_back(0.5e-15 * std::pow(2.5, k));
  }
  BreakpointRefiner::Grid g;
  g.index_1 = i1;
  g.index_2 = i2;
  g.names = {"t"};
  // A delay (s) that curves in both axes: a quarter of the threshold is missed at any depth reached.
  auto f = [](double t, double c) { return 1e-12 + 5e-3 * std::pow(t * 1e9, 3) * 1e-9 + 1e-10 * std::pow(c * 1e15, 2.5); };
  g.tables.resize(1);
  for (double x1 : i1)
    for (double x2 : i2) g.tables[0].push_back(f(x1, x2));
  std::vector<SweepPoint> ran;
  auto r = BreakpointRefiner::refine(g, l, [&](const std::vector<SweepPoint> &pts, int, int) {
    ran.insert(ran.end(), pts.begin(), pts.end());
    std::vector<std::vector<double>> out;
    for (const auto &p : pts) out.push_back({f(p.transition_s, p.load_F)});
    return out;
  });
  ASSERT_GT(r.added.size(), 0u);
  std::vector<std::pair<int, int>> all;
  for (int i = 0; i < 6; ++i)
    for (int j = 0; j < 6; ++j) all.emplace_back(i, j);
  const auto spec_pairs = spec.at("unseen.intervals");
  bool last1 = false, last2 = false;
  for (const auto &p : spec_pairs) {
    last1 |= p[0].get<int>() == 5;
    last2 |= p[1].get<int>() == 5;
  }
  EXPECT_TRUE(last1 && last2) << "the spec's unseen points must include the last interval of each axis";
  const auto pts = wulk::flow::unseenPoints(i1, i2, all, spec.number("unseen.fraction"));
  auto near = [](double a, double b) { return std::fabs(a - b) <= 1e-6 * std::fabs(b); };
  for (const auto &u : pts) {
    for (const auto &p : ran) {
      EXPECT_FALSE(near(u.first, p.transition_s)) << "unseen " << u.first << " s ran at " << p.transition_s;
      EXPECT_FALSE(near(u.second, p.load_F)) << "unseen " << u.second << " F ran at " << p.load_F;
    }
    for (double x : r.grid.index_1) EXPECT_FALSE(near(u.first, x)) << u.first << " is a breakpoint";
    for (double x : r.grid.index_2) EXPECT_FALSE(near(u.second, x)) << u.second << " is a breakpoint";
  }
}

}  // namespace
