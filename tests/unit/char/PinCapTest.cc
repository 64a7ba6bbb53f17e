// Pin capacitance: the slew-window charge on synthetic waveforms (no SPICE), and through ngspice on
// the linear stand-in cells of tests/cases/char/rc_cells.spice.
#include "char/PinCap.h"

#include <gtest/gtest.h>

#include <cmath>
#include <algorithm>
#include <functional>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "TestCells.h"
#include "util/Error.h"

namespace {

using namespace wulk::characterisation;
using wulk::spice::Edge;
using wulk::spice::Thresholds;

// A two-edge input like one arc-sweep point: low until rise_at, a linear ramp of `ramp` to high,
// high until fall_at, a linear ramp down, low to the end. Sampled on an uneven grid (steps growing and
// shrinking) with the ramp corners as samples, as ngspice's breakpoints make them.
struct Waves {
  double low = 0.0, high = 1.8;
  double rise_at = 0.1e-9, fall_at = 2.5e-9, ramp = 0.2e-9, stop = 5e-9;
  std::vector<double> t, vin, vout;

  double in(double x) const {
    if (x <= rise_at) return low;
    if (x <= rise_at + ramp) return low + (high - low) * (x - rise_at) / ramp;
    if (x <= fall_at) return high;
    if (x <= fall_at + ramp) return high - (high - low) * (x - fall_at) / ramp;
    return low;
  }
  // d(vin)/dt
  double slope(double x) const {
    if (x > rise_at && x < rise_at + ramp) return (high - low) / ramp;
    if (x > fall_at && x < fall_at + ramp) return -(high - low) / ramp;
    return 0.0;
  }
  void sample() {
    t.clear();
    std::vector<double> corners{0.0, rise_at, rise_at + ramp, fall_at, fall_at + ramp, stop};
    for (std::size_t k = 0; k + 1 < corners.size(); ++k) {
      double a = corners[k], b = corners[k + 1];
      int n = 37 + 11 * static_cast<int>(k);
      for (int i = 0; i < n; ++i) {
        double u = static_cast<double>(i) / n;
        t.push_back(a + (b - a) * (u + 0.07 * std::sin(6.283185307 * u) / 6.283185307));
      }
    }
    t.push_back(stop);
    vin.clear();
    for (double x : t) vin.push_back(in(x));
  }
  std::vector<double> current(const std::function<double(double)> &i) const {
    std::vector<double> out;
    for (double x : t) out.push_back(i(x));
    return out;
  }
};

Thresholds th(double lower_rise, double upper_rise, double lower_fall, double upper_fall) {
  Thresholds h;
  h.slew_lower_rise = lower_rise;
  h.slew_upper_rise = upper_rise;
  h.slew_lower_fall = lower_fall;
  h.slew_upper_fall = upper_fall;
  return h;
}

// The sweep point of `w` with current `i` into the pin, both edges measured as runArcSweep does.
SweepResult sweep(const Waves &w, const std::vector<double> &i, const Thresholds &h) {
  SweepResult r;
  r.wave_path = "synthetic";
  for (auto [e, from, to, out] : {std::tuple{Edge::rise, w.rise_at, w.fall_at, &r.input_rise},
                                  std::tuple{Edge::fall, w.fall_at, w.stop, &r.input_fall}}) {
    auto s = slewWindowCharge(w.t, w.vin, i, e, from, to, w.low, w.high, h, "synthetic");
    out->input_window_from_s = s.from_s;
    out->input_window_to_s = s.to_s;
    out->input_window_dV = s.to_V - s.from_V;
    out->input_charge_C = s.charge_C;
  }
  return r;
}

TEST(PinCapWindow, LinearRampIntoACapacitorGivesItForAnyWindow) {
  Waves w;
  w.sample();
  const double C = 2.7e-15;
  auto i = w.current([&](double x) { return C * w.slope(x); });
  for (auto h : {th(0.2, 0.8, 0.2, 0.8), th(0.1, 0.9, 0.3, 0.7), th(0.05, 0.45, 0.6, 0.95)}) {
    for (auto [e, from, to] : {std::tuple{Edge::rise, w.rise_at, w.fall_at}, std::tuple{Edge::fall, w.fall_at, w.stop}}) {
      auto s = slewWindowCharge(w.t, w.vin, i, e, from, to, w.low, w.high, h, "ramp");
      EXPECT_NEAR(s.capacitance_F(), C, 1e-12 * C) << toString(e) << " " << h.slew_lower_rise;
      const bool rise = e == Edge::rise;
      // The window runs from the first threshold the edge meets to the second.
      EXPECT_NEAR(s.from_V, 1.8 * (rise ? h.slew_lower_rise : h.slew_upper_fall), 1e-12);
      EXPECT_NEAR(s.to_V, 1.8 * (rise ? h.slew_upper_rise : h.slew_lower_fall), 1e-12);
      EXPECT_GT(s.to_s, s.from_s);
    }
  }
  auto c = pinCapFromSweep(sweep(w, i, th(0.2, 0.8, 0.2, 0.8)), "A", 1.8);
  EXPECT_NEAR(c.rise_F, C, 1e-12 * C);
  EXPECT_NEAR(c.fall_F, C, 1e-12 * C);
  EXPECT_NEAR(c.capacitance_F, C, 1e-12 * C);
}

TEST(PinCapWindow, ChargeOutsideTheWindowDoesNotCount) {
  // A capacitor plus a charge pulse of 1 fC after each ramp (in the settling): the whole edge's
  // charge would hold it, the window's does not.
  Waves w;
  w.sample();
  const double C = 2e-15;
  auto pulse = [&](double x, double at) { return (x > at && x < at + 0.5e-9) ? 1e-15 / 0.5e-9 : 0.0; };
  auto i = w.current([&](double x) { return C * w.slope(x) + pulse(x, w.rise_at + w.ramp + 0.2e-9) - pulse(x, w.fall_at + w.ramp + 0.2e-9); });
  auto c = pinCapFromSweep(sweep(w, i, th(0.2, 0.8, 0.2, 0.8)), "A", 1.8);
  EXPECT_NEAR(c.rise_F, C, 1e-3 * C);
  EXPECT_NEAR(c.fall_F, C, 1e-3 * C);
}

// Gate-drain coupling to an output that moves during the window on one edge only: pin current
// C1 dVin/dt + Cm d(Vin - Vout)/dt, the output an inverted ramp of the same length that starts at
// the input's 50 % point on the rising input and after the window on the falling input. Over each
// whole edge the charge is (C1 + 2 Cm) * swing on both edges; inside the window it differs.
TEST(PinCapWindow, RiseAndFallComeApartWhereTheWholeEdgeGivesThemEqual) {
  Waves w;
  const double C1 = 2e-15, Cm = 0.5e-15;
  const double out_rise_start = w.rise_at + 0.5 * w.ramp;   // output falls from here
  const double out_fall_start = w.fall_at + 0.9 * w.ramp;   // output rises from here (window ends at 0.8)
  auto vout_slope = [&](double x) {
    if (x > out_rise_start && x < out_rise_start + w.ramp) return -1.8 / w.ramp;
    if (x > out_fall_start && x < out_fall_start + w.ramp) return 1.8 / w.ramp;
    return 0.0;
  };
  w.sample();
  // The output's corners are samples too.
  for (double c : {out_rise_start, out_rise_start + w.ramp, out_fall_start, out_fall_start + w.ramp}) {
    auto it = std::lower_bound(w.t.begin(), w.t.end(), c);
    if (*it != c) w.t.insert(it, c);
  }
  w.vin.clear();
  for (double x : w.t) w.vin.push_back(w.in(x));
  std::vector<double> i;
  for (std::size_t k = 0; k < w.t.size(); ++k) {
    // The slope of a sample on a corner: that of the interval after it.
    double x = k + 1 < w.t.size() ? 0.5 * (w.t[k] + w.t[k + 1]) : w.t[k];
    i.push_back(C1 * w.slope(x) + Cm * (w.slope(x) - vout_slope(x)));
  }
  // Trapezoids of a current with steps at the corners: integrate the midpoint current per interval
  // instead, so the whole-edge sums below are exact.
  auto charge = [&](double a, double b) {
    double q = 0.0;
    for (std::size_t k = 0; k + 1 < w.t.size(); ++k) {
      double lo = std::max(a, w.t[k]), hi = std::min(b, w.t[k + 1]);
      if (hi > lo) q += i[k] * (hi - lo);
    }
    return q;
  };
  const double whole_rise = charge(w.rise_at, w.fall_at) / 1.8, whole_fall = -charge(w.fall_at, w.stop) / 1.8;
  EXPECT_NEAR(whole_rise, C1 + 2 * Cm, 1e-9 * C1);
  EXPECT_NEAR(whole_fall, C1 + 2 * Cm, 1e-9 * C1);
  // Window 20-80 % of a 0.2 ns ramp: on the rise the output falls 0.3 of its swing inside it (from
  // 50 % to 80 % of the input ramp), so Cm sees 0.6 + 0.3 of 1.8 V over 0.6 of it: C1 + 1.5 Cm. On the
  // fall the output stays: C1 + Cm.
  const double rise_expect = C1 + 1.5 * Cm, fall_expect = C1 + Cm;
  SweepResult r;
  r.wave_path = "synthetic";
  // slewWindowCharge on a current held constant between samples: sample it as the step function's
  // values at both sides of each corner, so the trapezoid rule is exact.
  std::vector<double> t2, v2, i2;
  for (std::size_t k = 0; k + 1 < w.t.size(); ++k) {
    t2.push_back(w.t[k]);
    v2.push_back(w.in(w.t[k]));
    i2.push_back(i[k]);
    t2.push_back(w.t[k + 1] - 1e-24);
    v2.push_back(w.in(w.t[k + 1] - 1e-24));
    i2.push_back(i[k]);
  }
  for (auto [e, from, to, out] : {std::tuple{Edge::rise, w.rise_at, w.fall_at, &r.input_rise},
                                  std::tuple{Edge::fall, w.fall_at, w.stop, &r.input_fall}}) {
    auto s = slewWindowCharge(t2, v2, i2, e, from, to, w.low, w.high, th(0.2, 0.8, 0.2, 0.8), "coupled");
    out->input_window_dV = s.to_V - s.from_V;
    out->input_charge_C = s.charge_C;
  }
  auto c = pinCapFromSweep(r, "A", 1.8);
  EXPECT_NEAR(c.rise_F, rise_expect, 1e-6 * C1) << "rise " << c.rise_F << " fall " << c.fall_F;
  EXPECT_NEAR(c.fall_F, fall_expect, 1e-6 * C1) << "rise " << c.rise_F << " fall " << c.fall_F;
  EXPECT_NEAR(c.capacitance_F, 0.5 * (rise_expect + fall_expect), 1e-6 * C1);
  EXPECT_GT(c.rise_F - c.fall_F, 0.2 * Cm) << "rise and fall not apart";
}

TEST(PinCapWindow, SwappedEdgesFail) {
  Waves w;
  w.sample();
  const double C = 2e-15;
  auto i = w.current([&](double x) { return C * w.slope(x); });
  const auto h = th(0.2, 0.8, 0.2, 0.8);
  // A falling window asked for on the rising half of the point, and the other way round.
  EXPECT_THROW(slewWindowCharge(w.t, w.vin, i, Edge::fall, w.rise_at, w.fall_at, 0.0, 1.8, h, "x"), wulk::Error);
  EXPECT_THROW(slewWindowCharge(w.t, w.vin, i, Edge::rise, w.fall_at, w.stop, 0.0, 1.8, h, "x"), wulk::Error);
  // A span holding both edges is not one edge's window.
  try {
    slewWindowCharge(w.t, w.vin, i, Edge::rise, 0.0, w.stop, 0.0, 1.8, h, "both edges");
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_NE(std::string(e.what()).find("both edges: the input crosses 0.36 V between 0 s and 5e-09 s 2 times"),
              std::string::npos)
        << e.what();
  }
  // The edges of a sweep point swapped: each window's voltage change has the other edge's sign.
  auto r = sweep(w, i, h);
  std::swap(r.input_rise, r.input_fall);
  try {
    pinCapFromSweep(r, "A", 1.8);
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_NE(std::string(e.what()).find("pin capacitance of A from synthetic: the rising slew window's voltage change -1.08 V"),
              std::string::npos)
        << e.what();
  }
  // A current of the wrong sign (the source's own branch current, not the current into the pin).
  auto neg = w.current([&](double x) { return -C * w.slope(x); });
  EXPECT_THROW(pinCapFromSweep(sweep(w, neg, h), "A", 1.8), wulk::Error);
  // Slew thresholds upside down, a window swing past the whole swing.
  EXPECT_THROW(slewWindowCharge(w.t, w.vin, i, Edge::rise, w.rise_at, w.fall_at, 0.0, 1.8, th(0.8, 0.2, 0.2, 0.8), "x"),
               wulk::Error);
  EXPECT_THROW(pinCapFromSweep(sweep(w, i, h), "A", 1.0), wulk::Error);
}

TEST(PinCapWindow, UnequalRiseAndFallInBothOrders) {
  // A capacitor on the pin with a 1 Meg resistor to ground (rc_leaky_in's input): inside the window
  // the resistor adds charge on the rise and takes it on the fall. Then the same with the resistor to
  // the high rail, which turns the order of rise and fall round.
  Waves w;
  w.sample();
  const double C = 1e-15, R = 1e6;
  // Window 20-80 %: mean input 0.9 V over 0.6 of the ramp, 1.08 V of swing.
  const double extra = 0.9 / R * 0.6 * w.ramp / 1.08;
  auto to_ground = pinCapFromSweep(sweep(w, w.current([&](double x) { return C * w.slope(x) + w.in(x) / R; }),
                                         th(0.2, 0.8, 0.2, 0.8)),
                                   "A", 1.8);
  EXPECT_NEAR(to_ground.rise_F, C + extra, 1e-6 * C);
  EXPECT_NEAR(to_ground.fall_F, C - extra, 1e-6 * C);
  auto to_high = pinCapFromSweep(sweep(w, w.current([&](double x) { return C * w.slope(x) - (1.8 - w.in(x)) / R; }),
                                       th(0.2, 0.8, 0.2, 0.8)),
                                 "A", 1.8);
  EXPECT_NEAR(to_high.rise_F, C - extra, 1e-6 * C);
  EXPECT_NEAR(to_high.fall_F, C + extra, 1e-6 * C);
  EXPECT_NEAR(to_ground.capacitance_F, C, 1e-6 * C);
  EXPECT_NEAR(to_high.capacitance_F, C, 1e-6 * C);
}

// Through ngspice: rc_inv has 2 fF on A, rc_buf 3 fF; rc_leaky_in 1 fF and 1 Meg to VGND. The
// linear driver ramp lasts transition / 0.6, so the 20-80 % window lasts the transition.
TEST(PinCap, LinearInputIsItsCapacitorOnBothEdges) {
  auto s = test::rcSetup("pincap");
  auto inv = characterisePinCap(s, test::rcCell("rc_inv", "(!A)"), "A", "Y", 0.1e-9, 5e-15);
  EXPECT_NEAR(inv.rise_F, 2e-15, 1e-19);
  EXPECT_NEAR(inv.fall_F, 2e-15, 1e-19);
  EXPECT_NEAR(inv.capacitance_F, 2e-15, 1e-19);
  auto buf = characterisePinCap(s, test::rcCell("rc_buf", "(A)"), "A", "X", 0.1e-9, 5e-15);
  EXPECT_NEAR(buf.capacitance_F, 3e-15, 1e-19);
  EXPECT_LT(inv.capacitance_F, buf.capacitance_F) << "cells swapped";
}

TEST(PinCap, RiseAndFallOfALeakyInputAreNotSwapped) {
  // Window: 0.36 V to 1.44 V in 0.1 ns; the resistor draws 0.9 V / 1 Meg on average: 0.09 fC over
  // 1.08 V = 0.0833 fF added on the rise and taken on the fall.
  auto c = characterisePinCap(test::rcSetup("pincap_leaky"), test::rcCell("rc_leaky_in", "(!A)"), "A", "Y", 0.1e-9, 5e-15);
  EXPECT_NEAR(c.rise_F, 1.08333e-15, 0.0005e-15) << "rise " << c.rise_F << " fall " << c.fall_F;
  EXPECT_NEAR(c.fall_F, 0.91667e-15, 0.0005e-15) << "rise " << c.rise_F << " fall " << c.fall_F;
  EXPECT_NEAR(c.capacitance_F, 1.0e-15, 0.0005e-15);
  // Slew thresholds 30-50 % on the rise and 50-70 % on the fall: each window lasts 0.2 of the
  // 0.1667 ns ramp and spans 0.36 V; the input stands at 0.72 V on average in the rising window and
  // at 1.08 V in the falling one.
  auto s = test::rcSetup("pincap_leaky_3050");
  s.thresholds.slew_lower_rise = 0.3;
  s.thresholds.slew_upper_rise = 0.5;
  s.thresholds.slew_lower_fall = 0.5;
  s.thresholds.slew_upper_fall = 0.7;
  auto d = characterisePinCap(s, test::rcCell("rc_leaky_in", "(!A)"), "A", "Y", 0.1e-9, 5e-15);
  const double T = 0.1e-9 / 0.6, dt = 0.2 * T, dv = 0.36;
  EXPECT_NEAR(d.rise_F, 1e-15 + 0.72 / 1e6 * dt / dv, 0.0005e-15);
  EXPECT_NEAR(d.fall_F, 1e-15 - 1.08 / 1e6 * dt / dv, 0.0005e-15);
}

}  // namespace
