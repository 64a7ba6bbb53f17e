#pragma once
/// @file StaPathReport.h
/// @brief One path of OpenSTA's `report_checks -format json`: its pins and their arrivals.

#include <string>
#include <vector>

namespace wulk::sta {

/// @brief A pin of the path's data (source) side and its arrival in seconds.
struct PathPoint {
  std::string pin;     ///< "in", "u1/A", "u1/X", ..., "out"
  double arrival_s = 0.0;
};

/// @brief The one path of a report_checks JSON report (arrivals in seconds, as OpenSTA writes them).
struct StaPathReport {
  std::string startpoint, endpoint;
  std::vector<PathPoint> points;
  double data_arrival_s = 0.0;

  /// @brief Parses the report text; throws wulk::Error naming `origin` when the text is not JSON,
  /// holds no path or more than one, or a pin or number is missing.
  static StaPathReport parse(const std::string &text, const std::string &origin);
  /// @brief The arrival at `pin`; throws wulk::Error naming the pin and the path when absent.
  double arrivalAt(const std::string &pin) const;
};

}  // namespace wulk::sta
