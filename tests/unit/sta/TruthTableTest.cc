#include "sta/TruthTable.h"

#include <gtest/gtest.h>

#include "util/Error.h"

namespace {

using wulk::sta::TruthTable;

TruthTable table(const std::string &rows) {
  TruthTable t;
  while ((std::size_t{1} << t.inputs) < rows.size()) ++t.inputs;
  for (char c : rows) t.bits.push_back(c == '1');
  return t;
}

TEST(TruthTable, DependsOnlyOnTheInputsThatChangeIt) {
  // in0 & !in1 over three inputs, in2 changing nothing.
  TruthTable t = table("01000100");
  EXPECT_TRUE(t.dependsOn(0));
  EXPECT_TRUE(t.dependsOn(1));
  EXPECT_FALSE(t.dependsOn(2));
  EXPECT_EQ(t.str(), "01000100");
}

TEST(TruthTable, SameUpToInputOrderInBothOrders) {
  TruthTable a_andnot_b = table("0100"), b_andnot_a = table("0010"), a_or_b = table("0111"), a_and_b = table("0001");
  EXPECT_TRUE(a_andnot_b.sameUpToInputOrder(b_andnot_a));
  EXPECT_TRUE(b_andnot_a.sameUpToInputOrder(a_andnot_b));
  EXPECT_FALSE(a_andnot_b.sameUpToInputOrder(a_or_b));
  EXPECT_FALSE(a_or_b.sameUpToInputOrder(a_andnot_b));
  // Same count of true rows, still no order makes them equal.
  EXPECT_FALSE(a_andnot_b.sameUpToInputOrder(a_and_b));
  EXPECT_FALSE(a_and_b.sameUpToInputOrder(a_andnot_b));
  EXPECT_FALSE(a_andnot_b == b_andnot_a);
}

TEST(TruthTable, DifferentInputCountsDiffer) {
  EXPECT_FALSE(table("01").sameUpToInputOrder(table("0011")));
  EXPECT_FALSE(table("0011").sameUpToInputOrder(table("01")));
}

TEST(TruthTable, ThreeInputsInAnotherOrder) {
  // f = in0 & in1 & !in2, and the same with in0 and in2 swapped: !in0 & in1 & in2.
  TruthTable f = table("00010000"), g = table("00000010");
  EXPECT_TRUE(f.sameUpToInputOrder(g));
  EXPECT_TRUE(g.sameUpToInputOrder(f));
}

TEST(TruthTable, TooManyInputsToPermuteIsAnError) {
  TruthTable t;
  t.inputs = TruthTable::kMaxPermutedInputs + 1;
  t.bits.assign(std::size_t{1} << t.inputs, false);
  EXPECT_THROW(t.sameUpToInputOrder(t), wulk::Error);
}

}  // namespace
