#pragma once
/// @file LvsOptions.h
/// @brief Choices for one LVS run beyond the kit and the cell name.

#include <string>

namespace wulk::layout {

/// @brief LVS choices; the defaults compare <run>/<cell>.lvs.spice with the kit's cell netlist.
struct LvsOptions {
  std::string netlist;    ///< extracted netlist instead of <run>/<cell>.lvs.spice
  std::string schematic;  ///< schematic netlist instead of the cell cut out of the kit netlist
  std::string netgen = "netgen";  ///< the Netgen program (a path, or a name looked up on PATH)
};

}  // namespace wulk::layout
