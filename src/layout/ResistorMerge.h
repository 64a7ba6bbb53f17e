#pragma once
/// @file ResistorMerge.h
/// @brief Shorts the resistors of an R+C netlist below a minimum value, merging their nodes.

#include <map>
#include <string>

#include "layout/SpiceSubckt.h"

namespace wulk::layout {

/// @brief Merges the two nodes of every resistor below kMinOhm into one and drops the resistors that
/// then join a node to itself.
///
/// Magic's extresist writes resistors of a few hundredths of an ohm (inverter: 0.024 ohm on net Y,
/// 0.06 to 0.83 ohm on KAPWR). Their conductance, up to 41 S, next to leakage currents of fA makes the
/// DC operating point lose the fA in rounding: in the inverter's leakage run (ngspice set, tt, 25 degC)
/// the supply currents then sum to 1.6e-14 A instead of zero and KAPWR's current in state !A reads
/// 0.36 fA against 16.58 fA with every resistor shorted (at DC the resistors carry fA, so with all of
/// them shorted no node moves by more than about 1e-11 V). With every resistor below 10 ohm shorted,
/// the supply currents of both cells' leakage runs sum to at most 2.6e-17 A (gate g's current floor
/// is 1e-16 A) and KAPWR's current equals the all-shorted value within 0.01 fA; with 1 ohm the buffer
/// still summed to 9.4e-17 A. A resistor of 10 ohm is also where it stops mattering for timing: in
/// series with the largest load of these tables (0.19 pF) it is 1.9 ps at most, and every one shorted
/// here lies in parallel with, or in series with far larger, resistors of its net.
class ResistorMerge {
 public:
  static constexpr double kMinOhm = 10.0;

  /// @brief The netlist with its small resistors shorted. The node kept of two merged ones is a port,
  /// else a node without an extresist suffix (the net's own name), else the first in name order.
  /// Throws wulk::Error naming file and line when a resistor below the minimum joins two ports.
  static ResistorMerge apply(const SpiceSubckt &s, double min_ohm = kMinOhm);

  SpiceSubckt merged;
  int shorted = 0;                               ///< resistors below the minimum
  int dropped = 0;                               ///< resistors removed (the shorted and those made self-loops)
  std::map<std::string, std::string> merged_into;  ///< node -> node it was merged into
};

}  // namespace wulk::layout
