#include "sta/TruthTable.h"

#include <algorithm>
#include <numeric>

#include "util/Error.h"

namespace wulk::sta {

bool TruthTable::dependsOn(int k) const {
  for (std::size_t row = 0; row < bits.size(); ++row)
    if (!((row >> k) & 1) && bits[row] != bits[row | (std::size_t{1} << k)]) return true;
  return false;
}

bool TruthTable::sameUpToInputOrder(const TruthTable &o) const {
  if (inputs != o.inputs) return false;
  if (inputs > kMaxPermutedInputs)
    throw Error("truth table of " + std::to_string(inputs) + " inputs: input orders are tried for at most " +
                std::to_string(kMaxPermutedInputs));
  // A cheap test first: any order keeps the number of true rows.
  if (std::count(bits.begin(), bits.end(), true) != std::count(o.bits.begin(), o.bits.end(), true)) return false;
  std::vector<int> order(inputs);
  std::iota(order.begin(), order.end(), 0);
  do {
    // Input k of this table is input order[k] of `o`.
    bool same = true;
    for (std::size_t row = 0; row < bits.size() && same; ++row) {
      std::size_t other = 0;
      for (int k = 0; k < inputs; ++k)
        if ((row >> k) & 1) other |= std::size_t{1} << order[k];
      same = bits[row] == o.bits[other];
    }
    if (same) return true;
  } while (std::next_permutation(order.begin(), order.end()));
  return false;
}

std::string TruthTable::str() const {
  std::string s;
  for (bool b : bits) s += b ? '1' : '0';
  return s;
}

}  // namespace wulk::sta
