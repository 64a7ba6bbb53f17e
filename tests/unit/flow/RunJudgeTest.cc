// The main job's chain choice for gate e and its OpenSTA leakage comparison, without tools.
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "flow/RunJudge.h"
#include "liberty/LibertyIO.h"
#include "util/Error.h"

namespace {

using wulk::flow::StaLeakageRow;

// Three cells: a buffer and an inverter (one input, one output, a unate arc) and a two-input cell.
wulk::liberty::Library lib() {
  return wulk::liberty::readLibertyText(R"(library (l) {
  cell (buf) { pin (A) { direction : input; } pin (X) { direction : output; function : "A";
    timing () { related_pin : "A"; timing_sense : positive_unate; } } }
  cell (and2) { pin (A) { direction : input; } pin (B) { direction : input; }
    pin (X) { direction : output; function : "A&B"; timing () { related_pin : "A"; timing_sense : positive_unate; } } }
  cell (inv) { pin (A) { direction : input; } pin (Y) { direction : output; function : "!A";
    timing () { related_pin : "A"; timing_sense : negative_unate; } } }
}
)", "run_judge_test.lib");
}

TEST(RunJudge, SpecificationsChainWhenAllItsCellsAreThere) {
  auto c = wulk::flow::chooseChain({"inv", "buf", "inv", "buf"}, lib());
  EXPECT_EQ(c.cells, (std::vector<std::string>{"inv", "buf", "inv", "buf"}));
  EXPECT_EQ(c.source, "the specification's timed_path.cells");
}

TEST(RunJudge, ChainBuiltFromTheLibraryWhenOneSpecCellIsMissing) {
  auto c = wulk::flow::chooseChain({"buf", "nokit_cell", "buf", "buf", "buf", "buf"}, lib());
  // The two-input cell is passed over; buf and inv alternate in the library's order.
  EXPECT_EQ(c.cells, (std::vector<std::string>{"buf", "inv", "buf", "inv", "buf", "inv"}));
  EXPECT_NE(c.source.find("built from the library's cells"), std::string::npos) << c.source;
}

TEST(RunJudge, NoCellToBuildAChainFromIsAnError) {
  auto only = wulk::liberty::readLibertyText(R"(library (l) {
  cell (and2) { pin (A) { direction : input; } pin (B) { direction : input; }
    pin (X) { direction : output; function : "A&B"; timing () { related_pin : "A"; timing_sense : positive_unate; } } }
}
)", "only_and2.lib");
  EXPECT_THROW(wulk::flow::chooseChain({"buf", "buf", "buf", "buf"}, only), wulk::Error);
}

// Just past the relative tolerance on either side misses and names the cell; just inside passes.
TEST(RunJudge, StaLeakageGateEachSideOfTheTolerance) {
  const double rel = 0.001, w = 1e-12;
  for (double f : {1.0 + 1.01e-3, 1.0 - 1.01e-3}) {
    auto g = wulk::flow::staLeakageGate({{"c1", "A", w, w}, {"c2", "!A", w * f, w}}, rel, 2e-16);
    EXPECT_FALSE(g.pass) << f;
    ASSERT_EQ(g.misses.size(), 1u);
    ASSERT_TRUE(g.misses[0].subject);
    EXPECT_EQ(g.misses[0].subject->cell, "c2");
    EXPECT_TRUE(g.misses[0].subject->wholeCell());
  }
  for (double f : {1.0 + 0.99e-3, 1.0 - 0.99e-3})
    EXPECT_TRUE(wulk::flow::staLeakageGate({{"c1", "A", w * f, w}}, rel, 2e-16).pass) << f;
}

TEST(RunJudge, StaLeakageGateRefusesNothingToJudgeAndNonFiniteValues) {
  EXPECT_THROW(wulk::flow::staLeakageGate({}, 0.001, 2e-16), wulk::Error);
  EXPECT_THROW(wulk::flow::staLeakageGate({{"c", "A", std::nan(""), 1e-12}}, 0.001, 2e-16), wulk::Error);
  EXPECT_THROW(wulk::flow::staLeakageGate({{"c", "A", 1e-12, 1e-12}}, 0.0, 2e-16), wulk::Error);
}

// Two equal totals below zero beyond the floor are both wrong: a miss naming the cell; just inside
// the floor passes.
TEST(RunJudge, StaLeakageGateRefusesEqualNegativeTotalsBeyondTheFloor) {
  const double floor = 2e-16;
  auto g = wulk::flow::staLeakageGate({{"c", "A", -floor * 1.01, -floor * 1.01}}, 0.001, floor);
  EXPECT_FALSE(g.pass);
  ASSERT_EQ(g.misses.size(), 1u);
  EXPECT_EQ(g.misses[0].subject->cell, "c");
  EXPECT_TRUE(wulk::flow::staLeakageGate({{"c", "A", -floor * 0.99, -floor * 0.99}}, 0.001, floor).pass);
}

}  // namespace

namespace {

// A specification cell whose arc was left out cannot be a stage: the chain is built from the others.
TEST(RunJudge, SpecCellWithoutItsArcIsNotAStage) {
  auto l = wulk::liberty::readLibertyText(R"(library (l) {
  cell (buf) { pin (A) { direction : input; } pin (X) { direction : output; function : "A"; } }
  cell (inv) { pin (A) { direction : input; } pin (Y) { direction : output; function : "!A";
    timing () { related_pin : "A"; timing_sense : negative_unate; } } }
}
)", "buf_without_arc.lib");
  EXPECT_FALSE(wulk::flow::chainable(*l.findCell("buf")));
  auto c = wulk::flow::chooseChain({"buf", "inv", "buf", "inv"}, l);
  EXPECT_EQ(c.cells, (std::vector<std::string>{"inv", "inv", "inv", "inv"}));
  EXPECT_FALSE(wulk::flow::hasTiming(wulk::liberty::readLibertyText("library (e) { cell (c) { } }\n", "e.lib")));
  EXPECT_TRUE(wulk::flow::hasTiming(l));
}

}  // namespace
