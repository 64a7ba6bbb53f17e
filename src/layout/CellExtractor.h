#pragma once
/// @file CellExtractor.h
/// @brief Extracts a standard cell's layout with Magic in batch mode (tcl/magic/extract.tcl).

#include <string>

#include "layout/ExtractOptions.h"
#include "layout/ExtractResult.h"

namespace wulk {
struct Kit;
class Spec;
}  // namespace wulk

namespace wulk::layout {

/// @brief Runs Magic on one cell and writes, in the run folder:
/// - <cell>.lvs.spice: devices only, for LVS;
/// - <cell>.conly.spice: devices and parasitic capacitance (Magic's ext2spice with cthresh 0);
/// - <cell>.rc-magic.spice: devices, parasitic resistance and capacitance as Magic's extresist gives them
///   (a second Magic run, tcl/magic/extract_rc.tcl, made only when the layout matches the CDL cell);
/// - <cell>.pex.spice, the netlist to characterise: the R+C netlist with its capacitance corrected to
///   the C-only one (CapacitanceCorrection), its resistors below 10 ohm shorted (ResistorMerge), and each device given the sa, sb, sd of the device of the
///   kit's CDL that Netgen matches to it (DeviceCorrespondence, StressAnnotation). Written only when
///   the device-only netlist matches the CDL cell (ExtractResult::cdl_verdict); otherwise, as for an
///   LVS mismatch, the result says so and nothing is thrown;
/// - <cell>.area: the abutment box size in um.
/// Inputs are checked before anything is written: a wrong kit, a missing layout, magicrc, kit netlist
/// or CDL, or a cell absent from either, throw wulk::Error and leave the run folder untouched. A Magic
/// run that crashes, reports an error, leaves a netlist missing or unreadable (the parasitic ones
/// without capacitors, the R+C one without resistors) or leaves a net without its resistance throws
/// wulk::Error naming the log. The written netlist is read back and checked: every net's and every
/// pair of nets' capacitance equal to the C-only extraction's (NetCapacitanceCheck) and every device's
/// sa, sb, sd equal to its CDL device's; a miss throws wulk::Error, and then no netlist is left behind.
ExtractResult extractCell(const Kit &kit, const Spec &spec, const std::string &cell,
                          const std::string &run_dir, const ExtractOptions &options = {});

/// @brief The `.area` file text for a result: "area_um2 A\nwidth_um W\nheight_um H\nsource ...\n".
std::string areaFileText(const ExtractResult &r);

/// @brief Reads area_um2 from a `.area` file written by extractCell; throws wulk::Error
/// "in FILE, line N: ..." on a malformed line and "in FILE: no area_um2" when absent.
double readCellArea(const std::string &path);

/// @brief The folder of the Magic script templates (the source tree's tcl/magic, or $WULK_TCL/magic).
std::string magicScriptDir();

}  // namespace wulk::layout
