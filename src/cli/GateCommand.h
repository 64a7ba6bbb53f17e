#pragma once
/// @file GateCommand.h
/// @brief `wulk gate`: judges measured figures saved as JSON with one of the accuracy gates.
///
/// Input files (times in the unit given by time_unit_s, leakage in nW, self-check values in SI):
///   kit-median  {"time_unit_s", "tables": [{"cell", "related_pin", "pin", "table", "netlist",
///                "ours": {"index_1", "index_2", "values"}, "kit": {...}}]}
///   unseen      {"time_unit_s", "points": [{"cell", "related_pin", "pin", "table", "netlist",
///                "x1", "x2", "ours", "direct"}]}
///   timed-path  {"time_unit_s", "paths": [{"name", "sta", "spice"}]}
///   leakage     {"pg_pins": [{"cell", "state", "pg_pin", "ours_nW", "reference_nW"}],
///                "states": [{"cell", "state", "ours_nW", "kit_nW"}]}
///   self-check  {"entries": [{"name", "quantity": time|capacitance|power|timing_sense, "written", "rerun"}]}
/// Limits come from the specification: limits.kit_median_extracted_pct, limits.kit_median_plain_pct,
/// limits.unseen_worst_pct, limits.unseen_worst_ps, limits.timed_path_pct, limits.leakage_abs_nW,
/// limits.self_check_rel_pct, limits.self_check_floor_time_s, limits.self_check_floor_capacitance_F,
/// limits.self_check_floor_power_W.

#include <string>
#include <vector>

/// @brief Runs `wulk gate KIND --input FILE [--spec FILE] [--run DIR]` with KIND one of kit-median,
/// unseen, timed-path, leakage, self-check; prints the gate's report, appends its misses to
/// DIR/unmet.json when --run is given, and returns 0 on PASS, 3 on FAIL (errors exit 1).
int cmdGate(const std::vector<std::string> &args);
