#pragma once
/// @file PinCap.h
/// @brief Input pin capacitance from the charge the input source delivers during each input edge,
/// with the output loaded: C = Q / (logic_high - logic_low).

#include <string>

#include "char/ArcSweep.h"
#include "char/CellNetlist.h"
#include "char/CharSetup.h"

namespace wulk::characterisation {

/// @brief Input pin capacitance in farads.
struct PinCapResult {
  std::string pin;
  double rise_F = 0.0;          ///< rise_capacitance: charge into the pin over the rising edge / swing
  double fall_F = 0.0;          ///< fall_capacitance: charge out of the pin over the falling edge / swing
  /// capacitance: the mean of rise_F and fall_F. The mean is the charge of a whole rise-fall cycle
  /// divided by twice the swing, the value that gives the right average current for a toggling
  /// pin; taking the max would overstate the load on every edge of one direction.
  double capacitance_F = 0.0;
  double transition_s = 0.0, load_F = 0.0;   ///< the point it was measured at
};

/// @brief Pin capacitance of input `pin` measured through the arc pin -> `out_pin` with input
/// transition `transition_s` and output load `load_F`, in one ngspice session.
PinCapResult characterisePinCap(const CharSetup &setup, const CellNetlist &cell, const std::string &pin,
                                const std::string &out_pin, double transition_s, double load_F);

/// @brief Pin capacitance from one already-run sweep point (charges over the swing).
PinCapResult pinCapFromSweep(const SweepResult &r, const std::string &pin, double swing_V);

}  // namespace wulk::characterisation
