#pragma once
/// @file TimedPathSpecCheck.h
/// @brief Check 6: the SDC, derates, case analysis of the side inputs, limit, wire RC and cells that
/// a timed-path run used, read back from its run folder, against the specification's values.

#include <string>
#include <vector>

#include "sta/TimedPathSetup.h"

namespace wulk::sta {

/// @brief Compares chain.sdc, chain.spef, chain.v and timed_path_used.json of a run folder with
/// the setup read from the specification.
class TimedPathSpecCheck {
 public:
  /// @brief Every difference found, one line each naming the file, the item and both values; empty
  /// when all agree. Side inputs are the instance pins of chain.v on an input port other than `in`;
  /// each must be held by a set_case_analysis of chain.sdc at the value of the specification's
  /// KEY.case_analysis for its stage, and each value there must hold such a pin (with KEY.pins, the
  /// path must enter each stage through that pin). timed_path_used.json must name the same path key
  /// and limit. A missing file, an SDC command it does not know or a SPEF line it cannot read is a
  /// difference too. Numbers agree within a relative 1e-9 (files hold 9 significant digits).
  static std::vector<std::string> differences(const TimedPathSetup &expected, const std::string &run_dir);
};

}  // namespace wulk::sta
