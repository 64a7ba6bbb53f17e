#pragma once
/// @file Spec.h
/// @brief The machine-readable specification (spec/spec.json) that every gate reads.

#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace wulk {

/// @brief The specification: limits, corner, cells, timed path. Every lookup of a missing or
/// mistyped key throws wulk::Error naming the key and the file.
class Spec {
 public:
  /// @brief Loads the file; throws wulk::Error on a missing file or a JSON syntax error (with line).
  static Spec load(const std::string &path);
  /// @brief A specification held in memory (e.g. one corner of the VDD sweep derived from the file's
  /// own); `path` names it in error messages.
  static Spec fromJson(const nlohmann::json &j, const std::string &path);
  /// @brief The default specification of the source tree (spec/spec.json of the source tree),
  /// or $WULK_SPEC when set.
  static std::string defaultPath();

  double number(const std::string &dotted_key) const;
  std::string string(const std::string &dotted_key) const;
  std::vector<std::string> strings(const std::string &dotted_key) const;
  const nlohmann::json &at(const std::string &dotted_key) const;
  const nlohmann::json &json() const { return j_; }
  const std::string &path() const { return path_; }

 private:
  nlohmann::json j_;
  std::string path_;
};

}  // namespace wulk
