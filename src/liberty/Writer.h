#pragma once
/// @file Writer.h
/// @brief Typed Library (Model.h) -> Liberty text, in Liberty's usual order, extras written back.

#include <string>

#include "liberty/Ast.h"
#include "liberty/Model.h"

namespace wulk::liberty {

/// @brief Writes Liberty text. Numbers of the model are written with the shortest digits that read
/// back as the same double; extras (syntax-tree nodes) are written as they were read.
///
/// Order: header attributes, units, thresholds, operating conditions, voltage_map, templates,
/// driver waveforms, cells; inside a cell: area, cell_leakage_power, leakage_power, pg_pins, pins;
/// inside a pin: its attributes, then its timing groups. Each extra follows the modelled item it
/// followed in the file (Extras::after), and extras keep their file order among themselves.
class Writer {
 public:
  /// @brief The Liberty text of a library.
  static std::string write(const Library &lib);
  /// @brief The Liberty text of a parsed file, node by node as read (comments included).
  static std::string write(const ast::File &file);
  /// @brief Appends one syntax-tree node (and its comments) at the given indent level.
  static void writeNode(std::string &out, const ast::Node &n, int level);
  /// @brief Shortest decimal text that reads back as the same double, e.g. 0.1 -> "0.1".
  static std::string number(double v);
};

}  // namespace wulk::liberty
