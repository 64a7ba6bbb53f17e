#pragma once
/// @file PinCap.h
/// @brief Input pin capacitance per input edge, with the output loaded: the charge into the pin
/// while the input crosses its slew window (slew_lower to slew_upper threshold of that edge),
/// divided by the input's voltage change over that window. capacitance is the mean of the two.

#include <string>
#include <vector>

#include "char/ArcSweep.h"
#include "char/CellNetlist.h"
#include "char/CharSetup.h"
#include "spice/Measure.h"

namespace wulk::characterisation {

/// @brief The charge into a pin inside the slew window of one input edge.
struct SlewWindowCharge {
  spice::Edge edge = spice::Edge::rise;
  /// The input's crossings of the window's first and second threshold (for a rise: slew_lower
  /// then slew_upper; for a fall: slew_upper then slew_lower), seconds.
  double from_s = 0.0, to_s = 0.0;
  /// The input voltage at from_s and at to_s: delta_V = to_V - from_V is positive on a rise and
  /// negative on a fall.
  double from_V = 0.0, to_V = 0.0;
  double charge_C = 0.0;   ///< integral of the current into the pin over [from_s, to_s]
  /// @brief charge_C / (to_V - from_V), farads: positive for a pin that stores charge on both edges.
  double capacitance_F() const;
};

/// @brief Measures the slew window of the `edge` input edge inside [t_from, t_to] on sampled
/// waveforms (no SPICE): the input `vin` swings between `low` and `high`; `i_into_pin` is the current
/// into the pin (A, positive into the cell). The window's thresholds are `th`'s slew_lower/upper of
/// that edge. Throws wulk::Error naming `what` when the input does not cross a threshold exactly
/// once in [t_from, t_to], crosses it in the other direction, or crosses the second one before the
/// first.
SlewWindowCharge slewWindowCharge(const std::vector<double> &t, const std::vector<double> &vin,
                                  const std::vector<double> &i_into_pin, spice::Edge edge, double t_from,
                                  double t_to, double low, double high, const spice::Thresholds &th,
                                  const std::string &what);

/// @brief Input pin capacitance in farads.
struct PinCapResult {
  std::string pin;
  double rise_F = 0.0;          ///< rise_capacitance: charge into the pin in the rising slew window / its swing
  double fall_F = 0.0;          ///< fall_capacitance: charge out of the pin in the falling slew window / its swing
  /// capacitance: the mean of rise_F and fall_F, the convention of the kit's Liberty (there
  /// capacitance equals (rise_capacitance + fall_capacitance) / 2 to the last written digit on
  /// every input pin that has all three).
  double capacitance_F = 0.0;
  double transition_s = 0.0, load_F = 0.0;   ///< the point it was measured at
};

/// @brief Pin capacitance of input `pin` measured through the arc pin -> `out_pin` with input
/// transition `transition_s` and output load `load_F`, in one ngspice session.
PinCapResult characterisePinCap(const CharSetup &setup, const CellNetlist &cell, const std::string &pin,
                                const std::string &out_pin, double transition_s, double load_F);

/// @brief Pin capacitance from one already-run sweep point: each edge's slew-window charge over that
/// window's voltage change. `swing_V` is the input's full swing; a window whose voltage change is
/// not inside (0, swing_V] in the edge's direction, or a capacitance that is not positive, is an
/// error naming the point's waveform file.
PinCapResult pinCapFromSweep(const SweepResult &r, const std::string &pin, double swing_V);

}  // namespace wulk::characterisation
