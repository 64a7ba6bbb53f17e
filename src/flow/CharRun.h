#pragma once
/// @file CharRun.h
/// @brief The measuring part of the main job: layout extraction and LVS, characterisation with each
/// model set and netlist kind, direct runs at unseen points and the independent runs of gate g.

#include <map>
#include <string>
#include <vector>

#include "char/BreakpointRefiner.h"
#include "char/CharSetup.h"
#include "char/IndependentCheck.h"
#include "char/IndependentSetup.h"
#include "char/Leakage.h"
#include "flow/Measurements.h"
#include "spice/ModelDeck.h"
#include "spice/RunStats.h"

namespace wulk {
class Spec;
struct Kit;
}  // namespace wulk

namespace wulk::flow {

/// @brief What to measure.
struct CharRunOptions {
  std::string run_dir;
  std::vector<std::string> cells;
  std::vector<std::string> model_sets;               ///< compared; the spec's model_set must be among them
  std::vector<std::string> netlist_kinds{"plain", "extracted"};
  std::map<std::string, std::string> plain_netlist;  ///< cell -> file to read instead of the kit's schematic
  int workers = 1;
  bool refine = true;                                ///< breakpoints added to the library's tables (model_set, last netlist kind)
  bool unseen = true;                                ///< direct runs at points off the grid
  bool independent = true;                           ///< independent runs for gate g
};

/// @brief One model deck per model set (spec kit.models.<set>, section corner.model_section) holding
/// only what `netlists` instantiate, written as <dir>/<set>_<section>.lib.spice; set -> deck.
std::map<std::string, spice::ModelDeck> writeModelDecks(const Spec &spec, const Kit &kit,
                                                        const std::vector<std::string> &netlists,
                                                        const std::vector<std::string> &model_sets,
                                                        const std::string &dir);

/// @brief Extraction with parasitics, the device-only extraction and LVS of `cell` in `dir`, as the
/// record of a run (the characterised netlist exists only when the layout matches the CDL too).
LayoutFacts measureLayout(const Kit &kit, const Spec &spec, const std::string &cell, const std::string &dir);

/// @brief The record of one leakage state: ngspice's branch currents turned into currents into the
/// cell's pins (a feeding supply has i < 0, so the current into the pin is -i).
LeakageState toLeakageState(const characterisation::LeakageState &s);

/// @brief The independent runs' values of one leakage state of `cell`: per pg_pin power and current
/// (into the pin), and the state's total.
std::vector<IndependentValue> independentLeakageValues(const std::string &cell,
                                                       const characterisation::IndependentLeakage &r);

/// @brief `s` with the simulator, model deck, section, spinit and solver options of `main`: the check
/// runs the same ngspice on the same models by design.
void useSimulatorOf(characterisation::IndependentSetup &s, const characterisation::CharSetup &main);

/// @brief ngspice runs and CPU since `before`: total, model loading, and per kind of deck.
struct RunStatsDelta {
  long runs = 0, runs_with_load = 0;
  double cpu_s = 0.0, load_cpu_s = 0.0;
  std::map<std::string, std::map<std::string, double>> by_kind;
};
RunStatsDelta runStatsSince(const spice::RunStats &before);

/// @brief The table an output edge fills: cell_rise / cell_fall, or rise_ / fall_transition.
std::string tableOfEdge(spice::Edge out, bool transition);

/// @brief The measurement record of one characterised arc (its tables, grid, refinement and side states).
NldmArc toNldmArc(const characterisation::NldmResult &r);

/// @brief Measures everything and returns it; throws wulk::Error (listing every failed job) when any
/// ngspice, Magic or Netgen run fails. An LVS mismatch is not an error: it is recorded in `layout`.
Measurements measure(const Spec &spec, const Kit &kit, const CharRunOptions &options);

/// @brief The unseen points (spec unseen.intervals, unseen.fraction): in each interval (i, i+1) of
/// the kit's grid named by a pair of `intervals`, the point at `fraction` of the interval from its
/// lower breakpoint in each axis, the last interval of each axis included. `fraction` must lie in
/// (0, 1) and must not be 1/2: the breakpoint refinement runs the midpoints (and the midpoints of
/// halves), and a point it ran is a breakpoint of the written table or nearly one.
std::vector<std::pair<double, double>> unseenPoints(const std::vector<double> &index_1,
                                                    const std::vector<double> &index_2,
                                                    const std::vector<std::pair<int, int>> &intervals, double fraction);

/// @brief The refinement's limits from the spec: a midpoint is added where interpolation misses the
/// run by more than refinement.miss_share_of_unseen_limit times the unseen-points limit
/// max(limits.unseen_worst_pct, limits.unseen_worst_ps) (the specification's, not a class bound),
/// at most refinement.max_added_per_axis per axis.
characterisation::BreakpointRefiner::Limits refinementLimits(const Spec &spec);

}  // namespace wulk::flow
