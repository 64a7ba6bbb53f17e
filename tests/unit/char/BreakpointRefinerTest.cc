// The refinement's decision on synthetic tables (no ngspice): where it adds, how far it goes, and
// the threshold on each side.
#include <gtest/gtest.h>

#include <cmath>
#include <functional>

#include "char/BreakpointRefiner.h"
#include "util/Error.h"

namespace {

using wulk::characterisation::BreakpointRefiner;
using wulk::characterisation::SweepPoint;
using Fn = std::function<double(double, double)>;

// Grid of two tables from two functions of (x1, x2).
BreakpointRefiner::Grid grid(const std::vector<double> &i1, const std::vector<double> &i2, const Fn &a, const Fn &b) {
  BreakpointRefiner::Grid g;
  g.index_1 = i1;
  g.index_2 = i2;
  g.names = {"a", "b"};
  g.tables.resize(2);
  for (double x1 : i1)
    for (double x2 : i2) {
      g.tables[0].push_back(a(x1, x2));
      g.tables[1].push_back(b(x1, x2));
    }
  return g;
}

// A runner that evaluates the functions and counts its calls.
BreakpointRefiner::Runner runner(const Fn &a, const Fn &b, int *calls = nullptr) {
  return [=](const std::vector<SweepPoint> &pts, int, int) {
    if (calls) ++*calls;
    std::vector<std::vector<double>> out;
    for (const auto &p : pts) out.push_back({a(p.transition_s, p.load_F), b(p.transition_s, p.load_F)});
    return out;
  };
}

BreakpointRefiner::Limits limits(int count) {
  BreakpointRefiner::Limits l;
  l.miss_rel = 0.025;
  l.miss_abs = 1.0;
  l.max_added_per_axis = count;
  return l;
}

// Every interval of the refined grid interpolates its midpoint within the threshold, along both axes.
void expectConverged(const BreakpointRefiner::Result &r, const Fn &a, const BreakpointRefiner::Limits &l) {
  const auto &g = r.grid;
  for (std::size_t i = 0; i + 1 < g.index_1.size(); ++i)
    for (double x2 : g.index_2) {
      double m = 0.5 * (g.index_1[i] + g.index_1[i + 1]);
      double in = 0.5 * (a(g.index_1[i], x2) + a(g.index_1[i + 1], x2));
      EXPECT_LE(BreakpointRefiner::missRatio(in, a(m, x2), l), 1.0) << "index_1 interval " << i << " at " << x2;
    }
  for (std::size_t j = 0; j + 1 < g.index_2.size(); ++j)
    for (double x1 : g.index_1) {
      double m = 0.5 * (g.index_2[j] + g.index_2[j + 1]);
      double in = 0.5 * (a(x1, g.index_2[j]) + a(x1, g.index_2[j + 1]));
      EXPECT_LE(BreakpointRefiner::missRatio(in, a(x1, m), l), 1.0) << "index_2 interval " << j << " at " << x1;
    }
}

TEST(BreakpointRefiner, CurvedInIndex1AddsThereOnly) {
  // a: 10 x1^2 + 3 x2 + 50 (curved in x1 only); b: linear in both.
  Fn a = [](double x1, double x2) { return 10 * x1 * x1 + 3 * x2 + 50; };
  Fn b = [](double x1, double x2) { return 2 * x1 + 5 * x2 + 7; };
  auto l = limits(20);
  auto r = BreakpointRefiner::refine(grid({0, 1, 2, 4}, {0, 1, 3}, a, b), l, runner(a, b));
  ASSERT_FALSE(r.added.empty());
  for (const auto &x : r.added) {
    EXPECT_EQ(x.axis, 1) << "added " << x.value << " on index_2";
    ASSERT_EQ(x.tables.size(), 1u);
    EXPECT_EQ(x.tables[0], "a");
    EXPECT_EQ(x.worst_table, "a");
    EXPECT_GT(x.worst_miss_ratio, 1.0);
  }
  EXPECT_EQ(r.grid.index_2, (std::vector<double>{0, 1, 3}));
  // Midpoint error of 10 x^2 over an interval h is 2.5 h^2; threshold max(2.5 % of the value, 1).
  // [2, 4] (error 10 against 2.5 % of 140-149 = 3.5-3.7) is split, then [2, 3] (2.5 vs 2.8-3.0) and
  // [3, 4] (2.5 vs 4.3-4.5) are not; [1, 2] (2.5 vs 1.8-2.0) is split, then its halves (0.625 vs at
  // least 1) are not; [0, 1] (2.5 vs 1.3-1.5) is split and its halves are not.
  EXPECT_EQ(r.grid.index_1, (std::vector<double>{0, 0.5, 1, 1.5, 2, 3, 4}));
  // The added rows hold the run's values; every table is a full grid.
  for (std::size_t t = 0; t < 2; ++t) ASSERT_EQ(r.grid.tables[t].size(), 7u * 3u);
  EXPECT_DOUBLE_EQ(r.grid.tables[0][5 * 3 + 2], a(3, 3));
  EXPECT_DOUBLE_EQ(r.grid.tables[1][1 * 3 + 1], b(0.5, 1));
  EXPECT_DOUBLE_EQ(r.grid.tables[0][6 * 3 + 0], a(4, 0));
  expectConverged(r, a, l);
  EXPECT_TRUE(r.count_reached.empty());
  EXPECT_EQ(r.misses_not_added, 0);
  // Axis 1: round 1 ran 3 midpoints x 3 loads, round 2 the 6 halves x 3; axis 2: 2 x 7 in one round.
  EXPECT_EQ(r.rounds, 3);
  EXPECT_EQ(r.points_run, 9 + 18 + 14);
}

TEST(BreakpointRefiner, CurvedInIndex2AddsThereOnly) {
  Fn a = [](double x1, double x2) { return 2 * x1 + 5 * x2 + 7; };
  Fn b = [](double x1, double x2) { return 3 * x1 + 10 * x2 * x2 + 50; };
  auto l = limits(20);
  auto r = BreakpointRefiner::refine(grid({0, 1, 3}, {0, 1, 2, 4}, a, b), l, runner(a, b));
  ASSERT_FALSE(r.added.empty());
  for (const auto &x : r.added) {
    EXPECT_EQ(x.axis, 2) << "added " << x.value << " on index_1";
    EXPECT_EQ(x.tables, std::vector<std::string>{"b"});
  }
  EXPECT_EQ(r.grid.index_1, (std::vector<double>{0, 1, 3}));
  EXPECT_EQ(r.grid.index_2, (std::vector<double>{0, 0.5, 1, 1.5, 2, 3, 4}));
  EXPECT_DOUBLE_EQ(r.grid.tables[1][2 * 7 + 5], b(3, 3));
  expectConverged(r, b, l);
}

TEST(BreakpointRefiner, CountStopsIt) {
  // 100 x1^4 + 100: both intervals miss, and all four of their halves (by 1.09, 6.53, 6.86 and
  // 4.44 times the threshold).
  Fn a = [](double x1, double x2) { return 100 * std::pow(x1, 4) + 100 + x2; };
  Fn b = [](double, double) { return 1.0; };
  int calls = 0;
  auto r = BreakpointRefiner::refine(grid({0, 1, 2}, {0, 1}, a, b), limits(3), runner(a, b, &calls));
  EXPECT_EQ(r.grid.index_1.size(), 6u);
  EXPECT_EQ(r.added.size(), 3u);
  EXPECT_EQ(r.grid.index_2.size(), 2u);
  // Round 1 splits both; round 2's four halves all miss, one may still be added: the greatest miss,
  // [1, 1.5].
  EXPECT_EQ(r.grid.index_1, (std::vector<double>{0, 0.5, 1, 1.25, 1.5, 2}));
  EXPECT_EQ(r.added[2].round, 2);
  EXPECT_NEAR(r.added[2].worst_miss_ratio, 6.856, 1e-3);
  EXPECT_EQ(r.misses_not_added, 3);
  EXPECT_EQ(r.count_reached, std::vector<int>{1});   // the halves of [1, 1.5] were not run
  // Axis 1: two rounds; axis 2 (linear): one round, adding nothing.
  EXPECT_EQ(calls, 3);
  // No count: nothing runs, nothing is added.
  calls = 0;
  auto none = BreakpointRefiner::refine(grid({0, 1, 2}, {0, 1}, a, b), limits(0), runner(a, b, &calls));
  EXPECT_EQ(calls, 0);
  EXPECT_TRUE(none.added.empty());
  EXPECT_EQ(none.grid.index_1, (std::vector<double>{0, 1, 2}));
  EXPECT_EQ(none.count_reached, (std::vector<int>{1, 2}));
}

// Two intervals of index_1 that both miss, one by more than the other; one breakpoint may be added.
// The greater miss is added whichever interval holds it.
TEST(BreakpointRefiner, GreaterMissGoesFirstInBothOrders) {
  for (bool first_greater : {true, false}) {
    BreakpointRefiner::Grid g;
    g.index_1 = {0, 1, 2};
    g.index_2 = {0};
    g.names = {"a"};
    g.tables = {{100, 100, 100}};
    auto run = [&](const std::vector<SweepPoint> &pts, int axis, int) {
      std::vector<std::vector<double>> out;
      for (const auto &p : pts) {
        double v = 100;
        if (axis == 1 && p.transition_s == 0.5) v = first_greater ? 90 : 95;
        if (axis == 1 && p.transition_s == 1.5) v = first_greater ? 95 : 90;
        out.push_back({v});
      }
      return out;
    };
    auto r = BreakpointRefiner::refine(g, limits(1), run);
    ASSERT_EQ(r.added.size(), 1u) << first_greater;
    EXPECT_DOUBLE_EQ(r.added[0].value, first_greater ? 0.5 : 1.5);
    EXPECT_DOUBLE_EQ(r.added[0].worst_run, 90);
    EXPECT_DOUBLE_EQ(r.added[0].worst_interpolated, 100);
  }
}

// The miss recorded is the greatest over the tables and the other axis, whichever table holds it.
TEST(BreakpointRefiner, WorstMissIsTheGreatestInBothOrders) {
  for (bool a_greater : {true, false}) {
    BreakpointRefiner::Grid g;
    g.index_1 = {0, 1};
    g.index_2 = {0, 1};
    g.names = {"a", "b"};
    g.tables = {{100, 100, 100, 100}, {100, 100, 100, 100}};
    auto run = [&](const std::vector<SweepPoint> &pts, int axis, int) {
      std::vector<std::vector<double>> out;
      for (const auto &p : pts) {
        std::vector<double> v{100, 100};
        if (axis == 1 && p.load_F == 1) v = a_greater ? std::vector<double>{80, 90} : std::vector<double>{90, 80};
        out.push_back(v);
      }
      return out;
    };
    auto r = BreakpointRefiner::refine(g, limits(1), run);
    ASSERT_GE(r.added.size(), 1u);   // (axis 2 may then split the new row's interval too)
    EXPECT_EQ(r.added[0].axis, 1);
    EXPECT_EQ(r.added[0].tables, (std::vector<std::string>{"a", "b"}));
    EXPECT_EQ(r.added[0].worst_table, a_greater ? "a" : "b");
    EXPECT_DOUBLE_EQ(r.added[0].worst_other, 1);
    EXPECT_DOUBLE_EQ(r.added[0].worst_run, 80);
    EXPECT_NEAR(r.added[0].worst_miss_ratio, 20.0 / 2.0, 1e-12);  // |100 - 80| / (2.5 % of 80)
  }
}

// One interval of a flat table (value v), whose midpoint run gives `run`; on axis `axis`. Returns
// whether the midpoint was added.
bool addsAt(int axis, double v, double run) {
  BreakpointRefiner::Grid g;
  g.index_1 = {0, 1};
  g.index_2 = {0, 1};
  g.names = {"a"};
  g.tables = {{v, v, v, v}};
  auto r = BreakpointRefiner::refine(g, limits(4), [&](const std::vector<SweepPoint> &pts, int ax, int round) {
    std::vector<std::vector<double>> out;
    for (const auto &p : pts) {
      // Only the first round's midpoint on the axis under test, at the other axis' first breakpoint.
      bool target = ax == axis && round == 1 && (axis == 1 ? p.load_F == 0 : p.transition_s == 0);
      out.push_back({target ? run : v});
    }
    return out;
  });
  return !r.added.empty();
}

TEST(BreakpointRefiner, MissJustOverHalfTheLimitAddsJustUnderDoesNot) {
  // threshold max(2.5 % of |run|, 1); the interpolation is the flat value.
  for (int axis : {1, 2}) {
    // Relative term: interpolation 100 above the run, then below it.
    EXPECT_TRUE(addsAt(axis, 100, 100 / (1 + 0.025 * 1.001))) << axis;
    EXPECT_FALSE(addsAt(axis, 100, 100 / (1 + 0.025 * 0.999))) << axis;
    EXPECT_TRUE(addsAt(axis, 100, 100 / (1 - 0.025 * 1.001))) << axis;
    EXPECT_FALSE(addsAt(axis, 100, 100 / (1 - 0.025 * 0.999))) << axis;
    // Absolute term (2.5 % of 10 is 0.25, below 1).
    EXPECT_TRUE(addsAt(axis, 10, 10 - 1.001)) << axis;
    EXPECT_FALSE(addsAt(axis, 10, 10 - 0.999)) << axis;
    EXPECT_TRUE(addsAt(axis, 10, 10 + 1.001)) << axis;
    EXPECT_FALSE(addsAt(axis, 10, 10 + 0.999)) << axis;
  }
  BreakpointRefiner::Limits l = limits(1);
  EXPECT_DOUBLE_EQ(BreakpointRefiner::missRatio(10, 11, l), 1.0);   // at the threshold: not added (> only)
  EXPECT_DOUBLE_EQ(BreakpointRefiner::missRatio(100, 80, l), 10.0);
  EXPECT_DOUBLE_EQ(BreakpointRefiner::missRatio(80, 100, l), 8.0);
}

TEST(BreakpointRefiner, BadInputIsAnError) {
  Fn a = [](double x1, double x2) { return x1 + x2; };
  auto g = grid({0, 1}, {0, 1}, a, a);
  auto bad = g;
  bad.index_1 = {1, 0};
  EXPECT_THROW(BreakpointRefiner::refine(bad, limits(1), runner(a, a)), wulk::Error);
  bad = g;
  bad.tables[1].pop_back();
  EXPECT_THROW(BreakpointRefiner::refine(bad, limits(1), runner(a, a)), wulk::Error);
  auto l = limits(1);
  l.miss_abs = 0;
  EXPECT_THROW(BreakpointRefiner::refine(g, l, runner(a, a)), wulk::Error);
  l = limits(-1);
  EXPECT_THROW(BreakpointRefiner::refine(g, l, runner(a, a)), wulk::Error);
  auto short_answer = [](const std::vector<SweepPoint> &, int, int) { return std::vector<std::vector<double>>{}; };
  try {
    BreakpointRefiner::refine(g, limits(1), short_answer);
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "breakpoint refinement, axis 1 round 1: 0 answers for 2 points");
  }
  auto nan_answer = [](const std::vector<SweepPoint> &pts, int, int) {
    return std::vector<std::vector<double>>(pts.size(), {1.0, NAN});
  };
  EXPECT_THROW(BreakpointRefiner::refine(g, limits(1), nan_answer), wulk::Error);
}

}  // namespace
