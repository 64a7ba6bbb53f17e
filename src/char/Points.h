#pragma once
/// @file Points.h
/// @brief Direct runs at arbitrary (input edge, transition, load) points, e.g. off the table grid.

#include <string>
#include <vector>

#include "char/CellNetlist.h"
#include "char/CharSetup.h"
#include "spice/Measure.h"

namespace wulk::characterisation {

/// @brief One point asked for.
struct PointRequest {
  spice::Edge input_edge = spice::Edge::rise;
  double transition_s = 0.0;
  double load_F = 0.0;
};

/// @brief Delay and output transition at one point (seconds).
struct PointResult {
  PointRequest request;
  spice::Edge output_edge = spice::Edge::rise;
  double delay_s = 0.0;
  double transition_s = 0.0;
};

/// @brief Runs all `requests` of the arc related_pin -> pin in one ngspice session (points with
/// the same transition and load share a run). `label` starts the deck names. Throws wulk::Error on
/// any failure.
std::vector<PointResult> runPoints(const CharSetup &setup, const CellNetlist &cell, const std::string &related_pin,
                                   const std::string &pin, const std::vector<PointRequest> &requests,
                                   const std::string &label);

}  // namespace wulk::characterisation
