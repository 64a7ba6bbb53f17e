#pragma once
/// @file Reader.h
/// @brief Syntax tree (Ast.h) -> typed Library (Model.h). Unknown attributes and groups go to extras.

#include <optional>
#include <string>
#include <vector>

#include "liberty/Ast.h"
#include "liberty/Model.h"

namespace wulk::liberty {

/// @brief Builds the typed Library from a parsed file. Errors throw wulk::Error
/// "in FILE, line N, inside library(L)/cell(C)/...: what".
class Reader {
 public:
  /// @brief The typed model of the file's one library group.
  static Library read(const ast::File &file);
  /// @brief The same, moving the syntax tree's unknown nodes into extras instead of copying them.
  static Library read(ast::File &&file);

  /// @brief Numbers of a quoted list such as "0.01, 0.02, 0.05" (commas and/or spaces between).
  /// Returns false and sets `bad` to the first entry that is not a number.
  static bool parseNumberList(const std::string &text, std::vector<double> &out, std::string &bad);

 private:
  Library library(ast::Node &n);
  OperatingConditions operatingConditions(ast::Node &n);
  LuTableTemplate luTableTemplate(ast::Node &n);
  NormalizedDriverWaveform driverWaveform(ast::Node &n);
  Cell cell(ast::Node &n);
  LeakagePower leakagePower(ast::Node &n);
  PgPin pgPin(ast::Node &n);
  Pin pin(ast::Node &n);
  Timing timing(ast::Node &n);
  bool table(const ast::Node &n, Table &t);

  // Reads group `n` into `item` (a model struct with loc and extras) with `label` on the section path.
  // `use(child, key)` fills `item` from a child it knows and returns true (it may set `key`, the name
  // later extras are placed after, when that is not the child's name); every other child is kept in
  // item.extras as read. `done` runs after the children, still inside the group's section path.
  template <class T, class Use, class Done>
  void readGroup(ast::Node &n, const std::string &label, T &item, Use &&use, Done &&done);
  template <class T, class Use>
  void readGroup(ast::Node &n, const std::string &label, T &item, Use &&use);
  // Fill an unset field from the simple attribute `name` (take) or the complex one (takeList);
  // false when `c` is another attribute or the field is already set.
  bool take(const ast::Node &c, const char *name, std::optional<double> &field);
  bool take(const ast::Node &c, const char *name, std::optional<std::string> &field);
  bool take(const ast::Node &c, const char *name, std::string &field);
  bool takeList(const ast::Node &c, const char *name, std::vector<double> &field);

  std::string groupName(const ast::Node &n);
  std::string text(const ast::Node &n);
  double number(const ast::Node &n);
  double number(const ast::Value &v, const std::string &what);
  Unit unit(const ast::Node &n, const char *base);
  std::vector<double> list(const ast::Node &n);
  [[noreturn]] void fail(const ast::SourceLoc &loc, const std::string &what) const;
  std::string where() const;

  std::vector<std::string> path_;
  const Library *lib_ = nullptr;
};

}  // namespace wulk::liberty
