#pragma once
/// @file Nldm.h
/// @brief NLDM tables (cell_rise, cell_fall, rise_transition, fall_transition) of one combinational
/// arc on a given grid, all points of both input edges in one ngspice session.

#include <string>
#include <vector>

#include "char/ArcSweep.h"
#include "char/CellNetlist.h"
#include "char/CharSetup.h"
#include "spice/Measure.h"

namespace wulk::characterisation {

/// @brief One NLDM table in seconds, row-major (index_1 rows, index_2 columns), each entry tagged
/// with the input edge that produced it.
struct NldmTable {
  std::string name;                        ///< cell_rise, cell_fall, rise_transition, fall_transition
  std::vector<double> values_s;
  std::vector<spice::Edge> input_edge;
};

/// @brief The four tables of one arc and its timing_sense.
struct NldmResult {
  std::string related_pin, pin;
  std::string timing_sense;                ///< derived from the measured edges
  std::vector<double> index_1_s;           ///< input_net_transition
  std::vector<double> index_2_F;           ///< total_output_net_capacitance
  NldmTable cell_rise, cell_fall, rise_transition, fall_transition;
  ArcSweepResult sweep;                    ///< the raw per-point results (pin charges included)
};

/// @brief Runs the index_1 x index_2 grid of the arc related_pin -> pin in one session. The
/// timing_sense comes from the measured edges (input rise -> output rise is positive_unate) and is
/// checked against the sense of the pin's function; a disagreement, or edges that differ between
/// points, is a wulk::Error.
NldmResult characteriseNldm(const CharSetup &setup, const CellNetlist &cell, const std::string &related_pin,
                            const std::string &pin, const std::vector<double> &index_1_s,
                            const std::vector<double> &index_2_F);

/// @brief "positive_unate" when input rise gives output rise and input fall gives output fall,
/// "negative_unate" for the opposite; throws wulk::Error (naming `what`) for anything else.
std::string senseFromEdges(spice::Edge from_input_rise, spice::Edge from_input_fall, const std::string &what);

}  // namespace wulk::characterisation
