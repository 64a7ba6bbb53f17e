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

/// @brief Runs Magic on one cell and writes <run>/<cell>.pex.spice (devices and parasitic
/// capacitance, for characterisation), <run>/<cell>.lvs.spice (devices only, for LVS) and
/// <run>/<cell>.area (abutment box size in um). Inputs are checked before anything is written:
/// a wrong kit, a missing layout, magicrc or kit netlist, or a cell absent from the kit netlist
/// throw wulk::Error and leave the run folder untouched. A Magic run that crashes, reports an
/// error or leaves a netlist missing, unreadable or (for the parasitic one) without capacitors
/// throws wulk::Error naming the log.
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
