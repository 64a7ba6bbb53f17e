#pragma once
/// @file RunJudge.h
/// @brief The main job's verdict on a candidate library before it is written: gates d, f and g
/// (self-check and OpenSTA leakage) and the timed path (gate e), each miss with the arc or cell it
/// leaves out.

#include <string>
#include <vector>

#include "check/GateResult.h"
#include "flow/GateInputs.h"
#include "flow/Measurements.h"
#include "liberty/Model.h"
#include "sta/TimedPath.h"

namespace wulk {
class Spec;
struct Kit;
}  // namespace wulk

namespace wulk::flow {

/// @brief One gate's miss: the gate's name (as `wulk check` calls it) and the unmet row, whose
/// subject names the arc or cell to leave out.
struct GateMiss {
  std::string gate;
  check::UnmetRow row;
};

/// @brief The chain gate e timed and where it came from.
struct ChainChoice {
  std::vector<std::string> cells;
  std::string source;   ///< "the specification's timed_path.cells" or how it was built
};

/// @brief One timed path of gate e (a key of the specification's timed_paths) as the main job
/// judged it, or why it did not.
struct TimedPathJudgement {
  std::string key;
  ChainChoice chain;
  bool judged = false;          ///< the path ran to a verdict (`result`)
  std::string note;             ///< why it was not judged, when it was not
  sta::TimedPathResult result;
};

/// @brief Whether `c` can be a stage of the timed path: one input and one output pin with a
/// positive_unate or negative_unate arc between them.
bool chainable(const liberty::Cell &c);
/// @brief Whether any pin of any cell of `lib` has a timing group.
bool hasTiming(const liberty::Library &lib);

/// @brief The specification's chain when every one of its cells is in `lib` and chainable; otherwise
/// a chain of the same length built from the chainable cells of `lib`, taken in the library's order
/// and repeated. Throws wulk::Error when `lib` has no chainable cell.
ChainChoice chooseChain(const std::vector<std::string> &spec_cells, const liberty::Library &lib);

/// @brief Gate g's OpenSTA leakage comparison (sta::StaLeakage::judge on every row): each state's
/// report_power leakage against Wulk's per-state total within the relative tolerance `rel`
/// (limits.sta_leakage_rel), neither below zero by more than `floor_w`
/// (limits.self_check_floor_power_W). A miss names the cell. Used by the main job and `wulk check
/// sta-leakage`.
check::GateResult staLeakageGate(const std::vector<StaLeakageRow> &rows, double rel, double floor_w);

/// @brief Everything judged on one candidate library.
struct CandidateVerdict {
  RunGates gates;                          ///< kit_median (the library's netlist kind), unseen, leakage, self_check
  std::vector<StaLeakageRow> sta_leakage;
  check::GateResult sta_leakage_gate;
  std::vector<TimedPathJudgement> timed_paths;   ///< gate e, one per key of timed_paths, in its order
  bool judged = false;                     ///< false when the library held no cell (nothing to judge)
  bool timed_path_judged = false;          ///< gate e ran (see judgeTimedPath)
  std::string timed_path_note;             ///< why gate e did not run, when it did not
  std::vector<GateMiss> misses;            ///< every miss of d, f, g and e, each with its subject
  /// Gate e's paths that were not judged (their cells or arcs are not all in the library), one row
  /// each (kind gate, no subject): the run's unmet list and report say why.
  std::vector<check::UnmetRow> not_judged;
};

/// @brief What judging a candidate needs.
struct JudgeInputs {
  const Spec &spec;
  const liberty::Library &kit_lib;
  const Measurements &m;
  std::string run_dir;                     ///< the main job's run folder (OpenSTA and timed-path runs go below it)
  std::vector<std::string> netlist_kinds;  ///< the last one is the library's
};

/// @brief Judges the candidate `written` (read back from `lib_path`) entry by entry: gates d, f, g
/// and OpenSTA leakage. A gate that cannot run throws wulk::Error (never a pass); a gate left with
/// nothing to judge (every arc left out after earlier misses) says so in its lines.
CandidateVerdict judgeEntries(const JudgeInputs &in, const liberty::Library &written, const std::string &lib_path);

/// @brief Gate e on the candidate, after its entries passed judgeEntries: every path of the
/// specification's timed_paths. The first path's chain is chooseChain's; every other path is
/// timed only when its cells and arcs are all in `written` (sta::ChainDesign::missing), else it
/// gets a row in `not_judged`. The first path runs in <run_dir>/timed_path, the others in
/// <run_dir>/timed_path/<key>. A path that misses adds a miss per cell of its chain that no
/// passing path times (every cell of its chain when all are timed by passing paths): a cell both
/// paths time is not left out for the other path's miss. Throws wulk::Error when a path cannot be
/// timed.
void judgeTimedPath(const JudgeInputs &in, const liberty::Library &written, const std::string &lib_path,
                    CandidateVerdict &v);

}  // namespace wulk::flow
