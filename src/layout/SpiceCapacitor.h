#pragma once
/// @file SpiceCapacitor.h
/// @brief One capacitor line (C element) of a SPICE subcircuit.

#include <string>

namespace wulk::layout {

/// @brief A two-terminal capacitor; the value in farad.
struct SpiceCapacitor {
  std::string name;
  std::string node_a, node_b;
  double farad = 0.0;
  int line = 0;
};

}  // namespace wulk::layout
