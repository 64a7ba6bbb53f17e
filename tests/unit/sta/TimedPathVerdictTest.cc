#include "sta/TimedPathVerdict.h"

#include <gtest/gtest.h>

#include "util/Error.h"

namespace {

using wulk::sta::TimedPathEdge;
using wulk::sta::TimedPathVerdict;

TimedPathEdge edge(const std::string &name, double sta_ns, double spice_ns) {
  TimedPathEdge e;
  e.input_edge = name;
  e.points.push_back({"u1/X", 0.1, 0.1});
  e.points.push_back({"out", sta_ns, spice_ns});
  return e;
}

// Limit 10 %: spice 0.5 ns, so the edges of the limit are 0.45 and 0.55 ns.
TEST(TimedPathVerdict, StaSlowerJustInsidePasses) {
  auto r = TimedPathVerdict::judge({edge("rise", 0.5499, 0.5)}, 10.0);
  EXPECT_TRUE(r.pass) << r.lines.front();
}

TEST(TimedPathVerdict, StaSlowerJustPastFails) {
  auto r = TimedPathVerdict::judge({edge("rise", 0.5501, 0.5)}, 10.0);
  EXPECT_FALSE(r.pass) << r.lines.front();
  ASSERT_EQ(r.misses.size(), 1u);
}

TEST(TimedPathVerdict, StaFasterJustInsidePasses) {
  auto r = TimedPathVerdict::judge({edge("fall", 0.4501, 0.5)}, 10.0);
  EXPECT_TRUE(r.pass) << r.lines.front();
}

TEST(TimedPathVerdict, StaFasterJustPastFails) {
  auto r = TimedPathVerdict::judge({edge("fall", 0.4499, 0.5)}, 10.0);
  EXPECT_FALSE(r.pass) << r.lines.front();
}

TEST(TimedPathVerdict, OneEdgePastTheLimitFailsTheGateInEitherOrder) {
  auto good = edge("rise", 0.51, 0.5), bad = edge("fall", 0.40, 0.5);
  for (const auto &edges : {std::vector<TimedPathEdge>{good, bad}, std::vector<TimedPathEdge>{bad, good}}) {
    auto r = TimedPathVerdict::judge(edges, 10.0);
    EXPECT_FALSE(r.pass);
    bool worst_named = false;
    for (const auto &l : r.lines)
      if (l.rfind("worst path: in fall -> out", 0) == 0) worst_named = true;
    EXPECT_TRUE(worst_named) << "the worst path must be the fall edge (-20 %), not the rise edge (+2 %)";
  }
}

TEST(TimedPathVerdict, JudgesTheLastPointOnly) {
  TimedPathEdge e = edge("rise", 0.5, 0.5);
  e.points.front() = {"u1/X", 0.2, 0.1};
  EXPECT_TRUE(TimedPathVerdict::judge({e}, 10.0).pass);
}

TEST(TimedPathVerdict, RefusesNoEdgesAndNonPositiveSpice) {
  EXPECT_THROW(TimedPathVerdict::judge({}, 10.0), wulk::Error);
  EXPECT_THROW(TimedPathVerdict::judge({edge("rise", 0.5, 0.0)}, 10.0), wulk::Error);
  TimedPathEdge empty;
  empty.input_edge = "rise";
  EXPECT_THROW(TimedPathVerdict::judge({empty}, 10.0), wulk::Error);
}

}  // namespace

namespace {

using wulk::sta::TimedPathVerdict;

TEST(TimedPathVerdict, APathNameNamesEveryLineAndMiss) {
  TimedPathEdge e;
  e.input_edge = "rise";
  e.points.push_back({"out", 0.6, 0.5});
  auto r = TimedPathVerdict::judge({e}, 10.0, "timed_path_isolation");
  ASSERT_EQ(r.misses.size(), 1u);
  EXPECT_EQ(r.misses[0].name, "timed path timed_path_isolation in rise -> out");
  EXPECT_EQ(r.lines[0].rfind("FAIL timed_path_isolation in rise -> out: ", 0), 0u) << r.lines[0];
}

using Cells = std::vector<std::string>;

// A missed path leaves out the cells no passing path times; the order of the passing chains and of
// the missed chain's cells does not change which.
TEST(TimedPathVerdict, LeaveOutSparesCellsAPassingPathTimes) {
  const Cells first{"buf", "inv", "buf", "inv"};
  const Cells second{"buf", "iso0", "inv", "iso1", "buf"};
  EXPECT_EQ(TimedPathVerdict::leaveOut(second, {first}), (Cells{"iso0", "iso1"}));
  EXPECT_EQ(TimedPathVerdict::leaveOut(Cells(second.rbegin(), second.rend()), {first}), (Cells{"iso1", "iso0"}));
  EXPECT_EQ(TimedPathVerdict::leaveOut(second, {Cells{"iso0"}, first}), (Cells{"iso1"}));
  EXPECT_EQ(TimedPathVerdict::leaveOut(second, {first, Cells{"iso0"}}), (Cells{"iso1"}));
}

TEST(TimedPathVerdict, LeaveOutTakesTheWholeChainWhenPassingPathsTimeEachCell) {
  const Cells first{"buf", "inv", "buf", "inv"};
  const Cells second{"buf", "iso0", "inv", "iso1", "buf"};
  // The first path misses while the second passes: every cell of the first is in the second.
  EXPECT_EQ(TimedPathVerdict::leaveOut(first, {second}), (Cells{"buf", "inv"}));
  // No path passes: every cell of the missed chain, each once.
  EXPECT_EQ(TimedPathVerdict::leaveOut(second, {}), (Cells{"buf", "iso0", "inv", "iso1"}));
}

}  // namespace
