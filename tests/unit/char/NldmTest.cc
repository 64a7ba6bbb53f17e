#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <map>

#include "TestCells.h"
#include "char/IndependentCheck.h"
#include "char/Nldm.h"
#include "char/Points.h"
#include "util/Error.h"

namespace {

using namespace wulk::characterisation;
using wulk::spice::Edge;

struct Expected {
  double delay, transition;
};

// Delay from the input's 50 % to the output's 50 %, transition 20-80 %, for a transition t (20-80 %
// of the input ramp, whole ramp t / 0.6) into load c through 10k.
Expected analytic(double t, double c) {
  double T = t / 0.6, tau = 10e3 * c;
  return {test::rcWhen(0.5, T, tau) - T / 2, test::rcWhen(0.8, T, tau) - test::rcWhen(0.2, T, tau)};
}

TEST(Nldm, LinearInverterMatchesTheAnalyticRcResponse) {
  std::vector<double> i1{0.02e-9, 0.2e-9}, i2{2e-15, 20e-15};
  auto r = characteriseNldm(test::rcSetup("nldm_inv"), test::rcCell("rc_inv", "(!A)"), "A", "Y", i1, i2);
  EXPECT_EQ(r.timing_sense, "negative_unate");
  for (std::size_t i = 0; i < 2; ++i)
    for (std::size_t j = 0; j < 2; ++j) {
      auto e = analytic(i1[i], i2[j]);
      std::size_t k = i * 2 + j;
      // 0.1 % of the value or 0.05 ps: the transient's own error with 1 ps steps and reltol 1e-3.
      auto tol = [](double v) { return std::max(1e-3 * v, 0.05e-12); };
      EXPECT_NEAR(r.cell_rise.values_s[k], e.delay, tol(e.delay)) << "cell_rise[" << i << "][" << j << "]";
      EXPECT_NEAR(r.cell_fall.values_s[k], e.delay, tol(e.delay)) << "cell_fall[" << i << "][" << j << "]";
      EXPECT_NEAR(r.rise_transition.values_s[k], e.transition, tol(e.transition)) << "rise_transition[" << i << "][" << j << "]";
      EXPECT_NEAR(r.fall_transition.values_s[k], e.transition, tol(e.transition)) << "fall_transition[" << i << "][" << j << "]";
      EXPECT_EQ(r.cell_rise.input_edge[k], Edge::fall);
      EXPECT_EQ(r.cell_fall.input_edge[k], Edge::rise);
    }
  // Rows are index_1 (transition), columns index_2 (load): a larger load is slower along a row.
  EXPECT_LT(r.cell_rise.values_s[0], r.cell_rise.values_s[1]);
  EXPECT_LT(r.cell_rise.values_s[0], r.cell_rise.values_s[2]);
}

// The RC inverter's delay bends between a ramp much faster than tau (0.69 tau) and one much slower
// (tau), so a grid of 0.01-1.5 ns by 1-100 fF misses its midpoints; the breakpoints added hold what
// ngspice gives there, checked against the closed form.
TEST(Nldm, RefinementAddsRowsAndColumnsOfRunValues) {
  std::vector<double> i1{0.01e-9, 1.5e-9}, i2{1e-15, 100e-15};
  auto s = test::rcSetup("nldm_refine");
  // tau reaches 1 ns: the second edge must start within 1e-4 of the rail for the closed form to hold.
  s.settle_s = 10e-9;
  auto cell = test::rcCell("rc_inv", "(!A)");
  auto grid = characteriseNldm(s, cell, "A", "Y", i1, i2);
  BreakpointRefiner::Limits l;
  l.miss_rel = 0.025;
  l.miss_abs = 1e-12;
  l.max_added_per_axis = 2;
  auto r = refineNldm(s, cell, grid, l);
  EXPECT_EQ(r.timing_sense, "negative_unate");
  ASSERT_FALSE(r.added.empty());
  std::size_t n1 = r.index_1_s.size(), n2 = r.index_2_F.size();
  EXPECT_LE(n1, 4u);
  EXPECT_LE(n2, 4u);
  EXPECT_EQ(n1 + n2, 4u + r.added.size());
  EXPECT_GT(r.refinement_points, 0);
  EXPECT_GT(r.refinement_rounds, 0);
  for (const auto *t : {&r.cell_rise, &r.cell_fall, &r.rise_transition, &r.fall_transition}) {
    ASSERT_EQ(t->values_s.size(), n1 * n2) << t->name;
    ASSERT_EQ(t->input_edge.size(), n1 * n2) << t->name;
  }
  for (std::size_t i = 0; i < n1; ++i)
    for (std::size_t j = 0; j < n2; ++j) {
      auto e = analytic(r.index_1_s[i], r.index_2_F[j]);
      std::size_t k = i * n2 + j;
      auto tol = [](double v) { return std::max(1e-3 * v, 0.05e-12); };
      EXPECT_NEAR(r.cell_fall.values_s[k], e.delay, tol(e.delay)) << "cell_fall[" << i << "][" << j << "]";
      EXPECT_NEAR(r.rise_transition.values_s[k], e.transition, tol(e.transition)) << "rise_transition[" << i << "][" << j << "]";
      EXPECT_EQ(r.cell_rise.input_edge[k], Edge::fall);
      EXPECT_EQ(r.cell_fall.input_edge[k], Edge::rise);
    }
  // The kit-grid corners keep their first values.
  EXPECT_EQ(r.cell_rise.values_s.front(), grid.cell_rise.values_s.front());
  EXPECT_EQ(r.fall_transition.values_s.back(), grid.fall_transition.values_s.back());
}

TEST(Nldm, LinearBufferIsPositiveUnateWithEdgesTagged) {
  auto r = characteriseNldm(test::rcSetup("nldm_buf"), test::rcCell("rc_buf", "(A)"), "A", "X", {0.05e-9}, {5e-15});
  EXPECT_EQ(r.timing_sense, "positive_unate");
  EXPECT_EQ(r.cell_rise.input_edge[0], Edge::rise);
  EXPECT_EQ(r.cell_fall.input_edge[0], Edge::fall);
  auto e = analytic(0.05e-9, 5e-15);
  EXPECT_NEAR(r.cell_rise.values_s[0], e.delay, 1e-3 * e.delay);
}

TEST(Nldm, FunctionDisagreeingWithMeasuredSenseIsAnError) {
  try {
    characteriseNldm(test::rcSetup("nldm_wrongfn"), test::rcCell("rc_inv", "(A)"), "A", "Y", {0.05e-9}, {5e-15});
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "NLDM of rc_inv A->Y: measured negative_unate, but function \"(A)\" is positive_unate");
  }
}

TEST(Nldm, OutputThatDoesNotSettleIsAnError) {
  auto s = test::rcSetup("nldm_nosettle");
  // tau = 10k * 100 fF = 1 ns; after two retries the settle time is 4 x 0.25 ns = 1 ns, still
  // about 37 % of the swing off the rail.
  s.settle_s = 0.25e-9;
  s.settle_per_load_s_per_F = 0.0;   // no longer settle for the larger load
  try {
    characteriseNldm(s, test::rcCell("rc_inv", "(!A)"), "A", "Y", {0.05e-9}, {100e-15});
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_NE(std::string(e.what()).find("output did not settle"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("still unsettled after 2 retries with settle times 4 times the rule's"),
              std::string::npos)
        << e.what();
  }
}

TEST(Nldm, OutputThatSettlesOnlyWithALongerWindowIsRunAgain) {
  auto s = test::rcSetup("nldm_retry");
  // tau = 1 ns: 1.5 ns leaves 22 % of the swing, 3 ns 5 %, 6 ns 0.25 %: two retries, then the
  // analytic values.
  s.settle_s = 1.5e-9;
  s.settle_per_load_s_per_F = 0.0;
  auto r = characteriseNldm(s, test::rcCell("rc_inv", "(!A)"), "A", "Y", {0.05e-9, 0.1e-9}, {1e-15, 100e-15});
  EXPECT_EQ(r.sweep.settle_retried_points, 2 + 2);   // the two 100 fF points, twice
  EXPECT_EQ(r.sweep.points[1].timing.settle_factor, 4.0);
  EXPECT_EQ(r.sweep.points[0].timing.settle_factor, 1.0);
  auto e = analytic(0.1e-9, 100e-15);
  EXPECT_NEAR(r.cell_rise.values_s[3], e.delay, 0.01 * e.delay);
  EXPECT_NEAR(r.rise_transition.values_s[3], e.transition, 0.01 * e.transition);
}

TEST(Nldm, WorstOfSeveralSideStatesIsWrittenWithTheSpread) {
  // rc_ao with function A&(B|C): A is sensitised by B1C0, B0C1 and B1C1; C high adds 10 fF.
  CellNetlist cell = CellNetlist::fromSpice(test::rcCellsPath(), "rc_ao", {"A", "B", "C"}, "X", "A&(B|C)",
                                            {"KAPWR", "VGND", "VNB", "VPB", "VPWR"});
  auto r = characteriseNldm(test::rcSetup("nldm_sides"), cell, "A", "X", {0.05e-9}, {5e-15});
  EXPECT_EQ(r.sweep.side_inputs, (std::map<std::string, int>{{"B", 0}, {"C", 1}}));
  ASSERT_EQ(r.side_states.size(), 3u);
  auto e = analytic(0.05e-9, 15e-15);
  EXPECT_NEAR(r.cell_rise.values_s[0], e.delay, 0.01 * e.delay);
  for (const auto &st : r.side_states) {
    EXPECT_EQ(st.written, st.side == r.sweep.side_inputs);
    ASSERT_EQ(st.tables.size(), 4u);
    const double rel = st.tables[0].worst_rel;   // cell_rise
    if (st.side.at("C") == 0) {
      // 5 fF against 15 fF: the faster state lies below the written one.
      EXPECT_LT(rel, -0.5) << rel;
      EXPECT_EQ(st.tables[0].entries_above_written, 0);
    } else {
      EXPECT_NEAR(rel, 0.0, 1e-3);
    }
  }
}

TEST(Nldm, WorstSideStateIsTheGreatestDelaySumInEitherOrder) {
  NldmResult slow, fast;
  slow.cell_rise.values_s = {2e-10, 3e-10};
  slow.cell_fall.values_s = {2e-10, 3e-10};
  fast.cell_rise.values_s = {1e-10, 3e-10};
  fast.cell_fall.values_s = {2e-10, 3e-10};
  EXPECT_EQ(worstSideState({slow, fast}), 0u);
  EXPECT_EQ(worstSideState({fast, slow}), 1u);
  EXPECT_THROW(worstSideState({}), wulk::Error);
}

TEST(Nldm, SideStateSpreadIsSignedAgainstTheWrittenState) {
  auto make = [](double a, double b, int side) {
    NldmResult r;
    for (NldmTable *t : {&r.cell_rise, &r.cell_fall, &r.rise_transition, &r.fall_transition}) t->values_s = {a, b};
    r.cell_rise.name = "cell_rise";
    r.sweep.side_inputs = {{"B", side}};
    return r;
  };
  NldmResult w = make(2e-10, 4e-10, 1), o = make(1e-10, 4.5e-10, 0);
  auto sp = sideStateSpread(w, {w, o});
  ASSERT_EQ(sp.size(), 2u);
  EXPECT_TRUE(sp[0].written);
  EXPECT_FALSE(sp[1].written);
  EXPECT_EQ(sp[1].tables[0].name, "cell_rise");
  // Entry 0: -1e-10 (-50 %), entry 1: +0.5e-10 (+12.5 %): the greatest difference and the greatest
  // relative one are entry 0's; one entry lies above the written.
  EXPECT_NEAR(sp[1].tables[0].worst_diff_s, -1e-10, 1e-22);
  EXPECT_NEAR(sp[1].tables[0].worst_rel, -0.5, 1e-12);
  EXPECT_EQ(sp[1].tables[0].entries_above_written, 1);
  EXPECT_EQ(sp[0].tables[0].worst_diff_s, 0.0);
}

TEST(Nldm, PointsOffTheGridAndIndependentMeasureAgree) {
  auto s = test::rcSetup("points");
  auto cell = test::rcCell("rc_inv", "(!A)");
  std::vector<PointRequest> req{{Edge::rise, 0.07e-9, 7e-15}, {Edge::fall, 0.07e-9, 7e-15}, {Edge::rise, 0.3e-9, 1e-15}};
  auto p = runPoints(s, cell, "A", "Y", req, "offgrid");
  ASSERT_EQ(p.size(), 3u);
  EXPECT_EQ(p[0].output_edge, Edge::fall);
  EXPECT_EQ(p[1].output_edge, Edge::rise);
  for (const auto &x : p) {
    auto e = analytic(x.request.transition_s, x.request.load_F);
    EXPECT_NEAR(x.delay_s, e.delay, std::max(1e-3 * e.delay, 0.05e-12));
    auto ind = independentTiming(test::rcIndependentSetup("points", "rc_inv"), test::rcCellsPath(), "A",
                                 x.request.input_edge, x.request.transition_s, x.request.load_F);
    EXPECT_EQ(ind.output_edge, x.output_edge);
    EXPECT_NEAR(ind.delay_s, x.delay_s, 0.05e-12) << "ngspice meas " << ind.delay_s << " vs Wulk " << x.delay_s;
    EXPECT_NEAR(ind.transition_s, x.transition_s, 0.05e-12) << "ngspice meas " << ind.transition_s << " vs Wulk " << x.transition_s;
  }
}

TEST(Nldm, RemovedNetlistIsAnError) {
  auto s = test::rcSetup("nldm_nonetlist");
  auto cell = test::rcCell("rc_inv", "(!A)");
  cell.path = std::string(WULK_TESTS_DIR) + "/cases/char/no_such_netlist.spice";
  EXPECT_THROW(characteriseNldm(s, cell, "A", "Y", {0.05e-9}, {5e-15}), wulk::Error);
}

TEST(Nldm, SenseFromEdges) {
  EXPECT_EQ(senseFromEdges(Edge::rise, Edge::fall, "x"), "positive_unate");
  EXPECT_EQ(senseFromEdges(Edge::fall, Edge::rise, "x"), "negative_unate");
  EXPECT_THROW(senseFromEdges(Edge::rise, Edge::rise, "x"), wulk::Error);
}

}  // namespace
