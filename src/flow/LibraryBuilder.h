#pragma once
/// @file LibraryBuilder.h
/// @brief Builds the Liberty model that Wulk writes: the kit's structure (units, thresholds,
/// operating conditions, voltage_map, templates, driver waveform, pins, pg_pins, functions) with
/// every number measured by this run.

#include <set>
#include <string>
#include <vector>

#include "flow/Measurements.h"
#include "liberty/Model.h"

namespace wulk::flow {

/// @brief What goes into the written library.
struct BuildChoice {
  std::string library_name;
  std::string model_set;                 ///< the model set the library uses
  std::string netlist_kind = "extracted";
  std::vector<std::string> cells;        ///< cells to write, in order
  std::set<std::string> left_out_arcs;   ///< "cell/related_pin/pin" of arcs left out (they missed)
  /// "cell|when" of leakage states left out (they missed): neither their leakage_power nor their
  /// leakage_current group is written, nor the cell's cell_leakage_power (the mean over every state).
  std::set<std::string> left_out_states;
};

/// @brief Builds the library. Throws wulk::Error when a cell, arc, table, leakage state or pin
/// capacitance that the choice needs is missing from the measurements or from the kit's structure.
liberty::Library buildLibrary(const liberty::Library &kit, const Measurements &m, const BuildChoice &choice);

/// @brief The key of a leakage state in BuildChoice::left_out_states.
std::string stateKey(const std::string &cell, const std::string &when);

/// @brief The key of an arc in BuildChoice::left_out_arcs.
std::string arcKey(const std::string &cell, const std::string &related_pin, const std::string &pin);

}  // namespace wulk::flow
