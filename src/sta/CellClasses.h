#pragma once
/// @file CellClasses.h
/// @brief The cell classes of a Liberty as ABC forms them: its single-output combinational cells
/// grouped by function.

#include <string>
#include <vector>

#include "liberty/Model.h"
#include "sta/TruthTable.h"

namespace wulk::sta {

/// @brief One cell class: cells with the same number of inputs and the same truth table of their
/// output's `function` over their input pins in the order the Liberty lists them.
struct CellClass {
  std::string function;            ///< the first cell's output `function`, as written
  std::vector<std::string> inputs; ///< the first cell's input pins, in the Liberty's order
  TruthTable table;                ///< over `inputs`
  std::vector<std::string> cells;  ///< every cell of the class, in the Liberty's order
};

/// @brief Groups the Liberty's single-output combinational cells into classes. A cell counts when
/// it has one or more input pins, exactly one output pin and that pin has a `function`, no inout
/// pin, no three_state on its output, no ff, latch, ff_bank, latch_bank or statetable group and no
/// dont_use true; other cells are in no class.
class CellClasses {
 public:
  /// @brief The classes in the order their first cells stand in the Liberty. Throws wulk::Error
  /// naming file, line, cell and pin for a function that does not parse or names a pin that is not
  /// an input of the cell.
  static std::vector<CellClass> of(const liberty::Library &lib);
  /// @brief ABC's `read_lib` refuses a library of fewer cell classes ("Library with only N cell
  /// classes cannot be used.").
  static constexpr int kAbcMinClasses = 3;
  /// @brief "FUNCTION (CELL, CELL); ..." for messages.
  static std::string describe(const std::vector<CellClass> &classes);
};

}  // namespace wulk::sta
