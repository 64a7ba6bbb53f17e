#pragma once
/// @file LvsReport.h
/// @brief What a Netgen LVS report file (the comparison log written by `netgen -batch lvs`) says.

#include <optional>
#include <string>
#include <utility>

namespace wulk::layout {

/// @brief The facts read from one Netgen comparison report. Only what is written in the report is
/// filled in; anything absent stays empty so that the verdict can fail on it.
class LvsReport {
 public:
  /// @brief Reads the report text; `path` names it in messages. Never throws on content: an empty,
  /// cut or garbled report gives a report with the corresponding fields empty.
  static LvsReport parse(const std::string &text, const std::string &path);

  std::string path;
  bool empty = true;  ///< nothing but white space
  /// @brief The sentence after the last "Final result:" (on the same line or the next), e.g.
  /// "Circuits match uniquely.", "Netlists do not match.", "Top level cell failed pin matching.".
  std::optional<std::string> final_result;
  /// @brief "Property errors were found." or a summary "... match uniquely with property errors."
  bool property_errors = false;
  /// @brief A summary line "Netlists match uniquely with port errors.".
  bool port_errors = false;
  /// @brief Device and net counts (circuit 1, circuit 2) from the last "Subcircuit summary" table.
  std::optional<std::pair<long, long>> devices, nets;
  /// @brief The pair of cells in the last "Device classes A and B are equivalent." line (the top
  /// cell, which Netgen compares last).
  std::optional<std::pair<std::string, std::string>> compared_cells;
};

}  // namespace wulk::layout
