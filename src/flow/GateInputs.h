#pragma once
/// @file GateInputs.h
/// @brief Turns a run's measurements, the Liberty it wrote and the kit's Liberty into the inputs of
/// the accuracy gates (src/check), and runs them. Used by the main job's report and by `wulk check`.

#include <string>
#include <vector>

#include "check/GateResult.h"
#include "check/KitMedianGate.h"
#include "check/LeakageGate.h"
#include "check/SelfCheckGate.h"
#include "check/UnseenPointsGate.h"
#include "flow/Measurements.h"
#include "liberty/Model.h"

namespace wulk {
class Spec;
}

namespace wulk::flow {

/// @brief Our tables (measured with the library's model set, on each netlist kind) against the kit's.
std::vector<check::KitMedianGate::TablePair> kitMedianPairs(const liberty::Library &kit, const Measurements &m,
                                                           const std::vector<std::string> &netlist_kinds);

/// @brief The written library's tables interpolated at each unseen point against the direct runs.
std::vector<check::UnseenPointsGate::Point> unseenGatePoints(const liberty::Library &written, const Measurements &m);

/// @brief Leakage per (cell, state, pg_pin) in the written library against the independent runs, and
/// per-state totals of the written library against the kit's per-state values.
void leakageGateEntries(const liberty::Library &written, const liberty::Library &kit, const Measurements &m,
                        std::vector<check::LeakageGate::PgPinEntry> &pg_pins,
                        std::vector<check::LeakageGate::StateEntry> &states);

/// @brief Every entry type of the written library that an independent run measured: table entries
/// at the independent grid points, leakage per state and per pg_pin, cell_leakage_power, pin
/// capacitances, timing_sense.
std::vector<check::SelfCheckGate::Entry> selfCheckEntries(const liberty::Library &written, const Measurements &m);

/// @brief The leakage per state of each cell in the written library (sum of its groups with that
/// `when`), in watts: cell -> (when -> W).
std::map<std::string, std::map<std::string, double>> writtenStateLeakage(const liberty::Library &written);

/// @brief The pg_current values of the written library's leakage_current groups, in amperes (into the
/// cell): cell -> when -> pg_pin -> A.
std::map<std::string, std::map<std::string, std::map<std::string, double>>> writtenPgCurrents(
    const liberty::Library &written);

/// @brief OpenSTA's report_power leakage of one instance held in one state, beside Wulk's total.
struct StaLeakageRow {
  std::string cell, when;
  double sta_W = 0.0, ours_W = 0.0;
};

/// @brief OpenSTA's leakage of every characterised state of every cell of `written` (the Liberty at
/// `lib_path`), each run in its own folder under `run_dir`, beside the written per-state totals.
std::vector<StaLeakageRow> staLeakageRows(const liberty::Library &written, const std::string &lib_path,
                                          const Measurements &m, const std::string &run_dir);

/// @brief Gate results of one run.
struct RunGates {
  check::GateResult kit_median, unseen, leakage, self_check;
};

/// @brief Runs gates c, d, f and g on a run's files. `which` limits it to one gate ("" = all).
RunGates judgeRun(const Spec &spec, const liberty::Library &kit, const liberty::Library &written,
                  const Measurements &m, const std::vector<std::string> &netlist_kinds,
                  const std::string &which = "");

}  // namespace wulk::flow
