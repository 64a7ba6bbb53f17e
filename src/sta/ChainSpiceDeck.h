#pragma once
/// @file ChainSpiceDeck.h
/// @brief The transistor-level ngspice deck of the timed path: the chain's cells as subcircuits of
/// the kit (or extracted) netlist, each port joined by name to the path's nets, to the DC source of
/// a side input or to the source of its pg_pin (one per pg_pin name of the chain's cells, at its
/// voltage_map voltage: a cell with KAPWR gets KAPWR and VPWR, one without only those it has), the
/// same RC ladders as the SPEF as R and C elements, the same input transition as a normalized ramp
/// and the same output load. ngspice's own `meas` gives each
/// pin's arrival (its last crossing of the library's output threshold in the edge's window, less the
/// input's crossing of the input threshold), and the deck checks that every node settled.

#include <map>
#include <string>
#include <vector>

#include "sta/ChainDesign.h"

namespace wulk::liberty {
struct Library;
}

namespace wulk::sta {

/// @brief What the deck needs beyond the design: models, corner and the cell netlist.
struct ChainSpiceInputs {
  std::string model_lib;       ///< path of the model library (.lib FILE SECTION)
  std::string model_section;   ///< e.g. "tt"
  double temp_c = 25.0;
  double gmin_s = 1e-15;
  std::vector<std::string> cell_netlists;   ///< files that together hold a .subckt per cell
  std::string netlist_kind;    ///< "plain" or "extracted", for the deck's comments
};

/// @brief The filled circuit and control decks and the node of every STA pin of the path.
class ChainSpiceDeck {
 public:
  /// @brief Builds the deck texts; the control deck prints its measurements to `out_file` (in the
  /// run folder). Throws wulk::Error naming the netlist files when a cell's .subckt is missing, lacks
  /// a pin of the stage or has a port that is neither a pin of the stage nor a pg_pin of the cell in
  /// `lib`, and naming the library when a pg_pin has no voltage in voltage_map, a side input has no
  /// related_power_pin (held at 1) or related_ground_pin (held at 0) with a voltage, a threshold is
  /// missing or a stage's arc has no positive_unate or negative_unate timing_sense.
  static ChainSpiceDeck build(const ChainDesign &design, const liberty::Library &lib,
                              const ChainSpiceInputs &in, const std::string &circuit_file,
                              const std::string &out_file);

  /// @brief The name the control deck prints the arrival (s) at `node` under, for input edge `edge`
  /// ("rise" or "fall").
  static std::string arrivalName(const std::string &edge, const std::string &node);

  /// @brief The ports of `subckt` in the netlist text, in order (case kept); empty when absent.
  static std::vector<std::string> subcktPorts(const std::string &netlist_text, const std::string &subckt);

  std::string circuit, control;
  std::map<std::string, std::string> pin_node;   ///< STA pin ("u2/A") -> SPICE node ("n1_3")
  std::string in_node = "in", out_node = "out";
  double vdd = 0.0;                 ///< the signal swing (voltage of the input pin's related_power_pin)
  double ramp_s = 0.0;              ///< full-swing duration of the input ramp
  double rise_start_s = 0.0, fall_start_s = 0.0, stop_s = 0.0;
  double max_step_s = 0.0;          ///< largest transient step
  std::map<std::string, bool> node_rises;   ///< node -> whether it rises when the input rises
};

}  // namespace wulk::sta
