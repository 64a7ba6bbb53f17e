#pragma once
/// @file CharRun.h
/// @brief The measuring part of the main job: layout extraction and LVS, characterisation with each
/// model set and netlist kind, direct runs at unseen points and the independent runs of gate g.

#include <map>
#include <string>
#include <vector>

#include "flow/Measurements.h"
#include "spice/ModelDeck.h"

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
  bool unseen = true;                                ///< direct runs at points off the grid
  bool independent = true;                           ///< independent runs for gate g
};

/// @brief One model deck per model set (spec kit.models.<set>, section corner.model_section) holding
/// only what `netlists` instantiate, written as <dir>/<set>_<section>.lib.spice; set -> deck.
std::map<std::string, spice::ModelDeck> writeModelDecks(const Spec &spec, const Kit &kit,
                                                        const std::vector<std::string> &netlists,
                                                        const std::vector<std::string> &model_sets,
                                                        const std::string &dir);

/// @brief Measures everything and returns it; throws wulk::Error (listing every failed job) when any
/// ngspice, Magic or Netgen run fails. An LVS mismatch is not an error: it is recorded in `layout`.
Measurements measure(const Spec &spec, const Kit &kit, const CharRunOptions &options);

/// @brief The grid indices of the unseen points: midpoints of the intervals (i, i+1) of each axis
/// taken pairwise as given in the spec (unseen.intervals), the last interval of each axis included.
std::vector<std::pair<double, double>> unseenPoints(const std::vector<double> &index_1,
                                                    const std::vector<double> &index_2,
                                                    const std::vector<std::pair<int, int>> &intervals);

}  // namespace wulk::flow
