#pragma once
/// @file AsciiAiger.h
/// @brief A combinational and-inverter graph read from an ASCII AIGER file ("aag", as Yosys's
/// `write_aiger -ascii -symbols` writes it), and the function of each output.

#include <cstddef>
#include <optional>
#include <string>
#include <vector>

#include "sta/TruthTable.h"

namespace wulk::sta {

/// @brief One output bit of the graph as a function of the inputs it depends on.
struct OutputFunction {
  std::string output;                ///< its symbol, e.g. "y[0]"
  std::vector<std::string> support;  ///< the inputs it depends on, in the file's input order
  TruthTable table;                  ///< over `support`
};

/// @brief The graph of an ASCII AIGER file with no latches.
class AsciiAiger {
 public:
  /// @brief Parses the text; `path` names it in messages. Throws wulk::Error "in PATH, line N: ..."
  /// on a malformed header, line or literal, and on a file with latches (a design with state).
  static AsciiAiger parse(const std::string &text, const std::string &path);
  /// @brief Reads and parses a file.
  static AsciiAiger read(const std::string &path);

  /// @brief Input and output symbols in file order ("i<k>" / "o<k>" where the file gives none).
  const std::vector<std::string> &inputs() const { return input_names_; }
  const std::vector<std::string> &outputs() const { return output_names_; }
  /// @brief Output `o` as a function of the inputs it depends on (those that change its value for
  /// some values of the others); nullopt when more than `max_inputs` inputs reach it.
  std::optional<OutputFunction> function(std::size_t o, int max_inputs) const;

 private:
  struct Var {
    enum class Kind { constant, input, gate } kind = Kind::constant;
    std::size_t input = 0;       ///< input position, for an input
    unsigned a = 0, b = 0;       ///< fan-in literals, for a gate
  };
  bool eval(unsigned literal, const std::vector<int> &input_values, std::vector<signed char> &memo) const;
  void support(unsigned var, std::vector<bool> &seen, std::vector<std::size_t> &inputs) const;

  std::string path_;
  std::vector<Var> vars_;
  std::vector<unsigned> output_literals_;
  std::vector<std::string> input_names_, output_names_;
};

}  // namespace wulk::sta
