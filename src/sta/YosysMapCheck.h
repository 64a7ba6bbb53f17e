#pragma once
/// @file YosysMapCheck.h
/// @brief Gate b: Yosys maps a small design onto the Liberty's cells, and OpenSTA reads the mapped
/// netlist with the Liberty without a word (gate a).

#include <map>
#include <string>

#include "sta/StaLogVerdict.h"

namespace wulk::sta {

/// @brief The inputs of gate b.
struct YosysMapInputs {
  std::string liberty;
  std::string design;              ///< Verilog of the design
  std::string top;                 ///< its top module
  std::string mapper = "bufinv";   ///< "bufinv" (techmap + insbuf) or "abc" (abc -liberty)
  std::string run_dir;
};

/// @brief The verdict, the cells counted in the mapped netlist and its path.
struct YosysMapResult {
  LogVerdict verdict;
  std::map<std::string, int> cells;   ///< instantiated cell -> count
  std::string mapped;
};

/// @brief Runs Yosys (tcl/yosys/map_<mapper>.ys.tpl, filled) and checks: exit 0, no crash, no
/// ERROR and no warning line but ABC's "The network is combinational"; the mapped netlist
/// instantiates only cells of the Liberty, at least one of each, and has no assign left; gate a
/// passes on the Liberty and the mapped netlist.
class YosysMapCheck {
 public:
  /// @brief Runs the gate; throws wulk::Error when yosys cannot be started or the Liberty has no
  /// cell with function A (buffer) or !A (inverter) for the bufinv mapper.
  static YosysMapResult run(const YosysMapInputs &in);
  /// @brief Instances per cell type in a structural Verilog netlist as write_verilog writes it
  /// ("CELL NAME (" at the start of a statement); "assign" statements count under "assign".
  static std::map<std::string, int> countInstances(const std::string &verilog);
  /// @brief The verdict on one Yosys log (exit, crash, error and warning lines).
  static LogVerdict judgeLog(const ProcessResult &how, const std::string &log);
};

}  // namespace wulk::sta
