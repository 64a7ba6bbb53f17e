#pragma once
/// @file KitSetup.h
/// @brief Builds a CharSetup and a CellNetlist for one cell from the specification, the kit paths
/// and the kit Liberty's structure.

#include <string>

#include "char/CellNetlist.h"
#include "char/CharSetup.h"
#include "char/KitHeader.h"

namespace wulk {
class Spec;
struct Kit;
}  // namespace wulk

namespace wulk::characterisation {

/// @brief The setup for `cell`: ngspice from PATH, model file and spinit of `model_set`
/// ("combined" or "ngspice", spec kit.models / kit.spinit), section and temperature from the spec's
/// corner (checked against the kit's default operating conditions), gmin from ngspice.gmin_S,
/// supplies from the cell's pg_pins, logic levels from the output's related power and ground pins,
/// thresholds and driver waveform from the header. Throws wulk::Error on any mismatch or gap.
CharSetup setupForCell(const KitHeader &header, const KitCell &cell, const Kit &kit, const Spec &spec,
                       const std::string &model_set, const std::string &run_dir);

/// @brief The netlist of `cell` read from `spice_path` (ports in .subckt order; pg_pins, inputs and
/// output from the header).
CellNetlist netlistForCell(const KitCell &cell, const std::string &spice_path);

}  // namespace wulk::characterisation
