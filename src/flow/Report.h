#pragma once
/// @file Report.h
/// @brief The main job's report (report.md in the run folder): every figure with the run that made it.

#include <string>
#include <vector>

#include "check/UnmetList.h"
#include "flow/Measurements.h"
#include "flow/RunJudge.h"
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
  const CandidateVerdict *verdict = nullptr;   ///< the main job's verdict on the written library
};

/// @brief Writes report.md (returns its path): the runs, layout, model sets, gate c on every netlist
/// kind, and the main job's verdicts on the written library (gates d, f, g, OpenSTA leakage, e) from
/// `verdict`, then the parse-time comparison and the run's unmet rows.
std::string writeReport(const ReportInputs &in, check::UnmetList &run_unmet);

}  // namespace wulk::flow
