#pragma once
/// @file StaLeakage.h
/// @brief OpenSTA's leakage (report_power) of one instance of a cell held in one state by
/// set_case_analysis, for gate g to compare with Wulk's per-state total.

#include <string>
#include <utility>
#include <vector>

namespace wulk::sta {

/// @brief One query: the cell, the value of each of its input pins, and the run folder.
struct StaLeakageQuery {
  std::string liberty;
  std::string cell;
  std::vector<std::pair<std::string, int>> state;   ///< input pin -> 0 or 1, every input pin once
  std::string run_dir;
};

/// @brief Runs tcl/sta/report_leakage.tcl on a one-instance design and returns the leakage.
class StaLeakage {
 public:
  /// @brief Verdict of OpenSTA's leakage of one state against Wulk's per-state total.
  struct Verdict {
    bool pass = false;
    double err_pct = 0.0;   ///< 100 * (sta - ours) / ours; not finite when ours is 0
    std::string reason;     ///< why it failed ("" on a pass)
  };
  /// @brief Gate g's comparison: passes when |sta_w - ours_w| <= rel * |ours_w| (limits.sta_leakage_rel)
  /// and neither value is below zero by more than floor_w (limits.self_check_floor_power_W): two
  /// equal totals below zero are both wrong, not an agreement. Throws wulk::Error on a non-finite
  /// number, rel < 0 or floor_w < 0.
  static Verdict judge(double sta_w, double ours_w, double rel, double floor_w);
  /// @brief Parses "A=1" or "A=1,B=0" (spaces allowed); throws wulk::Error naming the text on a
  /// malformed item, a value other than 0 or 1, or a pin given twice.
  static std::vector<std::pair<std::string, int>> parseState(const std::string &text);
  /// @brief OpenSTA's leakage of the instance in watts. Throws wulk::Error when the cell is not in
  /// the Liberty, the state does not give every input pin of the cell exactly once or names a pin
  /// that is not an input, or the STA run fails (crash, exit, Warning or Error line, no end marker,
  /// unreadable report), naming the log.
  static double run(const StaLeakageQuery &q);
  /// @brief The "leakage" of the one instance in a report_power -format json report (watts);
  /// throws wulk::Error naming `origin` on anything else.
  static double parseReport(const std::string &json_text, const std::string &origin);
  /// @brief Whether OpenSTA's value is within `tol_pct` % of the expected one (|sta - expect| /
  /// expect); sets `err_pct` to the signed error. Throws wulk::Error on expect <= 0, tol_pct < 0 or a
  /// non-finite number.
  static bool within(double sta_w, double expect_w, double tol_pct, double &err_pct);
};

}  // namespace wulk::sta
