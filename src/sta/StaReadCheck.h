#pragma once
/// @file StaReadCheck.h
/// @brief Gate a: OpenSTA reads the given Liberty, Verilog, SPEF and SDF without a word.

#include <string>
#include <vector>

#include "sta/StaLogVerdict.h"

namespace wulk::sta {

/// @brief The files that gate a reads; empty strings are not read.
struct StaReadInputs {
  std::vector<std::string> liberty;
  std::string verilog, top, spef, sdf;
};

/// @brief Runs tcl/sta/read_check.tcl in OpenSTA and judges its log with StaLogVerdict.
class StaReadCheck {
 public:
  /// @brief The verdict; a missing input file fails before sta runs, naming the file. The log lies
  /// in `run_dir` as read_check.out / read_check.err.
  static LogVerdict run(const StaReadInputs &in, const std::string &run_dir);
  /// @brief The marker line that read_check.tcl prints when it got to its end.
  static constexpr const char *kEndMarker = "WULK_READ_CHECK_END";
};

}  // namespace wulk::sta
