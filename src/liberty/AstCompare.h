#pragma once
/// @file AstCompare.h
/// @brief Compares two syntax trees node by node: names, kinds, values as written, comments.

#include <string>

#include "liberty/Ast.h"

namespace wulk::liberty {

/// @brief Syntax-tree comparison, used to check that the parser and Writer::write(ast::File) keep
/// everything: parse, write, parse again, compare.
class AstCompare {
 public:
  /// @brief "" when both files hold the same nodes in the same order; otherwise the first
  /// difference, naming the node path and both line numbers.
  static std::string firstDifference(const ast::File &a, const ast::File &b);
  /// @brief The number of nodes in the file (groups, attributes, all levels).
  static std::size_t countNodes(const ast::File &f);
};

}  // namespace wulk::liberty
