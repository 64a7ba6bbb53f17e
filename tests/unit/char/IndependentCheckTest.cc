#include "char/IndependentCheck.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <string>

#include "TestCells.h"
#include "spice/DeckTemplate.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using namespace wulk::characterisation;
using wulk::spice::Edge;

std::string weakCell() { return std::string(WULK_TESTS_DIR) + "/cases/char/rc_weak.spice"; }

// The line after the first one that starts with `prefix`.
std::string lineAfter(const std::string &text, const std::string &prefix) {
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line))
    if (line.rfind(prefix, 0) == 0) {
      std::getline(in, line);
      return line;
    }
  return "<no line starting with " + prefix + ">";
}

TEST(IndependentCheck, RampCrossesTheSlewThresholdsInTransitionTimesDerate) {
  IndependentThresholds th;
  th.slew_lower_rise_pct = 20;
  th.slew_upper_rise_pct = 80;
  th.slew_lower_fall_pct = 30;
  th.slew_upper_fall_pct = 70;
  th.slew_derate = 1.0;
  EXPECT_NEAR(independentRamp(th, Edge::rise, 60e-12), 100e-12, 1e-24);
  EXPECT_NEAR(independentRamp(th, Edge::fall, 60e-12), 150e-12, 1e-24);
  th.slew_derate = 0.5;
  EXPECT_NEAR(independentRamp(th, Edge::rise, 60e-12), 50e-12, 1e-24);
  EXPECT_THROW(independentRamp(th, Edge::rise, 0.0), wulk::Error);
  EXPECT_THROW(independentRamp(th, Edge::rise, -1e-12), wulk::Error);
}

TEST(IndependentCheck, PwlIsOneLinearEdgeAfterTheStart) {
  EXPECT_EQ(independentPwl(1e-10, 2.5e-11, 0.0, 1.8), "0 0 1e-10 0 1.25e-10 1.8");
  EXPECT_EQ(independentPwl(1e-10, 2.5e-11, 1.8, 0.0), "0 1.8 1e-10 1.8 1.25e-10 0");
  EXPECT_EQ(indepNumber(1.0 / 3.0), "0.333333333333");
}

TEST(IndependentCheck, WindowFollowsTheRampAndTheLoad) {
  auto a = independentWindow(1e-9, 0.1e-12);
  EXPECT_DOUBLE_EQ(a.start_s, 0.1e-9);
  EXPECT_DOUBLE_EQ(a.ramp_s, 1e-9);
  // 0.1 ns start + 1 ns ramp + 2 ns + 50 ns/pF * 0.1 pF
  EXPECT_NEAR(a.stop_s, 8.1e-9, 1e-21);
  // min(1 ns / 100, 7 ns / 4000)
  EXPECT_NEAR(a.max_step_s, 1.75e-12, 1e-24);
  auto slower = independentWindow(2e-9, 0.1e-12), heavier = independentWindow(1e-9, 0.2e-12);
  EXPECT_NEAR(slower.stop_s - a.stop_s, 1e-9, 1e-21);
  EXPECT_NEAR(heavier.stop_s - a.stop_s, 5e-9, 1e-21);
  EXPECT_GT(heavier.max_step_s, a.max_step_s);
  auto fast = independentWindow(10e-12, 0.0005e-12);
  EXPECT_NEAR(fast.max_step_s, 0.1e-12, 1e-24);
  EXPECT_THROW(independentWindow(0.0, 1e-15), wulk::Error);
  EXPECT_THROW(independentWindow(1e-9, -1e-15), wulk::Error);
}

TEST(IndependentCheck, DecksCarryTheLibrarysTemperatureRampAndRusage) {
  auto s = test::rcIndependentSetup("decks", "rc_inv");
  s.temperature_C = 31.5;   // not ngspice's default 27 degC, nor the spec's 25
  auto r = independentTiming(s, test::rcCellsPath(), "A", Edge::rise, 60e-12, 5e-15);
  EXPECT_DOUBLE_EQ(r.temperature_C, 31.5);
  std::string ctl = wulk::readFile(r.deck_path);
  std::string cir_path = r.deck_path.substr(0, r.deck_path.size() - 3) + ".cir";
  std::string cir = wulk::readFile(cir_path);
  EXPECT_NE(cir.find("\n.temp 31.5\n"), std::string::npos) << cir;
  auto w = independentWindow(100e-12, 5e-15);
  EXPECT_NE(cir.find("VIN n_a 0 PWL(" + independentPwl(w.start_s, w.ramp_s, 0.0, 1.8) + ")"), std::string::npos) << cir;
  EXPECT_EQ(lineAfter(ctl, "source "), "shell sh " + wulk::spice::DeckTemplate::cpuProbePath());
  EXPECT_NE(ctl.find("tran " + indepNumber(w.max_step_s) + " " + indepNumber(w.stop_s) + " 0 " + indepNumber(w.max_step_s)),
            std::string::npos)
      << ctl;
  auto l = independentLeakage(s, test::rcCellsPath(), {{"A", 1}});
  EXPECT_DOUBLE_EQ(l.temperature_C, 31.5);
  EXPECT_EQ(lineAfter(wulk::readFile(l.deck_path), "source "), "shell sh " + wulk::spice::DeckTemplate::cpuProbePath());
  auto c = independentPinCap(s, test::rcCellsPath(), "A", Edge::rise, 60e-12, 5e-15);
  EXPECT_DOUBLE_EQ(c.temperature_C, 31.5);
  EXPECT_EQ(lineAfter(wulk::readFile(c.deck_path), "source "), "shell sh " + wulk::spice::DeckTemplate::cpuProbePath());
}

TEST(IndependentCheck, ThresholdsComeFromTheSetup) {
  // rc_inv: Y = KAPWR - A through 10k into the load. With output_threshold_pct_fall 40 the delay of
  // the falling output runs to 40 % of the swing, i.e. to where the RC response reaches 0.6.
  auto s = test::rcIndependentSetup("thresholds", "rc_inv");
  s.thresholds.output_fall_pct = 40.0;
  double t = 0.1e-9, c = 5e-15, T = t / 0.6, tau = 10e3 * c;
  auto r = independentTiming(s, test::rcCellsPath(), "A", Edge::rise, t, c);
  EXPECT_EQ(r.output_edge, Edge::fall);
  EXPECT_NEAR(r.delay_s, test::rcWhen(0.6, T, tau) - T / 2, 0.05e-12);
  auto mid = independentTiming(test::rcIndependentSetup("thresholds50", "rc_inv"), test::rcCellsPath(), "A", Edge::rise, t, c);
  EXPECT_NEAR(mid.delay_s, test::rcWhen(0.5, T, tau) - T / 2, 0.05e-12);
  EXPECT_GT(r.delay_s - mid.delay_s, 5e-12) << "40 % and 50 % gave the same delay";
}

TEST(IndependentCheck, SlowInputAtALargeLoadRunsToTheEnd) {
  // The kit's largest transition (1.5 ns) times 1.25 and times 2 into 0.19 pF (the inverter's largest
  // load): tau = 1.9 ns, the window still holds the settled output.
  auto s = test::rcIndependentSetup("slow", "rc_inv");
  for (double t : {1.875e-9, 3e-9}) {
    double T = t / 0.6, tau = 10e3 * 0.19e-12;
    auto r = independentTiming(s, test::rcCellsPath(), "A", Edge::fall, t, 0.19e-12);
    EXPECT_NEAR(r.delay_s, test::rcWhen(0.5, T, tau) - T / 2, 1e-3 * r.delay_s) << "transition " << t;
  }
}

TEST(IndependentCheck, OutputThatDoesNotSettleIsAnError) {
  // rc_weak: 100k into 10 fF, tau = 1 ns. The window leaves 2.5 ns after the ramp: the output passes
  // 20 % of its swing (1.6 tau) but is still 8 % off its rail at the end (2 % needs 3.9 tau).
  auto s = test::rcIndependentSetup("weak", "rc_weak");
  try {
    independentTiming(s, weakCell(), "A", Edge::rise, 0.1e-9, 10e-15);
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_NE(std::string(e.what()).find("output did not settle"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("indep_timing_rc_weak_A-Y_inrise"), std::string::npos) << e.what();
  }
}

TEST(IndependentCheck, RunAtAnotherTemperatureThanTheLibrarysIsAnError) {
  // A copy of the templates whose edge circuit lacks .temp: ngspice runs at its default 27 degC, and
  // the deck's own check refuses the run.
  auto dir = ::testing::TempDir() + "/indep_templates_notemp";
  std::filesystem::remove_all(dir);
  std::filesystem::copy(wulk::spice::DeckTemplate::templateDir(), dir);
  std::string cir = wulk::readFile(dir + "/indep_edge.cir.sp");
  auto p = cir.find(".temp {{TEMP_C}}\n");
  ASSERT_NE(p, std::string::npos);
  cir.replace(p, std::string(".temp {{TEMP_C}}\n").size(), "* (no .temp, {{TEMP_C}})\n");
  wulk::writeFile(dir + "/indep_edge.cir.sp", cir);
  const char *old = std::getenv("WULK_TEMPLATES");
  std::string saved = old ? old : "";
  setenv("WULK_TEMPLATES", dir.c_str(), 1);
  std::string what;
  try {
    independentTiming(test::rcIndependentSetup("notemp", "rc_inv"), test::rcCellsPath(), "A", Edge::rise, 0.1e-9, 5e-15);
  } catch (const wulk::Error &e) {
    what = e.what();
  }
  if (old) setenv("WULK_TEMPLATES", saved.c_str(), 1);
  else unsetenv("WULK_TEMPLATES");
  EXPECT_NE(what.find("ngspice ran at 27 degC, not at 25 degC"), std::string::npos) << what;
}

TEST(IndependentCheck, LeakageWhenStringAndSignsOnResistors) {
  // rc_inv with A high: KAPWR feeds 1.8 V / 1 Meg plus 1 uS * 1.8 V; VPB feeds 1.8 V / 2 Meg.
  auto l = independentLeakage(test::rcIndependentSetup("leak_signs", "rc_inv"), test::rcCellsPath(), {{"A", 1}});
  EXPECT_EQ(l.when, "A");
  EXPECT_NEAR(l.current_A.at("KAPWR"), -3.6e-6, 1e-15);
  EXPECT_NEAR(l.power_W.at("VPB"), 1.62e-6, 1e-15);
  EXPECT_NEAR(l.total_W, 8.10e-6, 1e-15);
  auto low = independentLeakage(test::rcIndependentSetup("leak_signs", "rc_inv"), test::rcCellsPath(), {{"A", 0}});
  EXPECT_EQ(low.when, "!A");
  EXPECT_THROW(independentLeakage(test::rcIndependentSetup("leak_signs", "rc_inv"), test::rcCellsPath(), {}), wulk::Error);
}

TEST(IndependentCheck, PinCapacitanceInsideTheSlewWindowPerEdge) {
  // rc_buf: 3 fF on A, the same on both edges.
  auto buf = independentPinCap(test::rcIndependentSetup("pincap", "rc_buf"), test::rcCellsPath(), "A", Edge::fall,
                               0.1e-9, 5e-15);
  EXPECT_NEAR(buf.capacitance_F, 3e-15, 1e-19);
  // rc_leaky_in: 1 fF and 1 Meg to VGND on A. The window (0.36 V to 1.44 V, 0.1 ns) holds 0.9 uA
  // * 0.1 ns = 0.09 fC of the resistor: + 0.0833 fF on the rise, - 0.0833 fF on the fall.
  auto s = test::rcIndependentSetup("pincap_leaky", "rc_leaky_in");
  auto rise = independentPinCap(s, test::rcCellsPath(), "A", Edge::rise, 0.1e-9, 5e-15);
  auto fall = independentPinCap(s, test::rcCellsPath(), "A", Edge::fall, 0.1e-9, 5e-15);
  EXPECT_NEAR(rise.capacitance_F, 1.08333e-15, 0.0005e-15) << "rise " << rise.capacitance_F << " fall " << fall.capacitance_F;
  EXPECT_NEAR(fall.capacitance_F, 0.91667e-15, 0.0005e-15) << "rise " << rise.capacitance_F << " fall " << fall.capacitance_F;
  // The window as ngspice measured it: from the first threshold the edge meets to the second.
  EXPECT_DOUBLE_EQ(rise.from_V, 0.36);
  EXPECT_DOUBLE_EQ(rise.to_V, 1.44);
  EXPECT_DOUBLE_EQ(fall.from_V, 1.44);
  EXPECT_DOUBLE_EQ(fall.to_V, 0.36);
  auto w = independentWindow(0.1e-9 / 0.6, 5e-15);
  EXPECT_NEAR(rise.from_s, w.start_s + 0.2 * w.ramp_s, 1e-16);
  EXPECT_NEAR(rise.to_s, w.start_s + 0.8 * w.ramp_s, 1e-16);
  EXPECT_NEAR(fall.from_s, w.start_s + 0.2 * w.ramp_s, 1e-16);
  EXPECT_GT(rise.charge_C, 0.0);
  EXPECT_LT(fall.charge_C, 0.0);
  std::string ctl = wulk::readFile(rise.deck_path);
  EXPECT_NE(ctl.find("meas tran t_from when v(n_a)=0.36 rise=1\n"), std::string::npos) << ctl;
  EXPECT_NE(ctl.find("meas tran t_to when v(n_a)=1.44 rise=1\n"), std::string::npos) << ctl;
  EXPECT_NE(ctl.find("meas tran q_in integ i(vin) from=t_from to=t_to\n"), std::string::npos) << ctl;
  EXPECT_NE(wulk::readFile(fall.deck_path).find("meas tran t_from when v(n_a)=1.44 fall=1\n"), std::string::npos);
}

TEST(IndependentCheck, PinCapacitanceWindowFromTheSetupsThresholds) {
  // Slew thresholds 30-50 % on the rise and 50-70 % on the fall: windows of 0.36 V and 0.2 of the
  // ramp, the input at 0.72 V and 1.08 V on average in them (as in PinCapTest's main-path case).
  auto s = test::rcIndependentSetup("pincap_3050", "rc_leaky_in");
  s.thresholds.slew_lower_rise_pct = 30.0;
  s.thresholds.slew_upper_rise_pct = 50.0;
  s.thresholds.slew_lower_fall_pct = 50.0;
  s.thresholds.slew_upper_fall_pct = 70.0;
  // The ramp follows the thresholds too: its whole swing lasts 0.1 ns / 0.2 = 0.5 ns.
  const double T = independentRamp(s.thresholds, Edge::rise, 0.1e-9), dt = 0.2 * T;
  EXPECT_NEAR(T, 0.5e-9, 1e-21);
  auto rise = independentPinCap(s, test::rcCellsPath(), "A", Edge::rise, 0.1e-9, 5e-15);
  auto fall = independentPinCap(s, test::rcCellsPath(), "A", Edge::fall, 0.1e-9, 5e-15);
  EXPECT_NEAR(rise.capacitance_F, 1e-15 + 0.72 / 1e6 * dt / 0.36, 0.0005e-15);
  EXPECT_NEAR(fall.capacitance_F, 1e-15 - 1.08 / 1e6 * dt / 0.36, 0.0005e-15);
}

}  // namespace
