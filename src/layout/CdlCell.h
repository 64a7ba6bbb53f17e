#pragma once
/// @file CdlCell.h
/// @brief One cell of the kit's CDL netlist, and the same cell in the form of the kit's SPICE netlist.

#include <string>

#include "layout/SpiceSubckt.h"

namespace wulk::layout {

/// @brief Reads a cell of the kit's CDL (libs.ref/sky130_fd_sc_hd/cdl, spec key kit.cdl) and writes it
/// as ngspice and Netgen read the kit's SPICE netlist.
///
/// The CDL gives each transistor as an M element of a bare model name ("MMIN0 Y A VGND VNB nfet_01v8
/// m=1 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14"); the
/// kit's models are subcircuits named sky130_fd_pr__<model>, which the kit's SPICE netlist
/// instantiates with X elements.
class CdlCell {
 public:
  /// @brief The subcircuit `cell` of the CDL file `path`. Throws wulk::Error naming file and line on
  /// an element that is not an M element, or one without w or l.
  static SpiceSubckt read(const std::string &path, const std::string &cell);

  /// @brief The cell in the kit SPICE netlist's form: element "X<name>" (Netgen drops the X again,
  /// so its element names are the CDL's), model "sky130_fd_pr__<model>", parameters w, l, m, sa, sb,
  /// sd, nf as written. Left out: mult (must be 1), topography (normal), area and perim, which in
  /// this CDL are the gate area and perimeter of a 0.42 x 0.15 um device on every device whatever
  /// its size, and which the kit's model subcircuits do not take. Throws wulk::Error naming file and
  /// line on any other parameter, mult other than 1, or topography other than normal.
  static SpiceSubckt toSpice(const SpiceSubckt &cdl);

  /// @brief The element name a CDL device gets in toSpice ("MMIN0" -> "XMMIN0").
  static std::string spiceName(const std::string &cdl_name) { return "X" + cdl_name; }
  /// @brief The kit model subcircuit for a CDL model name ("nfet_01v8" -> "sky130_fd_pr__nfet_01v8").
  static std::string spiceModel(const std::string &cdl_model);
};

}  // namespace wulk::layout
