#pragma once
/// @file CharSetup.h
/// @brief Everything a characterisation run needs to know besides the cell: simulator, models,
/// corner, solver tolerances, supplies, thresholds, driver waveform, run folder. SI units.

#include <map>
#include <optional>
#include <string>

#include "char/DriverWaveform.h"
#include "spice/Measure.h"

namespace wulk::characterisation {

/// @brief Simulator, models and corner for characterisation (SI units throughout).
struct CharSetup {
  std::string ngspice = "ngspice";    ///< program name on PATH or path
  std::string model_lib;              ///< .lib file of the models
  std::string model_section = "tt";   ///< section in model_lib
  std::string spinit;                 ///< copied to <run_dir>/.spiceinit (may be empty)
  double temperature_C = 25.0;
  double gmin_S = 1e-15;              ///< ngspice option gmin (spec.json ngspice.gmin_S)
  double abstol_A = 1e-18;            ///< ngspice option abstol for leakage (op); small enough for fA currents
  double tran_abstol_A = 1e-12;       ///< abstol for transients (ngspice default); 1e-18 stalls the time step
  /// A state's total leakage below -leakage_floor_W is an error (spec.json
  /// limits.self_check_floor_power_W, the solver's floor; docs/SPEC.md section 6). Unset: any total
  /// below zero is an error, since no floor says how far below zero the solver may land.
  std::optional<double> leakage_floor_W;
  std::map<std::string, double> supply_V;   ///< pg_pin name -> volts, e.g. KAPWR 1.8, VGND 0
  double logic_low_V = 0.0;           ///< input low level
  double logic_high_V = 1.8;          ///< input high level (the related_power_pin's voltage)
  spice::Thresholds thresholds;
  DriverWaveform driver;
  std::string run_dir;                ///< one per worker; created
  /// Least time after the input ramp of each edge's run before it stops: the output must be within
  /// 2 % of its rail by then (runArcSweep runs a point again with the time doubled when it is not).
  double settle_s = 1e-9;
  /// Time after the input ramp per farad of load, when that is longer than settle_s: 40 ns/pF.
  /// Measured on the kit grid (ngspice set, plain netlists): to stay within 2 % of its rail the
  /// output needs 3.6 ns after the ramp at 0.131 pF (clkbufkapwr_1, 27 ns/pF) and 2.5 ns at
  /// 0.191 pF (clkinvkapwr_1, 13 ns/pF). A weaker output needs longer (isobufsrc_1's rise: 1.738 V
  /// of 1.8 V 1.4 ns after the ramp at 35 fF) and is run again with the time doubled.
  double settle_per_load_s_per_F = 40e-9 / 1e-12;
  double max_step_s = 1e-12;          ///< largest transient step (further limited to ramp / 20)
  double start_s = 0.1e-9;            ///< time of the first input ramp
  /// Keep each point's wrdata files after they are measured (the main job keeps them in its run
  /// folder); false removes them once measured (the VDD sweep: some 3 GB of waveforms otherwise).
  /// A point that fails keeps its files either way.
  bool keep_waveforms = true;
};

}  // namespace wulk::characterisation
