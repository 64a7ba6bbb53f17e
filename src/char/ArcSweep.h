#pragma once
/// @file ArcSweep.h
/// @brief Runs one combinational arc at many (input transition, load) points in ONE ngspice session:
/// one cell instance, its input ramp and load changed by `alter` between transient runs. Each run
/// has a rising then a falling input ramp, so each point yields both input edges.

#include <map>
#include <optional>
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

/// @brief The times of each of one point's two transient runs (seconds), one per input edge: each
/// starts from the DC operating point with the input at the edge's starting value, ramps from
/// start_s for ramp_s and stops settle_s after the ramp, at stop_s (`tran TSTEP TSTOP 0 TMAX` with
/// TSTEP = TMAX = tmax_s).
///
/// Each edge starts from its DC operating point, not from the end of the other edge: a node between
/// series transistors that the other edge left cut off keeps its charge far longer than any settle
/// time (isobufsrc_1's a_265_297# between its pull-up pfets stays near |Vtp| after X falls), so an
/// edge run after the other would start from a state that depends on how long the run waited.
struct SweepTiming {
  double ramp_s = 0.0;
  double settle_s = 0.0;   ///< after the ramp, to the stop time
  double start_s = 0.0, stop_s = 0.0;
  double tmax_s = 0.0;
  double settle_factor = 1.0;   ///< settle_s is this many times the rule's (a retry: 2, 4)
};

/// @brief The timing rule of one point. settle_s = max(setup.settle_s, setup.settle_per_load_s_per_F
/// * load_F), so the stop time follows the ramp and the load. tmax_s = min(setup.max_step_s,
/// ramp / 20), lowered by steps of 0.1 % only when ngspice's fixed steps would end within 1 % of
/// tmax of a corner of the input waveform or of TSTOP (see fixedStepClearance); every time is taken
/// as the deck writes it (deckNumber). Throws wulk::Error when 100 such steps find no clear value.
/// `settle_factor` (>= 1) multiplies settle_s: runArcSweep's retry of a point whose output did not
/// settle.
SweepTiming sweepTiming(const CharSetup &setup, double transition_s, double load_F, double settle_factor = 1.0);

/// @brief Times (s) of the input waveform's corners for `timing`, as the deck writes them: 0 and
/// the ramp's points (the same for both edges); each a breakpoint of ngspice's transient.
std::vector<double> sweepCorners(const CharSetup &setup, double transition_s, const SweepTiming &timing);

/// @brief For each stretch between consecutive breakpoints (`breakpoints_s` increasing, starting at
/// 0 and ending at TSTOP), how near ngspice-45's step grid comes to the breakpoint that ends it, in
/// units of tmax_s, where no truncation error limits the step: the distance from the breakpoint to
/// the nearer of the last step end before it and the first at or past it. The grid is ngspice's
/// (dctran.c): from time 0 the step is min(TSTOP/100, TSTEP)/100, taken twice, then doubles per
/// step up to TMAX; after a breakpoint it is 0.1 * min(step before, next stretch), then doubles; a
/// step that would pass a breakpoint ends on it. A value near 0 means the fixed steps, summed in
/// floating point, end a few 1e-22 s short of the corner, and ngspice then takes a step that short
/// and aborts with "Timestep too small".
std::vector<double> fixedStepClearance(const std::vector<double> &breakpoints_s, double tstep_s, double tmax_s);

/// @brief What one input edge of one point gave.
struct SweepEdge {
  spice::EdgeMeasurement edge;   ///< delay, output transition, output edge
  /// The input's slew window of this edge (slewWindowCharge, PinCap.h): from its crossing of the
  /// edge's first slew threshold to its crossing of the second (rise: slew_lower then slew_upper;
  /// fall: slew_upper then slew_lower), in seconds.
  double input_window_from_s = 0.0, input_window_to_s = 0.0;
  double input_window_dV = 0.0;  ///< input voltage change over the window (V): > 0 on a rise, < 0 on a fall
  double input_charge_C = 0.0;   ///< charge the input source delivered into the pin inside the window
};

/// @brief Both input edges of one point.
struct SweepResult {
  SweepPoint point;
  SweepTiming timing;            ///< the times its two runs used
  SweepEdge input_rise, input_fall;
  std::string wave_path;         ///< the wrdata file of this point's input-rise run
  std::string wave_path_fall;    ///< the wrdata file of this point's input-fall run
};

/// @brief Everything one sweep session produced.
struct ArcSweepResult {
  std::string related_pin, pin;
  std::map<std::string, int> side_inputs;   ///< values of the other inputs during the sweep
  /// Points run again because an output had not settled on its rail within the rule's settle time
  /// (each retry doubles it, at most kSettleRetries times).
  int settle_retried_points = 0;
  std::vector<SweepResult> points;
  std::string circuit_path, control_path;   ///< the filled decks, kept in the run folder
};

/// @brief How many times runArcSweep runs a point again, with the settle time doubled each
/// time, when its output did not settle within 2 % of its rail. The rule's times were measured on the
/// KAPWR cells (CharSetup::settle_per_load_s_per_F); a weaker output stage (isobufsrc_1's rise:
/// 1.738 V of 1.8 V 1.4 ns after the ramp at 35 fF) needs longer, and a count, not a time, bounds it.
constexpr int kSettleRetries = 2;

/// @brief Runs `points` for the arc related_pin -> pin of `cell` in one ngspice session, with the
/// other inputs at `side_inputs` (which must sensitise the arc: BoolFunction::sensitizingStates),
/// or at BoolFunction::sensitize's first state when not given. Points whose output did not settle
/// run again in a session of their own with settle and tail doubled, at most kSettleRetries times.
/// `label` starts the deck and output file names (it should give cell, arc and the points, e.g.
/// "nldm_<cell>_A-X_t7_c7"). Throws wulk::Error (naming deck, log, point and edge) when a run
/// fails, an output does not switch, or does not settle on its rail after the retries.
ArcSweepResult runArcSweep(const CharSetup &setup, const CellNetlist &cell, const std::string &related_pin,
                           const std::string &pin, const std::vector<SweepPoint> &points, const std::string &label,
                           const std::optional<std::map<std::string, int>> &side_inputs = std::nullopt);

/// @brief A number written for a deck: %.10g.
std::string deckNumber(double x);

}  // namespace wulk::characterisation
