#pragma once
/// @file Model.h
/// @brief Typed Liberty data model. Field names are Liberty's attribute names.
///
/// The model is built by Reader from a syntax tree (Ast.h) and written by Writer.
/// Anything the model does not know is kept in `extras` (syntax-tree nodes, in file
/// order) and written back, never dropped.

#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "liberty/Ast.h"

namespace wulk::liberty {

/// @brief Unknown attributes and groups of one group, kept verbatim in file order.
struct Extras {
  std::vector<ast::Node> nodes;
  /// Per node, the key of the modelled item it followed in the file ("" = start of the group;
  /// keys as Writer names them, e.g. "area", "pin(A)", "timing#2"). Nodes without an entry here
  /// (added later) are written at the end of the group.
  std::vector<std::string> after;
  /// Comments as written before the modelled item with this key; "<header>" holds those before
  /// the group itself, "<close>" those before its closing brace, "<end of file>" (library only)
  /// those after it.
  std::map<std::string, std::vector<std::string>> comments;
};

/// @brief A one- or two-dimensional lookup table (values row-major: index_1 rows, index_2 columns).
struct Table {
  std::string template_name;       ///< name in the group header, e.g. "del_1_7_7"
  std::vector<double> index_1;
  std::vector<double> index_2;     ///< empty for a one-dimensional table
  std::vector<double> values;      ///< index_1.size() * max(1, index_2.size())
  ast::SourceLoc loc;

  double at(std::size_t i1, std::size_t i2 = 0) const {
    return values[i1 * (index_2.empty() ? 1 : index_2.size()) + i2];
  }
  /// @brief Bilinear interpolation inside the grid, linear extrapolation outside (as OpenSTA does).
  double interpolate(double x1, double x2 = 0.0) const;
};

struct LuTableTemplate {
  std::string name;
  std::string variable_1, variable_2, variable_3;
  std::vector<double> index_1, index_2, index_3;
  Extras extras;
  ast::SourceLoc loc;
};

struct NormalizedDriverWaveform {
  std::string template_name;                  ///< group name, e.g. "driver_waveform_template"
  std::optional<std::string> driver_waveform_name;
  Table table;                                ///< index_1 input_net_transition, index_2 normalized_voltage, values time
  Extras extras;
  ast::SourceLoc loc;
};

struct OperatingConditions {
  std::string name;
  std::optional<double> process, temperature, voltage;
  std::optional<std::string> tree_type;
  Extras extras;
  ast::SourceLoc loc;
};

enum class TimingSense { positive_unate, negative_unate, non_unate };
const char *toString(TimingSense s);
std::optional<TimingSense> timingSenseFromString(const std::string &s);

/// @brief One `timing ()` group of an output pin.
struct Timing {
  std::string related_pin;
  std::optional<TimingSense> timing_sense;
  std::optional<std::string> timing_type;   ///< "combinational", "setup_rising", ...
  std::optional<std::string> when;
  std::optional<Table> cell_rise, cell_fall, rise_transition, fall_transition;
  Extras extras;    ///< e.g. rise_constraint tables and internal attributes not modelled yet
  ast::SourceLoc loc;
};

struct PgPin {
  std::string name;
  std::optional<std::string> pg_type;       ///< primary_power, primary_ground, backup_power, nwell, pwell
  std::optional<std::string> voltage_name;
  std::optional<std::string> related_bias_pin;
  std::optional<std::string> physical_connection;
  Extras extras;
  ast::SourceLoc loc;
};

struct Pin {
  std::string name;
  std::optional<std::string> direction;     ///< input, output, inout, internal
  std::optional<std::string> function;
  std::optional<std::string> related_power_pin, related_ground_pin;
  std::optional<double> capacitance, rise_capacitance, fall_capacitance;
  std::optional<double> max_transition, max_capacitance;
  std::optional<std::string> power_down_function;
  std::vector<Timing> timings;
  Extras extras;    ///< internal_power and anything else, written back as read
  ast::SourceLoc loc;
};

struct LeakagePower {
  std::optional<std::string> when;
  std::optional<std::string> related_pg_pin;
  double value = 0.0;                        ///< in the library's leakage_power_unit
  Extras extras;
  ast::SourceLoc loc;
};

struct Cell {
  std::string name;
  std::optional<double> area;
  std::optional<double> cell_leakage_power;  ///< in leakage_power_unit
  std::vector<LeakagePower> leakage_powers;
  std::vector<PgPin> pg_pins;
  std::vector<Pin> pins;
  Extras extras;
  ast::SourceLoc loc;

  const Pin *findPin(const std::string &n) const;
  Pin *findPin(const std::string &n);
  const PgPin *findPgPin(const std::string &n) const;
};

/// @brief A unit written as value and suffix, e.g. time_unit "1ns" -> {1, "ns"}.
struct Unit {
  double scale = 1.0;       ///< the number in the attribute, e.g. 1 in "1ns"
  std::string suffix;       ///< e.g. "ns", "pf", "nW"
  /// @brief Value of one unit in SI (seconds, farads, watts, volts, amperes, ohms).
  double si() const;
};

struct Library {
  std::string name;
  std::optional<std::string> delay_model;
  std::optional<Unit> time_unit, voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit;
  std::optional<Unit> capacitive_load_unit;   ///< capacitive_load_unit(1, pf)
  std::optional<double> input_threshold_pct_rise, input_threshold_pct_fall;
  std::optional<double> output_threshold_pct_rise, output_threshold_pct_fall;
  std::optional<double> slew_lower_threshold_pct_rise, slew_lower_threshold_pct_fall;
  std::optional<double> slew_upper_threshold_pct_rise, slew_upper_threshold_pct_fall;
  std::optional<double> slew_derate_from_library;
  std::optional<double> nom_process, nom_temperature, nom_voltage;
  std::optional<std::string> default_operating_conditions;
  std::vector<OperatingConditions> operating_conditions;
  std::vector<std::pair<std::string, double>> voltage_map;   ///< in file order
  std::vector<LuTableTemplate> lu_table_templates;
  std::vector<NormalizedDriverWaveform> normalized_driver_waveforms;
  std::vector<Cell> cells;
  Extras extras;
  ast::SourceLoc loc;

  const Cell *findCell(const std::string &n) const;
  Cell *findCell(const std::string &n);
  std::optional<double> voltageOf(const std::string &voltage_name) const;
  /// @brief The lu_table_template of that name (tells which index is input_net_transition and
  /// which total_output_net_capacitance), or nullptr.
  const LuTableTemplate *findTemplate(const std::string &name) const;
};

/// @brief Identifies a timing arc. Never a string split later.
struct ArcId {
  std::string cell;
  std::string related_pin;
  std::string pin;
  std::string timing_type;   ///< "combinational", ...
  enum class Edge { rise, fall } edge;   ///< edge of `pin` (the output)
  bool operator<(const ArcId &o) const;
  bool operator==(const ArcId &o) const;
  std::string str() const;   ///< for messages only, e.g. "cell/A->X combinational rise"
};

}  // namespace wulk::liberty
