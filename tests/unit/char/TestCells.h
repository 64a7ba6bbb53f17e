#pragma once
/// @file TestCells.h
/// @brief Setup and netlists of the linear stand-in cells in tests/cases/char/rc_cells.spice, for
/// characterisation tests that run ngspice without device models.

#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "char/CellNetlist.h"
#include "char/CharSetup.h"
#include "char/IndependentSetup.h"
#include "liberty/Parser.h"

namespace wulk::characterisation::test {

/// @brief Output of a first-order RC (time constant tau) driven by a linear 0 -> 1 ramp of length T,
/// normalized to 0..1: the closed form the stand-in cells' runs are checked against.
inline double rcRamp(double t, double T, double tau) {
  if (t <= 0) return 0.0;
  if (t <= T) return (t - tau + tau * std::exp(-t / tau)) / T;
  double yT = (T - tau + tau * std::exp(-T / tau)) / T;
  return 1.0 + (yT - 1.0) * std::exp(-(t - T) / tau);
}

/// @brief The time at which rcRamp reaches `level` (bisection).
inline double rcWhen(double level, double T, double tau) {
  double lo = 0, hi = T + 50 * tau;
  for (int i = 0; i < 200; ++i) {
    double m = 0.5 * (lo + hi);
    (rcRamp(m, T, tau) < level ? lo : hi) = m;
  }
  return 0.5 * (lo + hi);
}

/// @brief A setup with the empty model library, 25 degC, 1.8 V supplies, 50/20/80 thresholds and a
/// linear driver ramp whose whole length is transition / 0.6.
inline CharSetup rcSetup(const std::string &run_name) {
  CharSetup s;
  std::string cases = std::string(WULK_TESTS_DIR) + "/cases/char/";
  s.model_lib = cases + "empty_models.lib";
  s.model_section = "tt";
  s.run_dir = ::testing::TempDir() + "/char_" + run_name;
  s.supply_V = {{"KAPWR", 1.8}, {"VGND", 0.0}, {"VNB", 0.0}, {"VPB", 1.8}, {"VPWR", 1.8}};
  s.driver.transitions_s = {0.01e-9, 1.5e-9};
  s.driver.voltages = {0.0, 0.5, 1.0};
  s.driver.times_s = {0.0, 0.01e-9 / 1.2, 0.01e-9 / 0.6, 0.0, 1.5e-9 / 1.2, 1.5e-9 / 0.6};
  s.settle_s = 2e-9;
  return s;
}

/// @brief The stand-in cell `name` (rc_inv, rc_buf, rc_leaky_in) with `function` on its output.
inline CellNetlist rcCell(const std::string &name, const std::string &function) {
  std::string out = name == "rc_buf" ? "X" : "Y";
  return CellNetlist::fromSpice(std::string(WULK_TESTS_DIR) + "/cases/char/rc_cells.spice", name, {"A"}, out, function,
                                {"KAPWR", "VGND", "VNB", "VPB", "VPWR"});
}

/// @brief The independent setup of stand-in cell `cell`, read from tests/cases/char/indep_rc.lib,
/// with the empty model library and a run folder of its own.
inline IndependentSetup rcIndependentSetup(const std::string &run_name, const std::string &cell) {
  std::string cases = std::string(WULK_TESTS_DIR) + "/cases/char/";
  IndependentSetup s = readIndependentSetup(liberty::Parser::parseFile(cases + "indep_rc.lib"), cell);
  s.sim.model_lib = cases + "empty_models.lib";
  s.sim.model_section = "tt";
  s.run_dir = ::testing::TempDir() + "/indep_" + run_name;
  return s;
}

/// @brief The file holding the stand-in cells.
inline std::string rcCellsPath() { return std::string(WULK_TESTS_DIR) + "/cases/char/rc_cells.spice"; }

}  // namespace wulk::characterisation::test
