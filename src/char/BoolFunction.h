#pragma once
/// @file BoolFunction.h
/// @brief A Liberty pin `function` expression (!, ', &, *, space, |, +, ^, parentheses, 0, 1),
/// evaluated on input values.

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace wulk::characterisation {

/// @brief A parsed Liberty function.
class BoolFunction {
 public:
  /// @brief Parses `text`; throws wulk::Error naming `origin` and the position on a syntax error.
  BoolFunction(const std::string &text, const std::string &origin);
  /// @brief The value for the given pin values; throws wulk::Error for a pin without a value.
  bool eval(const std::map<std::string, int> &values) const;
  /// @brief Pin names in the expression, in order of first appearance.
  const std::vector<std::string> &pins() const { return pins_; }
  const std::string &text() const { return text_; }

  /// @brief "positive_unate", "negative_unate" or "non_unate" of the function in `pin`, over all
  /// values of the other pins in `inputs`.
  std::string unateness(const std::string &pin, const std::vector<std::string> &inputs) const;
  /// @brief Values of the other pins in `inputs` for which the function follows `pin` (first found,
  /// counting up in binary); throws wulk::Error when the function does not depend on `pin`.
  std::map<std::string, int> sensitize(const std::string &pin, const std::vector<std::string> &inputs) const;

  struct Node;

 private:
  std::string text_, origin_;
  std::shared_ptr<Node> root_;
  std::vector<std::string> pins_;
};

/// @brief Liberty `when` string of input values, e.g. {A:1, B:0} -> "A&!B", in the given pin order.
std::string whenString(const std::vector<std::string> &pins, const std::map<std::string, int> &values);

}  // namespace wulk::characterisation
