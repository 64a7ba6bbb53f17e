#pragma once
/// @file UnmetRow.h
/// @brief One row of the unmet list: a thing of the specification that is not built or that misses.

#include <optional>
#include <string>

namespace wulk::check {

/// @brief What an unmet row is about.
enum class UnmetKind { cell, arc, corner, format, fault, figure, gate };

/// @brief The kind's name as written in unmet.json and in the printed list.
const char *toString(UnmetKind k);
/// @brief The kind named by `s`, or nothing when `s` names none.
std::optional<UnmetKind> unmetKindFromString(const std::string &s);

/// @brief What a gate's miss is about in the written library: an arc (cell, related_pin, pin) or,
/// with related_pin and pin empty, a whole cell. The main job leaves it out of the library.
struct UnmetSubject {
  std::string cell, related_pin, pin;
  /// A leakage state (its `when` string) when the subject is that state of the cell's leakage.
  std::string state = {};
  /// @brief True when the subject is the whole cell.
  bool wholeCell() const { return related_pin.empty() && pin.empty() && state.empty(); }
  /// @brief True when the subject is one leakage state of the cell.
  bool leakageState() const { return !state.empty(); }
};

/// @brief One unmet row: kind, the name of the thing, and its reason or measured error; a gate's
/// miss also names its subject in the written library.
struct UnmetRow {
  UnmetKind kind = UnmetKind::gate;
  std::string name;
  std::string reason;
  std::optional<UnmetSubject> subject;

  /// @brief Kind, name and reason equal.
  bool operator==(const UnmetRow &o) const {
    return kind == o.kind && name == o.name && reason == o.reason;
  }
};

}  // namespace wulk::check
