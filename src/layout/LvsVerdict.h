#pragma once
/// @file LvsVerdict.h
/// @brief The LVS gate: passes only on a unique Netgen match without property errors and an
/// extracted port list equal, in names and order, to the schematic's.

#include <optional>
#include <string>
#include <vector>

#include "layout/LvsReport.h"
#include "util/Process.h"

namespace wulk::layout {

/// @brief Everything the LVS gate judges: how Netgen ended, its report (absent when no file was
/// written) and the two port lists.
struct LvsEvidence {
  std::string cell;
  ProcessResult netgen;                         ///< how the netgen process ended
  std::string report_path;
  std::optional<std::string> report_text;       ///< nullopt: no report file
  std::vector<std::string> extracted_ports;     ///< `.subckt` ports of the extracted netlist
  std::vector<std::string> schematic_ports;     ///< `.subckt` ports of the schematic netlist
};

/// @brief The LVS verdict: PASS when every term holds, otherwise FAIL with one reason per failed term.
///
/// Terms, each checked on its own: netgen ended with exit 0 and no signal; the report exists; it is
/// not empty; it has a final result; its top-level comparison is of `cell` against `cell`; the final
/// result is "Circuits match uniquely."; no property error is reported; the summary's device counts
/// are present and equal; its net counts are present and equal; the extracted port list equals the
/// schematic's in names and order. Order counts because the parasitic netlist (same ports as the LVS
/// netlist) is instantiated by position in decks written for the schematic's port order, while
/// Netgen pairs top-level pins by name and would pass a reordered list.
class LvsVerdict {
 public:
  /// @brief Judges the evidence; never throws.
  static LvsVerdict judge(const LvsEvidence &e);

  bool pass() const { return failures.empty(); }
  /// @brief "LVS <cell>: PASS" or "LVS <cell>: FAIL <reason>; <reason>...".
  std::string line() const;

  std::string cell;
  std::vector<std::string> failures;  ///< one reason per failed term, in the order of the terms
  std::optional<LvsReport> report;    ///< the parsed report when there was one
};

}  // namespace wulk::layout
