#pragma once
/// @file Ast.h
/// @brief Liberty syntax tree: everything in the file, in order, each node with file and line.

#include <memory>
#include <string>
#include <vector>

namespace wulk::liberty::ast {

/// @brief Where a node stands in its source file.
struct SourceLoc {
  std::string file;
  int line = 0;
  std::string str() const { return file + ", line " + std::to_string(line); }
};

/// @brief One value as written: a quoted string, a number or a bare word/expression.
struct Value {
  enum class Kind { string, number, word } kind = Kind::word;
  std::string text;    ///< without quotes for strings; as written for numbers and words
  SourceLoc loc;
};

/// @brief A simple attribute `name : value ;`, a complex attribute `name (v, ...) ;`
/// or a group `name (v, ...) { children }`.
struct Node {
  enum class Kind { simple_attribute, complex_attribute, group } kind = Kind::simple_attribute;
  std::string name;
  std::vector<Value> values;      ///< one value for a simple attribute; the arguments otherwise
  std::vector<Node> children;     ///< groups only, in file order
  SourceLoc loc;
  std::vector<std::string> comments;          ///< comments just before the node, each as written
  std::vector<std::string> closing_comments;  ///< groups only: comments just before the closing '}'

  bool isGroup() const { return kind == Kind::group; }
};

/// @brief A parsed file: normally one top-level `library` group.
struct File {
  std::string path;
  std::vector<Node> top;
  std::vector<std::string> closing_comments;  ///< comments after the last node
};

}  // namespace wulk::liberty::ast
