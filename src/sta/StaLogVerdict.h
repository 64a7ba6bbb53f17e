#pragma once
/// @file StaLogVerdict.h
/// @brief Judges one run of an STA or synthesis tool from how it ended and what it printed.

#include <string>

#include "util/Process.h"

namespace wulk::sta {

/// @brief A verdict: pass or fail, and for a fail the first reason found (with the offending line).
struct LogVerdict {
  bool pass = false;
  std::string reason;
};

/// @brief Judges a tool run: fails on a crash (signal), a non-zero exit, any line holding
/// "warning" or "error" (any case), a missing end-marker line and, when `only_marker_lines`, any
/// stdout line that does not start with "WULK_" (a clean read prints nothing of its own).
class StaLogVerdict {
 public:
  /// @brief The verdict on one run; `tool` names the tool in the reason ("sta", "yosys").
  static LogVerdict judge(const std::string &tool, const ProcessResult &how, const std::string &out,
                          const std::string &err, const std::string &end_marker,
                          bool only_marker_lines);
};

}  // namespace wulk::sta
