#pragma once
/// @file ArcSweep.h
/// @brief Runs one combinational arc at many (input transition, load) points in ONE ngspice session:
/// one cell instance, its input ramp and load changed by `alter` between transient runs. Each run
/// has a rising then a falling input ramp, so each point yields both input edges.

#include <map>
#include <string>
#include <vector>

#include "char/CellNetlist.h"
#include "char/CharSetup.h"
#include "spice/Measure.h"

namespace wulk::characterisation {

/// @brief One (input transition, output load) point.
struct SweepPoint {
  double transition_s = 0.0;   ///< input_net_transition (slew between the slew thresholds)
  double load_F = 0.0;         ///< capacitor on the output
};

/// @brief What one input edge of one point gave.
struct SweepEdge {
  spice::EdgeMeasurement edge;   ///< delay, output transition, output edge
  double input_charge_C = 0.0;   ///< charge the input source delivered into the pin over the edge's window
};

/// @brief Both input edges of one point.
struct SweepResult {
  SweepPoint point;
  SweepEdge input_rise, input_fall;
  std::string wave_path;         ///< the wrdata file of this point's run
};

/// @brief Everything one sweep session produced.
struct ArcSweepResult {
  std::string related_pin, pin;
  std::map<std::string, int> side_inputs;   ///< values of the other inputs during the sweep
  std::vector<SweepResult> points;
  std::string circuit_path, control_path;   ///< the filled decks, kept in the run folder
};

/// @brief Runs `points` for the arc related_pin -> pin of `cell` in one ngspice session. `label`
/// starts the deck and output file names (it should give cell, arc and the points, e.g.
/// "nldm_<cell>_A-X_t7_c7"). Throws wulk::Error (naming deck, log, point and edge) when a run
/// fails, an output does not switch or does not settle on its rail.
ArcSweepResult runArcSweep(const CharSetup &setup, const CellNetlist &cell, const std::string &related_pin,
                           const std::string &pin, const std::vector<SweepPoint> &points, const std::string &label);

/// @brief A number written for a deck: %.10g.
std::string deckNumber(double x);

}  // namespace wulk::characterisation
