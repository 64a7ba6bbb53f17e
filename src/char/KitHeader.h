#pragma once
/// @file KitHeader.h
/// @brief The structure that characterisation takes from the kit Liberty: units, thresholds,
/// operating conditions, voltage_map, driver waveform, and per cell its pins, pg_pins, functions and
/// table breakpoints. No table values are taken.

#include <string>
#include <utility>
#include <vector>

#include "char/DriverWaveform.h"
#include "liberty/Model.h"
#include "spice/Measure.h"

namespace wulk::characterisation {

/// @brief One pg_pin of a cell with its voltage from the voltage_map.
struct KitPgPin {
  std::string name, pg_type, voltage_name;
  double voltage_V = 0.0;
};

/// @brief One combinational arc's breakpoints in SI units.
struct KitArc {
  std::string related_pin, pin, timing_type, timing_sense;
  std::vector<double> index_1_s;   ///< input_net_transition
  std::vector<double> index_2_F;   ///< total_output_net_capacitance
};

/// @brief One cell's structure.
struct KitCell {
  std::string name;
  std::vector<std::string> inputs;
  std::string output, function;
  std::string related_power_pin, related_ground_pin;   ///< of the output pin
  std::vector<KitPgPin> pg_pins;
  std::vector<KitArc> arcs;
  std::vector<std::string> leakage_when;               ///< `when` strings of its leakage_power groups
};

/// @brief Library-level structure in SI units.
struct KitHeader {
  std::string library;
  double time_unit_s = 0.0, capacitive_load_unit_F = 0.0, leakage_power_unit_W = 0.0, voltage_unit_V = 0.0;
  spice::Thresholds thresholds;
  std::string operating_conditions;
  double process = 0.0, temperature_C = 0.0, voltage_V = 0.0;
  std::vector<std::pair<std::string, double>> voltage_map;
  DriverWaveform driver;
  std::string driver_waveform_name;
  std::vector<KitCell> cells;

  /// @brief The cell named `name`; throws wulk::Error when absent.
  const KitCell &cell(const std::string &name) const;
};

/// @brief Reads the structure of `kit` for `cells`. Throws wulk::Error naming the library, cell
/// and attribute (with the file and line where known) when something needed is missing: a unit, a
/// threshold, the default operating conditions, a voltage_map entry, the driver waveform, a pin
/// function or a table's breakpoints, or when the four tables of an arc differ in breakpoints.
KitHeader readKitHeader(const liberty::Library &kit, const std::vector<std::string> &cells);

}  // namespace wulk::characterisation
