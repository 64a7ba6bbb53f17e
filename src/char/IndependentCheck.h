#pragma once
/// @file IndependentCheck.h
/// @brief A second measurement path for checking what Wulk writes (gate d's unseen points, gate
/// g's entries): its own setup read from the kit Liberty (IndependentSetup), its own linear ramp,
/// number formatting and deck templates (templates/spice/indep_*.sp), one cell instance with its own
/// sources, one point per ngspice run, and ngspice's own `meas` and `print` instead of Wulk's
/// waveform reader and Measure code. Shared with the main path: the ngspice program, model file and
/// section, solver options, the cell's netlist file (CellNetlist), the function reader
/// (BoolFunction), DeckTemplate and NgspiceRunner.

#include <map>
#include <string>

#include "char/CellNetlist.h"
#include "char/IndependentSetup.h"
#include "spice/Measure.h"

namespace wulk::characterisation {

/// @brief Delay and output transition of one point, measured by ngspice's `meas tran`.
struct IndependentTiming {
  spice::Edge input_edge = spice::Edge::rise;
  spice::Edge output_edge = spice::Edge::rise;   ///< from the function's unateness, not from the waveform
  double delay_s = 0.0, transition_s = 0.0;
  double temperature_C = 0.0;                    ///< the temperature ngspice ran at (its `temper`)
  std::string deck_path;
};

/// @brief Leakage of one input state from its own `op` deck.
struct IndependentLeakage {
  std::string when;
  std::map<std::string, double> current_A;   ///< per pg_pin source (ngspice sign: i < 0 when feeding)
  std::map<std::string, double> power_W;     ///< -V*i per pg_pin
  double total_W = 0.0;
  double temperature_C = 0.0;                ///< the temperature ngspice ran at (its `temper`)
  std::string deck_path;
};

/// @brief Pin capacitance of one input edge: ngspice's `meas tran ... when` finds the input's slew
/// window (its crossings of the edge's first and second slew threshold) and `meas tran ... integ`
/// the input current between them; C = charge into the pin / (to_V - from_V).
struct IndependentPinCap {
  spice::Edge input_edge = spice::Edge::rise;
  double from_s = 0.0, to_s = 0.0;   ///< the window, as ngspice measured it
  double from_V = 0.0, to_V = 0.0;   ///< the thresholds that bound it (to_V < from_V on a fall)
  double charge_C = 0.0;             ///< into the pin inside the window (< 0 on a fall)
  double capacitance_F = 0.0;
  double temperature_C = 0.0;                ///< the temperature ngspice ran at (its `temper`)
  std::string deck_path;
};

/// @brief The transient of one input edge: when the ramp starts, how long its full swing lasts,
/// when the run stops and its largest time step (seconds).
struct IndependentWindow {
  double start_s = 0.0, ramp_s = 0.0, stop_s = 0.0, max_step_s = 0.0;
};

/// @brief A number written into an independent deck: %.12g.
std::string indepNumber(double x);

/// @brief Full-swing duration of the independent input ramp for `transition_s`: a linear ramp whose
/// time between the slew thresholds of `input_edge` is transition * slew_derate, i.e.
/// transition * slew_derate / ((upper - lower) / 100). Throws wulk::Error for a non-positive
/// transition.
double independentRamp(const IndependentThresholds &th, spice::Edge input_edge, double transition_s);

/// @brief The PWL points of one linear edge: `from_V` until `start_s`, then to `to_V` in `ramp_s`.
std::string independentPwl(double start_s, double ramp_s, double from_V, double to_V);

/// @brief The window of one edge run, following the ramp and the load: the stop leaves the output
/// time to settle after the ramp (a floor plus a time proportional to the load), the largest step
/// is a fraction of the ramp and of that settling time. Throws wulk::Error for a non-positive ramp
/// or a negative load. `settle_scale` (IndependentSimulator::settle_scale, at least 1) multiplies the
/// settling time for corners slower than the one the constants were set at.
IndependentWindow independentWindow(double ramp_s, double load_F, double settle_scale = 1.0);

/// @brief The cell's netlist read from `spice_path` with the pins of `setup`.
CellNetlist independentNetlist(const IndependentSetup &setup, const std::string &spice_path);

/// @brief One input edge of `related_pin` into `load_F` on the output; ngspice measures delay (input
/// threshold to the output's last threshold crossing) and transition (slew thresholds, / slew_derate)
/// with the thresholds of `setup`. Throws wulk::Error (naming deck and log) on a failed run, an
/// output that does not settle within 2 % of its swing on its rail, or a run at another temperature
/// than the setup's.
IndependentTiming independentTiming(const IndependentSetup &setup, const std::string &netlist_path,
                                    const std::string &related_pin, spice::Edge input_edge, double transition_s,
                                    double load_F);

/// @brief One input state (`inputs`: pin -> 0/1), one op, the current of every pg_pin source.
IndependentLeakage independentLeakage(const IndependentSetup &setup, const std::string &netlist_path,
                                      const std::map<std::string, int> &inputs);

/// @brief One input edge of `pin` into `load_F` on the output: the charge into the pin inside its
/// slew window (the slew thresholds of `setup` for that edge) over the window's voltage change.
/// Throws wulk::Error (naming deck and log) on a failed run, a window that does not run forward, a
/// capacitance that is not positive, an unsettled output or a run at another temperature.
IndependentPinCap independentPinCap(const IndependentSetup &setup, const std::string &netlist_path,
                                    const std::string &pin, spice::Edge input_edge, double transition_s,
                                    double load_F);

}  // namespace wulk::characterisation
