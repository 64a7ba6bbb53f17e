#pragma once
/// @file TimedPath.h
/// @brief Gate e: a timed path's delay by OpenSTA (Liberty + SPEF + SDC) against ngspice at
/// transistor level with the same RC, input transition, load and side-input values.

#include <string>
#include <vector>

#include "check/GateResult.h"
#include "sta/StaLogVerdict.h"

namespace wulk::sta {

/// @brief The inputs of one timed-path run.
struct TimedPathOptions {
  std::string liberty;            ///< the Liberty under test
  std::string netlist_kind = "plain";   ///< "plain" (kit spice netlist) or "extracted"
  std::string extracted_netlist;  ///< with "extracted": a file holding the cells' .subckt (or "")
  std::vector<std::string> extracted_netlists;   ///< with "extracted": more such files
  std::string run_dir;            ///< folder for every file of the run (created)
  std::string spec;               ///< spec/spec.json (kit, corner, ngspice options, the limit)
  std::string path_key = "timed_path";   ///< the path's key in the specification (see timed_paths)
  std::string timed_path_keys;    ///< file with the path's keys; "" = take them from `spec`
  std::vector<std::string> cells; ///< the chain to time; empty = the specification's <path_key>.cells
  std::string chain_source;       ///< where `cells` came from, recorded in timed_path_used.json
};

/// @brief Arrival of one pin of the path, relative to the input port's arrival, in ns.
struct TimedPathPoint {
  std::string pin;
  double sta_ns = 0.0, spice_ns = 0.0;
};

/// @brief The path for one input edge: every pin from the input port to the output port.
struct TimedPathEdge {
  std::string input_edge;   ///< "rise" or "fall"
  std::vector<TimedPathPoint> points;
  double sta_ns() const { return points.back().sta_ns; }
  double spice_ns() const { return points.back().spice_ns; }
};

/// @brief What a run found; `gate` holds the verdict lines of the path delays (judged by
/// check::TimedPathGate), `sta_log` and `read_back` the verdicts of the STA run and of gate a on the
/// design's Verilog, SPEF and the SDF that OpenSTA wrote.
struct TimedPathResult {
  bool pass = false;
  std::string path_key;                        ///< the path's key in the specification
  std::vector<std::string> cells;              ///< the chain that was timed
  std::vector<std::string> side_inputs;        ///< "u2/SLEEP = 0" per side input held by case analysis
  std::string reason;   ///< why it failed before the delays could be judged
  std::vector<TimedPathEdge> edges;
  check::GateResult gate;
  LogVerdict sta_log, read_back;
  std::vector<std::string> spec_differences;   ///< check 6 on the run's files (TimedPathSpecCheck)
  std::string run_dir;
};

/// @brief Runs gate e.
class TimedPath {
 public:
  /// @brief Writes chain.v, chain.spef, chain.sdc, runs OpenSTA (tcl/sta/timed_path.tcl) and
  /// ngspice (templates/spice/chain.*.sp), and judges. Files: the run folder; timed_path_used.json
  /// there records the spec files and the values the run used, timed_path_result.json the figures
  /// and the verdict, timed_path_result.tsv the arrivals (input_edge, pin, sta_ns, spice_ns). Throws wulk::Error on a failed ngspice run, an unreadable report, a report
  /// whose path is not the chain's pins in order, or a bad input, naming the file.
  static TimedPathResult run(const TimedPathOptions &opt);
};

}  // namespace wulk::sta
