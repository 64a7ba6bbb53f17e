#pragma once
/// @file UnmetList.h
/// @brief The unmet list: things of the specification not built yet (spec/unmet.json) and the misses
/// a run measured (saved in its run folder).

#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "check/UnmetRow.h"

namespace wulk::check {

/// @brief Rows in insertion order. JSON form: {"rows": [{"kind": ..., "name": ..., "reason": ...}]}.
class UnmetList {
 public:
  /// @brief The static list of the source tree (spec/unmet.json of the source tree), or $WULK_UNMET when set.
  static std::string defaultStaticPath();
  /// @brief Reads a list; throws wulk::Error naming the file (and the line of a JSON syntax error,
  /// or the row index of a malformed row).
  static UnmetList readJson(const std::string &path);
  /// @brief Builds a list from JSON; `where` names the source in error messages.
  static UnmetList fromJson(const nlohmann::json &j, const std::string &where);

  /// @brief Adds a row; throws wulk::Error on an empty name or reason or one holding a line break.
  void add(const UnmetRow &row);
  /// @brief Adds rows in order.
  void add(const std::vector<UnmetRow> &rows);
  /// @brief The rows in insertion order.
  const std::vector<UnmetRow> &rows() const { return rows_; }

  /// @brief The JSON form that readJson reads back.
  nlohmann::json toJson() const;
  /// @brief Writes the list (creating parent folders); throws wulk::Error when it cannot.
  void writeJson(const std::string &path) const;
  /// @brief Adds `rows` to the list saved at `path` (a run folder's unmet.json), creating the file
  /// when absent; throws wulk::Error when an existing file is garbled or cannot be written.
  static void appendJson(const std::string &path, const std::vector<UnmetRow> &rows);
  /// @brief The fixed-format block: "UNMET LIST (N rows)" then one line per row,
  /// "  <kind padded to 6> <name> | <reason>".
  std::string print() const;

 private:
  std::vector<UnmetRow> rows_;
};

}  // namespace wulk::check
