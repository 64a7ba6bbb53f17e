#pragma once
/// @file SpiceInstance.h
/// @brief One device line (X or M element) of a SPICE subcircuit, as written.

#include <map>
#include <string>
#include <vector>

namespace wulk::layout {

/// @brief A device instance: element name, nodes in order, model (subcircuit) name and parameters.
struct SpiceInstance {
  std::string name;                           ///< e.g. X0
  std::vector<std::string> nodes;             ///< for a MOS device: drain gate source bulk
  std::string model;                          ///< e.g. sky130_fd_pr__nfet_01v8
  std::map<std::string, std::string> params;  ///< lower-case name -> value as written (w=840000u)
  int line = 0;                               ///< line of the element in its file
};

}  // namespace wulk::layout
