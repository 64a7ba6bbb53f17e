#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "spice/Measure.h"
#include "util/Error.h"

namespace {

using wulk::spice::Edge;

// Samples of a piecewise-linear waveform through (time, value) corners, every `dt`.
struct Wave {
  std::vector<double> t, v;
};

Wave pwl(const std::vector<std::pair<double, double>> &pts, double dt) {
  Wave w;
  for (double x = pts.front().first; x <= pts.back().first + 1e-18; x += dt) {
    std::size_t k = 0;
    while (k + 2 < pts.size() && x > pts[k + 1].first) ++k;
    double a = pts[k].first, b = pts[k + 1].first;
    double f = (x - a) / (b - a);
    w.t.push_back(x);
    w.v.push_back(pts[k].second + f * (pts[k + 1].second - pts[k].second));
  }
  return w;
}

std::string message(const std::function<void()> &f) {
  try {
    f();
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "";
}

TEST(Measure, CrossingsInterpolateLinearly) {
  std::vector<double> t{0, 1, 2, 3}, v{0, 1, 3, 0};
  auto c = wulk::spice::crossings(t, v, 2.0, 0, 3);
  ASSERT_EQ(c.size(), 2u);
  EXPECT_NEAR(c[0].time, 1.5, 1e-12);
  EXPECT_EQ(c[0].edge, Edge::rise);
  EXPECT_NEAR(c[1].time, 2.0 + 1.0 / 3.0, 1e-12);
  EXPECT_EQ(c[1].edge, Edge::fall);
}

TEST(Measure, SampleOnTheLevelCountsOnceAndTouchIsNoCrossing) {
  std::vector<double> t{0, 1, 2, 3, 4, 5}, v{0, 1, 2, 1, 1, 3};
  auto c = wulk::spice::crossings(t, v, 1.0, 0, 5);
  ASSERT_EQ(c.size(), 1u) << "0 -> 1 (on level) -> 2 is one rise; 2 -> 1 -> 1 -> 3 touches and goes back up";
  EXPECT_NEAR(c[0].time, 1.0, 1e-12);
  EXPECT_EQ(c[0].edge, Edge::rise);
}

TEST(Measure, DelayAndTransitionOfRampsAtKnownTimes) {
  // Input ramps 0 -> 1.8 V over 10..20 ps; output falls 1.8 -> 0 V over 30..50 ps.
  double ps = 1e-12;
  auto in = pwl({{0, 0}, {10 * ps, 0}, {20 * ps, 1.8}, {100 * ps, 1.8}}, 0.1 * ps);
  auto out = pwl({{0, 1.8}, {30 * ps, 1.8}, {50 * ps, 0}, {100 * ps, 0}}, 0.1 * ps);
  wulk::spice::Thresholds th;
  auto m = wulk::spice::measureEdge(in.t, in.v, out.v, Edge::rise, 0, 100 * ps, 0, 1.8, th, Edge::fall, "t");
  EXPECT_EQ(m.output_edge, Edge::fall);
  EXPECT_NEAR(m.input_time, 15 * ps, 1e-16);
  EXPECT_NEAR(m.output_time, 40 * ps, 1e-16);
  EXPECT_NEAR(m.delay, 25 * ps, 1e-16) << "delay " << m.delay;
  EXPECT_NEAR(m.transition, 12 * ps, 1e-16) << "20-80 % of a 20 ps ramp; transition " << m.transition;
}

TEST(Measure, SlewDerateDividesTheThresholdTime) {
  double ps = 1e-12;
  auto in = pwl({{0, 0}, {10 * ps, 0}, {20 * ps, 1.8}, {100 * ps, 1.8}}, 0.1 * ps);
  auto out = pwl({{0, 0}, {30 * ps, 0}, {50 * ps, 1.8}, {100 * ps, 1.8}}, 0.1 * ps);
  wulk::spice::Thresholds th;
  th.slew_derate = 0.6;
  auto m = wulk::spice::measureEdge(in.t, in.v, out.v, Edge::rise, 0, 100 * ps, 0, 1.8, th, std::nullopt, "t");
  EXPECT_EQ(m.output_edge, Edge::rise);
  EXPECT_NEAR(m.transition, 20 * ps, 1e-16) << "12 ps / 0.6; transition " << m.transition;
}

TEST(Measure, UnequalRiseAndFallThresholdsAreNotSwapped) {
  // Rise thresholds 10/90, fall thresholds 30/70: a 100 ps ramp gives 80 ps rising and 40 ps falling.
  double ps = 1e-12;
  wulk::spice::Thresholds th;
  th.slew_lower_rise = 0.1;
  th.slew_upper_rise = 0.9;
  th.slew_lower_fall = 0.3;
  th.slew_upper_fall = 0.7;
  auto in = pwl({{0, 0}, {10 * ps, 0}, {20 * ps, 1.8}, {400 * ps, 1.8}}, 0.5 * ps);
  auto up = pwl({{0, 0}, {50 * ps, 0}, {150 * ps, 1.8}, {400 * ps, 1.8}}, 0.5 * ps);
  auto down = pwl({{0, 1.8}, {50 * ps, 1.8}, {150 * ps, 0}, {400 * ps, 0}}, 0.5 * ps);
  auto r = wulk::spice::measureEdge(in.t, in.v, up.v, Edge::rise, 0, 400 * ps, 0, 1.8, th, std::nullopt, "r");
  auto f = wulk::spice::measureEdge(in.t, in.v, down.v, Edge::rise, 0, 400 * ps, 0, 1.8, th, std::nullopt, "f");
  EXPECT_NEAR(r.transition, 80 * ps, 1e-15) << "rise transition " << r.transition;
  EXPECT_NEAR(f.transition, 40 * ps, 1e-15) << "fall transition " << f.transition;
}

TEST(Measure, UnequalInputAndOutputThresholdsAreNotSwapped) {
  double ps = 1e-12;
  wulk::spice::Thresholds th;
  th.input_rise = 0.4;
  th.output_fall = 0.6;
  auto in = pwl({{0, 0}, {0 * ps, 0}, {100 * ps, 1.8}, {400 * ps, 1.8}}, 0.5 * ps);
  auto out = pwl({{0, 1.8}, {100 * ps, 1.8}, {200 * ps, 0}, {400 * ps, 0}}, 0.5 * ps);
  auto m = wulk::spice::measureEdge(in.t, in.v, out.v, Edge::rise, 0, 400 * ps, 0, 1.8, th, std::nullopt, "m");
  EXPECT_NEAR(m.input_time, 40 * ps, 1e-15);
  EXPECT_NEAR(m.output_time, 140 * ps, 1e-15);
  EXPECT_NEAR(m.delay, 100 * ps, 1e-15) << "delay " << m.delay;
}

TEST(Measure, WrongEdgeIsAnError) {
  double ps = 1e-12;
  auto in = pwl({{0, 0}, {10 * ps, 0}, {20 * ps, 1.8}, {100 * ps, 1.8}}, 0.1 * ps);
  auto out = pwl({{0, 0}, {30 * ps, 0}, {50 * ps, 1.8}, {100 * ps, 1.8}}, 0.1 * ps);
  wulk::spice::Thresholds th;
  auto msg = message([&] {
    wulk::spice::measureEdge(in.t, in.v, out.v, Edge::rise, 0, 100 * ps, 0, 1.8, th, Edge::fall, "point 3");
  });
  EXPECT_EQ(msg, "point 3: wrong edge: expected output fall, measured rise");
}

TEST(Measure, InputEdgeInTheWrongDirectionIsAnError) {
  double ps = 1e-12;
  auto in = pwl({{0, 1.8}, {10 * ps, 1.8}, {20 * ps, 0}, {100 * ps, 0}}, 0.1 * ps);
  auto out = pwl({{0, 0}, {30 * ps, 0}, {50 * ps, 1.8}, {100 * ps, 1.8}}, 0.1 * ps);
  wulk::spice::Thresholds th;
  auto msg = message([&] {
    wulk::spice::measureEdge(in.t, in.v, out.v, Edge::rise, 0, 100 * ps, 0, 1.8, th, std::nullopt, "p");
  });
  EXPECT_EQ(msg.rfind("p: input has no rise crossing of 0.9 V", 0), 0u) << msg;
}

TEST(Measure, NoOutputCrossingIsAnError) {
  double ps = 1e-12;
  auto in = pwl({{0, 0}, {10 * ps, 0}, {20 * ps, 1.8}, {100 * ps, 1.8}}, 0.1 * ps);
  auto out = pwl({{0, 1.8}, {100 * ps, 1.8}}, 0.1 * ps);
  wulk::spice::Thresholds th;
  auto msg = message([&] {
    wulk::spice::measureEdge(in.t, in.v, out.v, Edge::rise, 0, 100 * ps, 0, 1.8, th, std::nullopt, "p");
  });
  EXPECT_EQ(msg.rfind("p: output does not switch", 0), 0u) << msg;
  EXPECT_THROW(wulk::spice::settlingCrossing(in.t, out.v, 0.9, Edge::fall, 0, 100 * ps, "s"), wulk::Error);
}

TEST(Measure, OutputNotOnItsRailAtTheEndIsAnError) {
  double ps = 1e-12;
  auto in = pwl({{0, 0}, {10 * ps, 0}, {20 * ps, 1.8}, {100 * ps, 1.8}}, 0.1 * ps);
  auto out = pwl({{0, 1.8}, {30 * ps, 1.8}, {100 * ps, 0.1}}, 0.1 * ps);
  wulk::spice::Thresholds th;
  auto msg = message([&] {
    wulk::spice::measureEdge(in.t, in.v, out.v, Edge::rise, 0, 100 * ps, 0, 1.8, th, std::nullopt, "p");
  });
  EXPECT_EQ(msg.rfind("p: output did not settle", 0), 0u) << msg;
}

TEST(Measure, GlitchBeforeTheEdgeIsSkippedAndTheSettlingCrossingUsed) {
  // The output falls through 50 % once at 30 ps, bounces back above 50 % and falls for good at 60 ps.
  double ps = 1e-12;
  auto in = pwl({{0, 0}, {10 * ps, 0}, {20 * ps, 1.8}, {200 * ps, 1.8}}, 0.1 * ps);
  auto out = pwl({{0, 1.8}, {25 * ps, 1.8}, {35 * ps, 0.0}, {45 * ps, 1.8}, {55 * ps, 1.8}, {65 * ps, 0.0}, {200 * ps, 0}},
                 0.1 * ps);
  wulk::spice::Thresholds th;
  auto m = wulk::spice::measureEdge(in.t, in.v, out.v, Edge::rise, 0, 200 * ps, 0, 1.8, th, Edge::fall, "g");
  EXPECT_NEAR(m.output_time, 60 * ps, 1e-15) << "output time " << m.output_time;
  EXPECT_NEAR(m.transition, 6 * ps, 1e-15) << "transition " << m.transition;
  auto cs = wulk::spice::crossings(in.t, out.v, 0.9, 0, 200 * ps);
  EXPECT_EQ(cs.size(), 3u);
}

TEST(Measure, OvershootBeyondTheRailDoesNotMoveTheCrossings) {
  double ps = 1e-12;
  auto in = pwl({{0, 0}, {10 * ps, 0}, {20 * ps, 1.8}, {200 * ps, 1.8}}, 0.1 * ps);
  auto out = pwl({{0, 1.8}, {15 * ps, 2.0}, {30 * ps, 1.8}, {50 * ps, 0}, {60 * ps, -0.1}, {70 * ps, 0}, {200 * ps, 0}}, 0.1 * ps);
  wulk::spice::Thresholds th;
  auto m = wulk::spice::measureEdge(in.t, in.v, out.v, Edge::rise, 0, 200 * ps, 0, 1.8, th, Edge::fall, "o");
  EXPECT_NEAR(m.output_time, 40 * ps, 1e-15);
  EXPECT_NEAR(m.transition, 12 * ps, 1e-15);
}

TEST(Measure, DetectEdgesIgnoresGlitchesThatDoNotReachTheOtherSide) {
  std::vector<double> t, v;
  // low, a glitch to 1.2 V, back low, a full rise, a dip to 1.0 V, a full fall.
  std::vector<std::pair<double, double>> pts{{0, 0},   {1, 0},   {2, 1.2}, {3, 0},   {4, 0}, {5, 1.8},
                                             {6, 1.8}, {7, 1.0}, {8, 1.8}, {9, 1.8}, {10, 0}, {11, 0}};
  auto w = pwl(pts, 0.01);
  auto e = wulk::spice::detectEdges(w.t, w.v, 0, 1.8);
  ASSERT_EQ(e.size(), 2u);
  EXPECT_EQ(e[0].edge, Edge::rise);
  EXPECT_NEAR(e[0].time, 4.5, 0.011);
  EXPECT_EQ(e[1].edge, Edge::fall);
  EXPECT_NEAR(e[1].time, 9.5, 0.011);
}

TEST(Measure, IntegrateOfAConstantAndARamp) {
  std::vector<double> t{0, 1, 2, 3}, c{2, 2, 2, 2}, r{0, 1, 2, 3};
  EXPECT_NEAR(wulk::spice::integrate(t, c, 0.5, 2.5), 4.0, 1e-12);
  EXPECT_NEAR(wulk::spice::integrate(t, r, 0, 3), 4.5, 1e-12);
  EXPECT_NEAR(wulk::spice::integrate(t, r, 0.5, 1.5), 1.0, 1e-12);
}

TEST(Measure, MismatchedSizesAreAnError) {
  std::vector<double> t{0, 1, 2}, v{0, 1};
  EXPECT_THROW(wulk::spice::crossings(t, v, 0.5, 0, 2), wulk::Error);
}

}  // namespace
