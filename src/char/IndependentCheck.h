#pragma once
/// @file IndependentCheck.h
/// @brief A second measurement path for checking what Wulk writes: separate deck templates, one
/// cell instance with its own sources, one point per ngspice run, and ngspice's own `meas` and
/// `print` instead of Wulk's waveform reader and Measure code.

#include <map>
#include <string>

#include "char/CellNetlist.h"
#include "char/CharSetup.h"
#include "spice/Measure.h"

namespace wulk::characterisation {

/// @brief Delay and output transition of one point, measured by ngspice's `meas tran`.
struct IndependentTiming {
  spice::Edge input_edge = spice::Edge::rise;
  spice::Edge output_edge = spice::Edge::rise;   ///< from the function's unateness, not from the waveform
  double delay_s = 0.0, transition_s = 0.0;
  std::string deck_path;
};

/// @brief Leakage of one input state from its own `op` deck.
struct IndependentLeakage {
  std::string when;
  std::map<std::string, double> current_A;   ///< per pg_pin source (ngspice sign: i < 0 when feeding)
  std::map<std::string, double> power_W;     ///< -V*i per pg_pin
  double total_W = 0.0;
  std::string deck_path;
};

/// @brief Pin capacitance of one input edge from ngspice's `meas tran integ` of the input current.
struct IndependentPinCap {
  spice::Edge input_edge = spice::Edge::rise;
  double capacitance_F = 0.0;
  std::string deck_path;
};

/// @brief One input edge into `load_F`; ngspice measures delay (input threshold to the output's
/// last threshold crossing) and transition (slew thresholds, / slew_derate). Throws wulk::Error on
/// a failed run or an output that does not reach its rail within 2 % of the swing.
IndependentTiming independentTiming(const CharSetup &setup, const CellNetlist &cell, const std::string &related_pin,
                                    const std::string &pin, spice::Edge input_edge, double transition_s,
                                    double load_F);

/// @brief One input state (`inputs`: pin -> 0/1), one op, the current of every pg_pin source.
IndependentLeakage independentLeakage(const CharSetup &setup, const CellNetlist &cell,
                                      const std::map<std::string, int> &inputs);

/// @brief One input edge of `pin` (arc pin -> out_pin) into `load_F`; C = charge / swing.
IndependentPinCap independentPinCap(const CharSetup &setup, const CellNetlist &cell, const std::string &pin,
                                    const std::string &out_pin, spice::Edge input_edge, double transition_s,
                                    double load_F);

/// @brief Reads "name = value" lines that ngspice's `print` wrote; throws wulk::Error naming the
/// file for a missing name or a value that is not a finite number.
std::map<std::string, double> readPrinted(const std::string &path);

}  // namespace wulk::characterisation
