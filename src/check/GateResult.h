#pragma once
/// @file GateResult.h
/// @brief What every gate returns: the verdict, the report lines with every figure, and the misses.

#include <string>
#include <vector>

#include "check/UnmetRow.h"

namespace wulk::check {

/// @brief A gate's verdict. `lines` is the report (one line per item judged, then a summary line
/// starting with "GATE <name>: PASS" or "GATE <name>: FAIL"); `misses` names every item that missed
/// with its measured error, ready for the unmet list.
struct GateResult {
  bool pass = false;
  std::vector<std::string> lines;
  std::vector<UnmetRow> misses;
};

}  // namespace wulk::check
