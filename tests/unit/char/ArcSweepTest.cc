#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <string>
#include <vector>

#include "char/ArcSweep.h"
#include "util/Error.h"

namespace {

using namespace wulk::characterisation;

// The kit's index_1 of both cells and its loads (index_2) per cell, in SI units.
const std::vector<double> kTransitions{0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.122474e-9,
                                       0.282311e-9, 0.650743e-9, 1.5e-9};
const std::vector<double> kInvLoads{0.0005e-12, 0.00134725e-12, 0.00363017e-12, 0.00978149e-12,
                                    0.0263562e-12, 0.0710169e-12, 0.191355e-12};
const std::vector<double> kBufLoads{0.0005e-12, 0.00126468e-12, 0.00319885e-12, 0.00809106e-12,
                                    0.0204652e-12, 0.0517641e-12, 0.13093e-12};

// The kit's normalized_driver_waveform is linear: the whole ramp lasts transition / 0.6.
CharSetup kitLikeSetup() {
  CharSetup s;
  s.driver.transitions_s = {0.01e-9, 1.5e-9};
  s.driver.voltages = {0.0, 0.5, 1.0};
  s.driver.times_s = {0.0, 0.01e-9 / 1.2, 0.01e-9 / 0.6, 0.0, 1.5e-9 / 1.2, 1.5e-9 / 0.6};
  return s;
}

double written(double x) { return std::strtod(deckNumber(x).c_str(), nullptr); }

double worst(const std::vector<double> &c) { return *std::min_element(c.begin(), c.end()); }

TEST(ArcSweepTiming, ClearanceReproducesNgspiceLastStepsOnTheKitRamp) {
  // Transition 1.5 ns: ramp 2.5 ns from 0.1 ns, settle 8 ns. ngspice-45 (tmax 1 ps) took last steps
  // of 0.72 ps before 0.1 ns and 0.5 ps before 1.35 ns, 2.6 ns and 10.6 ns.
  std::vector<double> bp{0.0, 0.1e-9, 1.35e-9, 2.6e-9, 10.6e-9, 11.85e-9, 13.1e-9, 21.1e-9};
  auto c = fixedStepClearance(bp, 1e-12, 1e-12);
  ASSERT_EQ(c.size(), bp.size() - 1);
  EXPECT_NEAR(c[0], 0.28, 1e-9);
  for (std::size_t i = 1; i < c.size(); ++i) EXPECT_NEAR(c[i], 0.5, 1e-9) << "stretch " << i;
}

TEST(ArcSweepTiming, ClearanceIsZeroWhereNgspiceAborted) {
  // Transition 1.5 ns with the ramp 1.25x slower: half ramps of 1.5625 ns = 1.5 ps of growing steps
  // and 1561 steps of 1 ps. ngspice-45 landed 7e-23 s past 1.6625 ns, then 1.26e-22 s short of
  // 3.225 ns, and aborted there.
  std::vector<double> bp{0.0, 0.1e-9, 1.6625e-9, 3.225e-9, 11.225e-9, 12.7875e-9, 14.35e-9, 22.35e-9};
  auto c = fixedStepClearance(bp, 1e-12, 1e-12);
  EXPECT_LT(c[1], 1e-6);
  EXPECT_LT(c[2], 1e-6);
  EXPECT_LT(c[4], 1e-6);
  EXPECT_LT(c[5], 1e-6);
  EXPECT_NEAR(c[3], 0.5, 1e-9);   // the 8 ns settles
  EXPECT_NEAR(c[6], 0.5, 1e-9);
  // A TMAX 0.1 % lower moves every stretch off the grid.
  EXPECT_GE(worst(fixedStepClearance(bp, 0.999e-12, 0.999e-12)), 0.01);
}

TEST(ArcSweepTiming, ClearanceOfShortStretchesAndGrowingSteps) {
  // Stretches shorter than the growing steps: 0.1 ns then a 2 ps ramp at tmax 0.1 ps (ramp / 20).
  std::vector<double> bp{0.0, 0.1e-9, 0.101e-9, 0.102e-9, 1e-9};
  auto c = fixedStepClearance(bp, 0.1e-12, 0.1e-12);
  ASSERT_EQ(c.size(), 4u);
  // 1 ps after a breakpoint: steps 0.01, 0.02, 0.04, 0.08 ps, then 0.1 ps: 8.5 steps of 0.1 ps.
  EXPECT_NEAR(c[1], 0.5, 1e-9);
  EXPECT_NEAR(c[2], 0.5, 1e-9);
}

TEST(ArcSweepTiming, MalformedBreakpointsAreErrors) {
  EXPECT_THROW(fixedStepClearance({0.0}, 1e-12, 1e-12), wulk::Error);
  EXPECT_THROW(fixedStepClearance({1e-10, 2e-10}, 1e-12, 1e-12), wulk::Error);
  EXPECT_THROW(fixedStepClearance({0.0, 2e-10, 2e-10}, 1e-12, 1e-12), wulk::Error);
  EXPECT_THROW(fixedStepClearance({0.0, 2e-10}, 1e-12, 0.0), wulk::Error);
}

TEST(ArcSweepTiming, KitGridKeepsTheFormerStepLimit) {
  auto s = kitLikeSetup();
  for (const auto *loads : {&kInvLoads, &kBufLoads})
    for (double tr : kTransitions)
      for (double c : *loads) {
        auto t = sweepTiming(s, tr, c);
        double ramp = s.driver.duration(tr);
        EXPECT_EQ(t.ramp_s, ramp);
        EXPECT_EQ(t.settle_s, std::max(s.settle_s, s.settle_per_load_s_per_F * c)) << "transition " << tr << " load " << c;
        EXPECT_EQ(t.start_s, s.start_s);
        EXPECT_EQ(t.stop_s, s.start_s + ramp + t.settle_s);
        EXPECT_EQ(t.settle_factor, 1.0);
        EXPECT_EQ(t.tmax_s, written(std::min(s.max_step_s, ramp / 20.0))) << "transition " << tr << " load " << c;
      }
  // A retry doubles the time after the ramp; a factor below 1 is an error.
  auto t2 = sweepTiming(s, kTransitions[0], kInvLoads.back(), 2.0);
  EXPECT_EQ(t2.settle_s, 2.0 * sweepTiming(s, kTransitions[0], kInvLoads.back()).settle_s);
  EXPECT_THROW(sweepTiming(s, kTransitions[0], kInvLoads.back(), 0.5), wulk::Error);
}

TEST(ArcSweepTiming, SlowRampsGetAClearStepLimit) {
  auto s = kitLikeSetup();
  for (double scale : {1.25, 2.0, 3.0})
    for (double c : {kInvLoads.front(), kInvLoads.back()}) {
      double tr = scale * 1.5e-9;
      auto t = sweepTiming(s, tr, c);
      EXPECT_NEAR(t.ramp_s, scale * 2.5e-9, 1e-21);
      EXPECT_LE(t.tmax_s, 1e-12);
      EXPECT_GE(t.tmax_s, 0.9e-12);
      auto bp = sweepCorners(s, tr, t);
      bp.push_back(written(t.stop_s));
      EXPECT_GE(worst(fixedStepClearance(bp, t.tmax_s, t.tmax_s)), 0.01) << "x" << scale << " load " << c;
    }
}

TEST(ArcSweepTiming, SettleFollowsTheLoad) {
  auto s = kitLikeSetup();
  auto t = sweepTiming(s, 0.1e-9, 0.5e-12);   // 0.5 pF at 40 ns/pF: 20 ns
  EXPECT_NEAR(t.settle_s, 20e-9, 1e-20);
  EXPECT_NEAR(t.stop_s, s.start_s + t.ramp_s + 20e-9, 1e-20);
  auto bp = sweepCorners(s, 0.1e-9, t);
  ASSERT_EQ(bp.size(), 4u);   // 0 and the ramp's three points
  EXPECT_EQ(bp[0], 0.0);
  EXPECT_NEAR(bp[3] - bp[1], t.ramp_s, 1e-18);
  s.settle_per_load_s_per_F = 0.0;
  EXPECT_EQ(sweepTiming(s, 0.1e-9, 0.5e-12).settle_s, s.settle_s);
}

TEST(ArcSweepTiming, CornersAreTheDeckText) {
  auto s = kitLikeSetup();
  auto t = sweepTiming(s, 0.0531329e-9, 0.0097815e-12);
  for (double x : sweepCorners(s, 0.0531329e-9, t)) EXPECT_EQ(x, written(x));
}

}  // namespace
