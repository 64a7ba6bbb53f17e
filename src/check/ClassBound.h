#pragma once
/// @file ClassBound.h
/// @brief A wider bound of the specification (`wider_bounds.<limit>`) and the one class of arcs it
/// names: it applies to those arcs only, every other arc keeps the specification's limit.

#include <optional>
#include <set>
#include <string>

#include "check/TableId.h"

namespace wulk {
class Spec;
}

namespace wulk::check {

/// @brief A wider bound for one class: its value and the class in machine form (the cells and,
/// when given, the netlist kind), beside the class text of the specification.
struct ClassBound {
  double value = 0.0;
  std::set<std::string> cells;           ///< wider_bounds.<limit>.applies_to.cells
  std::optional<NetlistKind> netlist;    ///< wider_bounds.<limit>.applies_to.netlist_kind (absent = both)
  std::string class_text;                ///< wider_bounds.<limit>.class

  /// @brief Whether the table belongs to the class.
  bool appliesTo(const TableId &id) const;

  /// @brief The wider bound of `limits.<name>`, or nothing when the specification gives none. A
  /// wider bound must give a value above the limit and at most twice it, a class text, a reason and
  /// the class in machine form (applies_to.cells, a non-empty list; applies_to.netlist_kind,
  /// optional, "extracted" or "plain"); otherwise throws wulk::Error naming the key and the file.
  static std::optional<ClassBound> fromSpec(const Spec &spec, const std::string &name);
};

/// @brief The limit that judges `id`: the class bound where the class names the table, else `base`.
double limitFor(double base, const std::optional<ClassBound> &bound, const TableId &id);

}  // namespace wulk::check
