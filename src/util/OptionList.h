#pragma once
/// @file OptionList.h
/// @brief The `--name value` options of one wulk subcommand.

#include <map>
#include <set>
#include <string>
#include <vector>

namespace wulk {

/// @brief Parses `--name value` pairs (repeatable names keep every value); throws wulk::Error on an
/// unknown option, a missing value or a stray word, naming the command and the word.
class OptionList {
 public:
  /// @brief Parses `args` of command `command`, allowing only the option names in `known`. With a
  /// `usage` line, error messages end with "; " and that line instead of starting with the command.
  OptionList(const std::string &command, const std::vector<std::string> &args, const std::set<std::string> &known,
             const std::string &usage = "");
  /// @brief True when the option was given.
  bool has(const std::string &name) const { return values_.count(name) > 0; }
  /// @brief The (last) value of an option, or `fallback` when absent.
  std::string get(const std::string &name, const std::string &fallback = "") const;
  /// @brief The value of an option that must be given; throws wulk::Error naming it otherwise.
  std::string required(const std::string &name) const;
  /// @brief Every value given for a repeatable option, in order.
  std::vector<std::string> all(const std::string &name) const;

 private:
  [[noreturn]] void fail(const std::string &what) const;

  std::string command_;
  std::string usage_;
  std::map<std::string, std::vector<std::string>> values_;
};

/// @brief The items of a comma-separated option value, empty items dropped ("a,,b" -> a, b).
std::vector<std::string> splitCommaList(const std::string &s);

/// @brief A count of parallel jobs given as `text` (by `origin`, e.g. "--jobs" or "WULK_JOBS"):
/// a whole number of at least 1, else a wulk::Error naming origin and text.
int jobsFrom(const std::string &text, const std::string &origin);

}  // namespace wulk
