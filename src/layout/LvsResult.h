#pragma once
/// @file LvsResult.h
/// @brief What one LVS run compared, where it wrote, and its verdict.

#include <string>

#include "layout/LvsVerdict.h"

namespace wulk::layout {

/// @brief The files of one LVS run and the gate's verdict on them.
struct LvsResult {
  std::string cell;
  std::string netlist;    ///< extracted netlist compared
  std::string schematic;  ///< schematic netlist compared (a cut of the kit netlist by default)
  std::string setup;      ///< Netgen setup file of the kit
  std::string report;     ///< <run>/lvs-<cell>/<cell>.lvs.out
  std::string stdout_path, stderr_path;
  LvsVerdict verdict;
};

}  // namespace wulk::layout
