#pragma once
/// @file LvsRunner.h
/// @brief Runs Netgen LVS of an extracted cell netlist against the kit's schematic subcircuit.

#include <string>

#include "layout/LvsOptions.h"
#include "layout/LvsResult.h"

namespace wulk {
struct Kit;
class Spec;
}  // namespace wulk

namespace wulk::layout {

/// @brief Cuts `.subckt cell` out of the kit netlist (kit.spice) into <run>/lvs-<cell>/<cell>.sch.spice,
/// runs `netgen -batch lvs "<netlist> <cell>" "<schematic> <cell>" <kit setup> <report>` there and
/// judges the outcome with LvsVerdict. An old report is removed first so that a run that writes none
/// is seen. Throws wulk::Error (before running Netgen) on a missing netlist, setup or kit file, a
/// netlist without `.subckt cell`, or a Netgen program not found; every Netgen outcome, a crash
/// included, is a verdict.
LvsResult runLvs(const Kit &kit, const Spec &spec, const std::string &cell, const std::string &run_dir,
                 const LvsOptions &options = {});

}  // namespace wulk::layout
