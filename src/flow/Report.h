#pragma once
/// @file Report.h
/// @brief The main job's report (report.md in the run folder): every figure with the run that made it.

#include <string>
#include <vector>

#include "check/UnmetList.h"
#include "flow/Measurements.h"
#include "liberty/Model.h"

namespace wulk {
class Spec;
struct Kit;
}  // namespace wulk

namespace wulk::flow {

/// @brief What the report is made from.
struct ReportInputs {
  const Spec &spec;
  const Kit &kit;
  const liberty::Library &kit_lib;
  const liberty::Library &written;
  const Measurements &m;
  std::string lib_path;
  std::string run_dir;
  std::vector<std::string> netlist_kinds;
};

/// @brief Runs the gates that need no further ngspice runs (c, d, f, g), the timed path (e), OpenSTA's
/// per-state leakage and the parse-time comparison, and writes report.md; returns its path. Gate
/// verdicts are reported, not thrown: CTest's gate cases decide pass or fail.
std::string writeReport(const ReportInputs &in, check::UnmetList &run_unmet);

}  // namespace wulk::flow
