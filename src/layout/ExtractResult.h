#pragma once
/// @file ExtractResult.h
/// @brief What one extraction of a cell layout wrote and measured.

#include <map>
#include <string>
#include <vector>

namespace wulk::layout {

/// @brief Files written by an extraction and the figures read from them.
struct ExtractResult {
  std::string cell;
  std::string run_dir;
  std::string mag_path;        ///< the layout that Magic read (a copy of it lies in the work folder)
  std::string pex_netlist;     ///< <run>/<cell>.pex.spice: devices and parasitic capacitors
  std::string lvs_netlist;     ///< <run>/<cell>.lvs.spice: devices only
  std::string area_file;       ///< <run>/<cell>.area
  std::string work_dir;        ///< <run>/magic-<cell>: Magic's script, log, .mag copy and .ext
  double width_um = 0.0;       ///< abutment box (FIXED_BBOX) width
  double height_um = 0.0;      ///< abutment box height
  double area_um2 = 0.0;       ///< width_um * height_um
  std::vector<std::string> ports;            ///< port list of both extracted netlists, in order
  std::vector<std::string> schematic_ports;  ///< port list of the kit's schematic subcircuit
  std::size_t devices = 0;                   ///< device instances in the extraction
  /// @brief Empty when every extracted device has a schematic device of the same model, W and L
  /// (as multisets, relative difference below 1e-6); otherwise one line per difference.
  std::vector<std::string> device_differences;
  /// @brief Magic's "Warning:" lines from stderr, each once, in order (e.g. two ports shorted).
  std::vector<std::string> magic_warnings;
  std::size_t capacitors = 0;                ///< capacitors in the parasitic netlist
  double capacitance_total_F = 0.0;          ///< sum of all capacitors, each once
  std::map<std::string, double> capacitance_by_net_F;  ///< each capacitor counts on both nets
};

}  // namespace wulk::layout
