#pragma once
/// @file SpiceResistor.h
/// @brief One resistor line (R element) of a SPICE subcircuit.

#include <string>

namespace wulk::layout {

/// @brief A two-terminal resistor; the value in ohm.
struct SpiceResistor {
  std::string name;
  std::string node_a, node_b;
  double ohm = 0.0;
  int line = 0;
};

}  // namespace wulk::layout
