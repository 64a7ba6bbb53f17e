#pragma once
/// @file Nldm.h
/// @brief NLDM tables (cell_rise, cell_fall, rise_transition, fall_transition) of one combinational
/// arc on a given grid, all points of both input edges in one ngspice session.

#include <map>
#include <string>
#include <vector>

#include "char/ArcSweep.h"
#include "char/BreakpointRefiner.h"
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

/// @brief One side state of an arc against the state written (the worst): per table, the entry
/// that differs most (other minus written, seconds and relative to the written value) and how many
/// entries of this state lie above the written ones.
struct SideStateSpread {
  std::map<std::string, int> side;   ///< values of the other inputs
  bool written = false;              ///< this state's tables are the arc's
  double delay_sum_s = 0.0;          ///< sum of cell_rise and cell_fall over the grid (the ranking)
  struct Table {
    std::string name;
    double worst_diff_s = 0.0, worst_rel = 0.0;
    int entries_above_written = 0;
  };
  std::vector<Table> tables;
};

/// @brief The four tables of one arc and its timing_sense.
struct NldmResult {
  std::string related_pin, pin;
  std::string timing_sense;                ///< derived from the measured edges
  std::vector<double> index_1_s;           ///< input_net_transition
  std::vector<double> index_2_F;           ///< total_output_net_capacitance
  NldmTable cell_rise, cell_fall, rise_transition, fall_transition;
  ArcSweepResult sweep;                    ///< the raw per-point results of the first grid (pin charges included)
  std::vector<AddedBreakpoint> added;      ///< breakpoints refineNldm added to that grid, in the order added
  long refinement_points = 0;              ///< points refineNldm ran, added or not
  int refinement_rounds = 0;               ///< its ngspice sessions (one per round of an axis)
  std::vector<int> refinement_count_reached;   ///< axes where the count stopped it (BreakpointRefiner::Result)
  int refinement_misses_not_added = 0;     ///< midpoints that missed but that the count left out
  /// Every side state that sensitises the arc (Boolean difference), the written one included.
  std::vector<SideStateSpread> side_states;
};

/// @brief Runs the index_1 x index_2 grid of the arc related_pin -> pin, one session per side
/// state: every value of the other inputs for which the output follows related_pin (the function's
/// Boolean difference, BoolFunction::sensitizingStates). The state with the greatest sum of
/// cell_rise and cell_fall is written (the worst); side_states holds every state's spread against
/// it. The timing_sense comes from the measured edges (input rise -> output rise is positive_unate)
/// and is checked against the sense of the pin's function; a disagreement, edges that differ
/// between points, or side states that give different senses is a wulk::Error.
NldmResult characteriseNldm(const CharSetup &setup, const CellNetlist &cell, const std::string &related_pin,
                            const std::string &pin, const std::vector<double> &index_1_s,
                            const std::vector<double> &index_2_F);

/// @brief `grid` (a result of characteriseNldm for the same cell and arc) with the breakpoints that
/// BreakpointRefiner adds under `limits`: each round of an axis is one ngspice session of
/// runArcSweep. Every point run must give the timing_sense of `grid`, or it is a wulk::Error. `sweep`
/// stays the first grid's; the tables, index_1_s and index_2_F are the refined grid's.
NldmResult refineNldm(const CharSetup &setup, const CellNetlist &cell, const NldmResult &grid,
                      const BreakpointRefiner::Limits &limits);

/// @brief `have` (a result of characteriseNldm or refineNldm for the same cell and arc) on the grid
/// index_1_s x index_2_F, which must hold every breakpoint of `have`'s grid (matched by value within
/// 1e-9 relative): the points `have` already holds are kept, the others are run in one ngspice session
/// of runArcSweep with `have`'s side inputs, and every one must give `have`'s timing_sense, or it is
/// a wulk::Error. `sweep` stays `have`'s.
NldmResult extendNldm(const CharSetup &setup, const CellNetlist &cell, const NldmResult &have,
                      const std::vector<double> &index_1_s, const std::vector<double> &index_2_F,
                      const std::string &label_prefix = "extend");

/// @brief Index of the worst of `states`: the greatest sum of cell_rise and cell_fall (the first
/// of equals). Throws wulk::Error when `states` is empty.
std::size_t worstSideState(const std::vector<NldmResult> &states);

/// @brief The spread of `states` (each a characteriseNldm state on one grid) against `worst`.
std::vector<SideStateSpread> sideStateSpread(const NldmResult &worst, const std::vector<NldmResult> &states);

/// @brief "positive_unate" when input rise gives output rise and input fall gives output fall,
/// "negative_unate" for the opposite; throws wulk::Error (naming `what`) for anything else.
std::string senseFromEdges(spice::Edge from_input_rise, spice::Edge from_input_fall, const std::string &what);

}  // namespace wulk::characterisation
