#pragma once
/// @file Parser.h
/// @brief Hand-written Liberty parser: text -> syntax tree (Ast.h), keeping everything and its order.

#include <string>
#include <string_view>

#include "liberty/Ast.h"
#include "liberty/Lexer.h"

namespace wulk::liberty {

/// @brief Parses Liberty text into an ast::File. Syntax errors throw wulk::Error
/// "in FILE, line N: expected ..., found ...".
class Parser {
 public:
  /// @brief Reads and parses a file; a missing or unreadable file throws wulk::Error naming it.
  static ast::File parseFile(const std::string &path);
  /// @brief Parses text held in memory; `path` names it in messages and source locations.
  static ast::File parseText(std::string_view text, const std::string &path);

 private:
  Parser(std::string_view text, const std::string &path);
  ast::File parse();
  ast::Node statement(Token name);
  void groupBody(ast::Node &group);
  ast::Value value(Token t);
  void endOfStatement(const ast::Node &node);
  [[noreturn]] void fail(int line, const std::string &expected, const Token &found) const;

  Lexer lex_;
  std::string path_;
};

}  // namespace wulk::liberty
