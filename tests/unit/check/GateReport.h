#pragma once
/// @file GateReport.h
/// @brief Test helper: a gate's report as one text, printed when a verdict differs from the expected.

#include <string>

#include "check/GateResult.h"

namespace wulk::check::test {

/// @brief The report lines of `r`, one per line, for failure messages.
inline std::string report(const GateResult &r) {
  std::string s;
  for (const auto &l : r.lines) s += l + "\n";
  return s;
}

/// @brief The first report line that contains `needle`, or "" when none does.
inline std::string lineWith(const GateResult &r, const std::string &needle) {
  for (const auto &l : r.lines)
    if (l.find(needle) != std::string::npos) return l;
  return "";
}

}  // namespace wulk::check::test
