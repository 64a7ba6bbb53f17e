#pragma once
/// @file IndependentSetup.h
/// @brief What the independent runs (gate d's unseen points, gate g's timing, leakage and pin
/// capacitance runs) read from the kit Liberty themselves: temperature, thresholds, the supply
/// voltages of a cell's pg_pins and its pins. Read from the Liberty syntax tree with this file's own
/// code, not through KitHeader, CharSetup or setupForCell; only the Liberty parser is shared.

#include <map>
#include <string>
#include <vector>

#include "liberty/Ast.h"

namespace wulk::characterisation {

/// @brief The simulator and its solver options. They come from the caller and are the main path's:
/// the check runs the same ngspice on the same models by design.
struct IndependentSimulator {
  std::string ngspice = "ngspice";   ///< program name on PATH or path
  std::string model_lib;             ///< .lib file of the models
  std::string model_section;         ///< section in model_lib
  std::string spinit;                ///< copied to <run_dir>/.spiceinit (may be empty)
  double gmin_S = 1e-15;             ///< ngspice option gmin
  double op_abstol_A = 1e-18;        ///< abstol of the leakage operating point
  double tran_abstol_A = 1e-12;      ///< abstol of the transients
  /// Multiplies the settling time of each edge run (independentWindow): 1 at tt; the VDD sweep's
  /// slower corners give theirs (spec vdd_fit).
  double settle_scale = 1.0;
};

/// @brief The library's thresholds as written: percent of the swing, and slew_derate_from_library.
struct IndependentThresholds {
  double input_rise_pct = 0.0, input_fall_pct = 0.0;
  double output_rise_pct = 0.0, output_fall_pct = 0.0;
  double slew_lower_rise_pct = 0.0, slew_upper_rise_pct = 0.0;
  double slew_lower_fall_pct = 0.0, slew_upper_fall_pct = 0.0;
  double slew_derate = 1.0;
};

/// @brief One cell's setup for the independent runs. SI units.
struct IndependentSetup {
  IndependentSimulator sim;          ///< from the caller
  std::string run_dir;               ///< from the caller; created by each run

  // Read from the kit Liberty by readIndependentSetup.
  std::string liberty_path, library, cell;
  double temperature_C = 0.0;
  std::string temperature_from;      ///< where the temperature was read, for messages
  IndependentThresholds thresholds;
  std::vector<std::string> inputs;   ///< input pins in file order
  std::string output, function;      ///< the one output pin and its function
  std::vector<std::string> pg_pins;  ///< in file order
  std::map<std::string, double> supply_V;              ///< pg_pin -> volts (voltage_map * voltage_unit)
  std::map<std::string, std::string> related_power;    ///< signal pin -> its related_power_pin
  std::map<std::string, std::string> related_ground;   ///< signal pin -> its related_ground_pin

  /// @brief The high and low rail of signal pin `pin`: the voltages of its related power and ground
  /// pg_pins. Throws wulk::Error naming the cell and pin when either is missing.
  double high(const std::string &pin) const;
  double low(const std::string &pin) const;
};

/// @brief Reads the setup of `cell` from the syntax tree of the kit Liberty. Temperature: the
/// default operating_conditions' temperature and nom_temperature (one of them is needed; when both
/// are given they must be equal). Thresholds: the eight *_threshold_pct_* attributes (needed, each
/// within (0, 100), lower below upper) and slew_derate_from_library (1.0 when absent, Liberty's
/// default). Supplies: each pg_pin's voltage_name in voltage_map, times voltage_unit. Throws
/// wulk::Error "in FILE, line N, inside library(L)/cell(C)...: ..." for anything missing or malformed.
IndependentSetup readIndependentSetup(const liberty::ast::File &kit, const std::string &cell);

}  // namespace wulk::characterisation
