#pragma once
/// @file ExtractResult.h
/// @brief What one extraction of a cell layout wrote and measured.

#include <map>
#include <string>
#include <vector>

#include "layout/CapacitanceCorrection.h"
#include "layout/LvsVerdict.h"

namespace wulk::layout {

/// @brief Files written by an extraction and the figures read from them.
struct ExtractResult {
  std::string cell;
  std::string run_dir;
  std::string mag_path;        ///< the layout that Magic read (a copy of it lies in the work folder)
  /// @brief <run>/<cell>.pex.spice, the netlist to characterise: devices with the sa, sb, sd of
  /// their CDL devices, Magic's parasitic resistors (those below 10 ohm shorted), and capacitors
  /// corrected to the C-only extraction. Written only when the device correspondence with the CDL matched (cdl_verdict).
  std::string pex_netlist;
  bool pex_written = false;
  std::string lvs_netlist;       ///< <run>/<cell>.lvs.spice: devices only (LVS reads this one)
  std::string conly_netlist;     ///< <run>/<cell>.conly.spice: devices and parasitic capacitors
  std::string rc_magic_netlist;  ///< <run>/<cell>.rc-magic.spice: Magic's R+C netlist as written, uncorrected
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
  std::size_t capacitors = 0;                ///< capacitors in the C-only netlist
  double capacitance_total_F = 0.0;          ///< sum of the C-only netlist's capacitors, each once
  /// @brief Per net of the C-only netlist, each capacitor on both its nets (the R+C netlist's per-net
  /// totals equal these: capacitance_check).
  std::map<std::string, double> capacitance_by_net_F;
  std::size_t resistors = 0;                 ///< resistors in Magic's R+C netlist
  int resistors_shorted = 0;                 ///< of those, below ResistorMerge::kMinOhm
  std::size_t rc_resistors = 0;              ///< resistors in the written netlist
  std::size_t rc_capacitors = 0;             ///< capacitors in the R+C netlist, after the correction
  int extresist_nets_total = 0;              ///< extresist's "Total Nets"
  int extresist_nets_extracted = 0;          ///< extresist's "Nets extracted"
  std::vector<NetPairCorrection> capacitance_correction;  ///< per pair of nets
  std::string capacitance_check;             ///< NetCapacitanceCheck's line on the written netlist
  /// @brief Netgen's comparison of the device-only netlist with the cell of the kit's CDL.
  LvsVerdict cdl_verdict;
  std::string cdl_report;                    ///< its report file
  std::map<std::string, std::string> cdl_device_of;  ///< extracted device -> CDL device
  std::map<std::string, std::string> cdl_match_via;  ///< extracted device -> "netgen" / "parallel to X0"
  /// @brief Device -> "sa=.. sb=.. sd=.." as written on the characterised netlist.
  std::map<std::string, std::string> stress;
};

}  // namespace wulk::layout
