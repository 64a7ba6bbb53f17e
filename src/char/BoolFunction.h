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
  /// @brief Every set of values of the other pins in `inputs` for which the function follows `pin`
  /// (its Boolean difference in `pin` is 1), in sensitize's order (the first is sensitize's); throws
  /// wulk::Error when there is none.
  std::vector<std::map<std::string, int>> sensitizingStates(const std::string &pin,
                                                            const std::vector<std::string> &inputs) const;

  struct Node;

 private:
  std::string text_, origin_;
  std::shared_ptr<Node> root_;
  std::vector<std::string> pins_;
};

/// @brief The values of a side state as a `when`-style string in name order, e.g. {B:0, C:1} ->
/// "!B&C"; "(none)" when empty.
std::string sideStateString(const std::map<std::string, int> &values);

/// @brief Whether two `when` strings name the same state: equal values of their functions over
/// every assignment of the pins either names ("!SLEEP&A" and "A&!SLEEP" are the same state).
/// Throws wulk::Error naming `origin` when either does not parse.
bool sameWhen(const std::string &a, const std::string &b, const std::string &origin);

/// @brief The pin order of a cell's `when` strings: the pins of its output function in order of
/// first appearance, then any other input in `inputs` order.
std::vector<std::string> whenPinOrder(const std::string &function, const std::vector<std::string> &inputs,
                                      const std::string &origin);

/// @brief Liberty `when` string of input values, e.g. {A:1, B:0} -> "A&!B", in the given pin order.
std::string whenString(const std::vector<std::string> &pins, const std::map<std::string, int> &values);

}  // namespace wulk::characterisation
