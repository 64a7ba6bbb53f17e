#pragma once
/// @file Measurements.h
/// @brief Everything one run measured, in SI units, saved as measurements.json in the run folder so
/// that building the Liberty and judging the gates can be redone without ngspice.

#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "char/BreakpointRefiner.h"
#include "char/Nldm.h"

namespace wulk::flow {

/// @brief Leakage of one input state: power per pg_pin (W, sum of -V*I of that pin's source) and total.
struct LeakageState {
  std::string when;                           ///< Liberty `when` string, e.g. "!A"
  std::map<std::string, int> inputs;          ///< pin -> 0/1
  std::map<std::string, double> pg_pin_power_W;
  /// Current into the cell through each pg_pin (A): positive where a supply feeds the cell.
  std::map<std::string, double> pg_pin_current_A;
  double total_W = 0.0;
};

/// @brief A breakpoint the refinement added to an arc's grid (values in s and F, as the arc's
/// grid): the refiner's own record, kept as it is.
using AddedBreakpoint = characterisation::AddedBreakpoint;

/// @brief One combinational arc's four NLDM tables (seconds), on the grid index_1 (s) x index_2 (F):
/// the kit's breakpoints and those added by the refinement (added_breakpoints), which the written
/// tables keep.
struct NldmArc {
  std::string related_pin, pin;
  std::string timing_sense;                   ///< as derived from the measured edges
  std::vector<double> index_1_s, index_2_F;
  std::map<std::string, std::vector<double>> tables_s;   ///< cell_rise, cell_fall, rise_transition, fall_transition
  std::vector<AddedBreakpoint> added_breakpoints;        ///< in the order added; empty when not refined
  long refinement_points = 0;                 ///< points the refinement ran (0: not refined)
  int refinement_rounds = 0;                  ///< its ngspice sessions
  /// Axes (1, 2) where the count of breakpoints stopped the refinement before it had checked every
  /// interval, and the midpoints that missed but that the count left out.
  std::vector<int> refinement_count_reached;
  int refinement_misses_not_added = 0;
  /// Values of the other inputs while the written tables were run (the worst side state), and every
  /// side state that sensitises the arc with its spread against the written one.
  std::map<std::string, int> side_inputs;
  std::vector<characterisation::SideStateSpread> side_states;
  /// Points of the first grid run again because the output had not settled (ArcSweep).
  int settle_retried_points = 0;
};

/// @brief Input pin capacitance (F), per input edge: the charge into the pin inside the input's slew
/// window over that window's voltage change (char/PinCap.h).
struct PinCap {
  /// How rise_F and fall_F were measured; measurements.json names it so that a file of another
  /// method (before this one, the whole edge's charge over the full swing) is refused, not written.
  static constexpr const char *kMethod = "slew_window";
  double rise_F = 0.0;   ///< rise_capacitance
  double fall_F = 0.0;   ///< fall_capacitance
  /// @brief capacitance: the mean of rise_F and fall_F, the convention of the kit's Liberty.
  double capacitance_F() const { return 0.5 * (rise_F + fall_F); }
};

/// @brief What one cell measured with one model set and one netlist.
struct CellMeasurement {
  std::string cell;
  std::string netlist_path;
  std::vector<LeakageState> leakage;
  std::vector<NldmArc> arcs;
  std::map<std::string, PinCap> pin_caps;
};

/// @brief Layout facts of one cell: area, LVS verdict and the extracted netlists.
struct LayoutFacts {
  double area_um2 = 0.0;
  /// LVS of the device-only netlist against the kit's SPICE netlist, and the device correspondence
  /// with the kit's CDL cell that gives the stress parameters; both must pass.
  bool lvs_pass = false;
  std::string lvs_verdict;                    ///< the verdict lines, "; "-joined
  /// The netlist to characterise: Magic's R+C extraction with its capacitance corrected to the C-only
  /// extraction and the CDL's sa, sb, sd on every device (layout::extractCell).
  std::string pex_netlist;
  int parasitic_caps = 0;                     ///< capacitors of pex_netlist
  int parasitic_resistors = 0;                ///< resistors of pex_netlist
  std::string conly_netlist;                  ///< the C-only extraction, beside it
  std::string lvs_netlist;                    ///< the device-only extraction, beside it
};

/// @brief One direct run at a point off the table grid (unseen-points gate).
struct DirectPoint {
  std::string cell, related_pin, pin;
  std::string table;                          ///< cell_rise, cell_fall, rise_transition, fall_transition
  double transition_s = 0.0, load_F = 0.0;
  double value_s = 0.0;                       ///< the direct run's delay or transition
};

/// @brief An independent ngspice measurement of one written Liberty entry (gate g).
struct IndependentValue {
  std::string cell;
  std::string entry;                          ///< e.g. "pin(X)/timing(A)/cell_rise[3][4]", "leakage(!A)/KAPWR"
  std::string kind;   ///< table, leakage, leakage_pg_pin, leakage_pg_current, capacitance, timing_sense
  double value = 0.0;                         ///< SI for numbers
  std::string text;                           ///< for timing_sense
  double transition_s = 0.0, load_F = 0.0;    ///< for table entries
};

/// @brief All measurements of a run.
struct Measurements {
  std::string corner;
  std::string model_set;                      ///< the one the library uses
  std::vector<std::string> netlist_kinds;     ///< characterised, in order; the last one is the library's
  /// model set -> netlist kind ("plain", "extracted") -> cell -> measurement
  std::map<std::string, std::map<std::string, std::map<std::string, CellMeasurement>>> char_results;
  std::map<std::string, LayoutFacts> layout;
  std::vector<DirectPoint> unseen;
  std::vector<IndependentValue> independent;
  long ngspice_runs = 0;
  double ngspice_cpu_s = 0.0;
  double ngspice_load_cpu_s = 0.0;            ///< of that CPU, what ngspice had used when circuit and models were loaded
  long ngspice_runs_with_load = 0;            ///< runs that reported that figure
  /// The same per kind of deck (RunStats::kindOf): kind -> {runs, cpu_s, load_cpu_s}
  std::map<std::string, std::map<std::string, double>> ngspice_by_kind;
  double wall_s = 0.0;

  /// @brief Writes measurements.json; throws wulk::Error on failure.
  void save(const std::string &path) const;
  /// @brief Reads measurements.json; throws wulk::Error naming the file and the missing key.
  static Measurements load(const std::string &path);
};

void to_json(nlohmann::json &j, const PinCap &c);
/// @brief Throws wulk::Error when the method is not PinCap::kMethod.
void from_json(const nlohmann::json &j, PinCap &c);
void to_json(nlohmann::json &j, const Measurements &m);
void from_json(const nlohmann::json &j, Measurements &m);

}  // namespace wulk::flow
