#pragma once
/// @file TruthTable.h
/// @brief A Boolean function of a few ordered inputs as its truth table.

#include <cstddef>
#include <string>
#include <vector>

namespace wulk::sta {

/// @brief A Boolean function of `inputs` ordered inputs: bits[i] is its value when input k has
/// the value of bit k of i (input 0 is the lowest bit).
struct TruthTable {
  int inputs = 0;
  std::vector<bool> bits;   ///< 2^inputs entries

  /// @brief The most inputs that sameUpToInputOrder() tries every order of (8! orders).
  static constexpr int kMaxPermutedInputs = 8;

  /// @brief True when the function depends on input `k` (some row changes with it alone).
  bool dependsOn(int k) const;
  /// @brief True when `o` is this function with its inputs in some order: the same number of
  /// inputs and, for some order, the same table. Throws wulk::Error for more than
  /// kMaxPermutedInputs inputs.
  bool sameUpToInputOrder(const TruthTable &o) const;
  /// @brief The table as 0/1 characters, row 0 first (e.g. "0010" for in0 & !in1).
  std::string str() const;

  bool operator==(const TruthTable &o) const { return inputs == o.inputs && bits == o.bits; }
  bool operator!=(const TruthTable &o) const { return !(*this == o); }
};

}  // namespace wulk::sta
