#pragma once
/// @file DeviceCorrespondence.h
/// @brief Which device of the kit's CDL each extracted device is, as Netgen's LVS matched them.

#include <map>
#include <string>
#include <vector>

#include "layout/LvsVerdict.h"
#include "layout/SpiceSubckt.h"

namespace wulk::layout {

/// @brief The inputs of one correspondence run.
struct DeviceCorrespondenceRequest {
  std::string cell;
  std::string extracted_netlist;  ///< the device-only extraction (<run>/<cell>.lvs.spice)
  std::string cdl;                ///< the kit's CDL netlist (spec kit.cdl)
  std::string setup;              ///< the kit's Netgen setup (spec kit.netgen_setup)
  std::string work_dir;           ///< where the CDL cut, the script, the report and the logs go
  std::string netgen = "netgen";  ///< a path, or a name looked up on PATH
};

/// @brief Netgen's LVS of the device-only extraction against the cell of the kit's CDL (written in
/// the kit SPICE netlist's form by CdlCell, with the kit's Netgen setup), and, when that matches,
/// the CDL device of every extracted device.
///
/// Netgen names the device it matched to each extracted one (`matching element`). The kit's setup
/// merges parallel devices of equal L before comparing (the inverter's two pfets against the CDL's
/// one device of m=2), and a merged device has no element of its own; it takes the CDL device of the
/// matched extracted device it is parallel to: same model and L, same gate and bulk net, and the same
/// pair of drain and source nets, which is the condition under which Netgen merges.
class DeviceCorrespondence {
 public:
  /// @brief Runs Netgen in request.work_dir. Throws wulk::Error (before running) on a missing file
  /// or program or a bad CDL cell, and (after) when Netgen ran but printed no verdict of the script,
  /// or when the comparison matched and a device still has no CDL device (resolve). A comparison that
  /// does not match is no error: `verdict` fails and `cdl_device_of` stays empty.
  static DeviceCorrespondence run(const DeviceCorrespondenceRequest &request);

  /// @brief Netgen's element name of an extracted or CDL-derived device: "<model>:<name without a
  /// leading X>" ("X0" of sky130_fd_pr__nfet_01v8 -> "sky130_fd_pr__nfet_01v8:0").
  static std::string netgenName(const SpiceInstance &device);

  /// @brief Reads the script's "WULK_MATCH <element> <answer>" lines from `text` (read from `path`)
  /// into element -> answer ("WULK_NOMATCH" lines give no entry). Throws wulk::Error "in PATH: ..."
  /// when there is a "WULK_ERROR" line or no "WULK_DONE" line.
  static std::map<std::string, std::string> readMatches(const std::string &text, const std::string &path);

  /// @brief The CDL device name of every device of `extracted`, from Netgen's answers (element ->
  /// "<model>:<CDL element>/<pin>") and the parallel rule above; `via` gets "netgen" or "parallel to
  /// <device>". Throws wulk::Error naming the extracted netlist, line and device for a device that
  /// has none, an answer naming a device absent from `cdl_spice` or of another model, and a merged
  /// device parallel to matched devices of different CDL devices. Never gives a default.
  static std::map<std::string, std::string> resolve(const SpiceSubckt &extracted, const SpiceSubckt &cdl_spice,
                                                    const std::map<std::string, std::string> &answers,
                                                    std::map<std::string, std::string> *via = nullptr);

  /// @brief The folder of the Netgen script templates (the source tree's tcl/netgen, or $WULK_TCL/netgen).
  static std::string scriptDir();

  LvsVerdict verdict;                                ///< of the comparison with the CDL cell
  SpiceSubckt cdl;                                   ///< the CDL cell as read
  std::map<std::string, std::string> cdl_device_of;  ///< extracted device -> CDL device (e.g. X2 -> MMIP0)
  std::map<std::string, std::string> via;            ///< extracted device -> "netgen" / "parallel to X0"
  std::string cdl_spice;                             ///< <work>/<cell>.cdl.spice, the CDL cell as written for Netgen
  std::string report, stdout_path, stderr_path;
};

}  // namespace wulk::layout
