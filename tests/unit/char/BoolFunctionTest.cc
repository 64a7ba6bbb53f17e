#include <gtest/gtest.h>

#include <map>
#include <vector>

#include "char/BoolFunction.h"
#include "util/Error.h"

namespace {

using wulk::characterisation::BoolFunction;

TEST(BoolFunction, EvaluatesLibertyOperators) {
  BoolFunction f("(A&B) | !C ^ D'", "t");
  EXPECT_EQ(f.pins(), (std::vector<std::string>{"A", "B", "C", "D"}));
  // OR binds weakest, then XOR, then AND: (A&B) | ((!C) ^ (!D)).
  EXPECT_TRUE(f.eval({{"A", 1}, {"B", 1}, {"C", 1}, {"D", 1}}));
  EXPECT_FALSE(f.eval({{"A", 0}, {"B", 1}, {"C", 1}, {"D", 1}}));
  EXPECT_TRUE(f.eval({{"A", 0}, {"B", 1}, {"C", 0}, {"D", 1}}));
  BoolFunction g("A B + C*D", "t");
  EXPECT_TRUE(g.eval({{"A", 1}, {"B", 1}, {"C", 0}, {"D", 0}}));
  EXPECT_FALSE(g.eval({{"A", 1}, {"B", 0}, {"C", 1}, {"D", 0}}));
}

TEST(BoolFunction, Unateness) {
  EXPECT_EQ(BoolFunction("(!A)", "t").unateness("A", {"A"}), "negative_unate");
  EXPECT_EQ(BoolFunction("(A)", "t").unateness("A", {"A"}), "positive_unate");
  EXPECT_EQ(BoolFunction("A^B", "t").unateness("A", {"A", "B"}), "non_unate");
  EXPECT_EQ(BoolFunction("!(A&B)", "t").unateness("B", {"A", "B"}), "negative_unate");
}

TEST(BoolFunction, SensitizeFindsSideValues) {
  auto v = BoolFunction("A&B", "t").sensitize("A", {"A", "B"});
  EXPECT_EQ(v.at("B"), 1);
  auto w = BoolFunction("A|B", "t").sensitize("A", {"A", "B"});
  EXPECT_EQ(w.at("B"), 0);
  EXPECT_THROW(BoolFunction("B", "t").sensitize("A", {"A", "B"}), wulk::Error);
}

TEST(BoolFunction, SensitizingStatesAreTheBooleanDifference) {
  using S = std::vector<std::map<std::string, int>>;
  // The isolation cells' functions: one state each.
  EXPECT_EQ(BoolFunction("(!SLEEP&A)", "t").sensitizingStates("A", {"A", "SLEEP"}), (S{{{"SLEEP", 0}}}));
  EXPECT_EQ(BoolFunction("(!SLEEP&A)", "t").sensitizingStates("SLEEP", {"A", "SLEEP"}), (S{{{"A", 1}}}));
  EXPECT_EQ(BoolFunction("(A) | (SLEEP)", "t").sensitizingStates("SLEEP", {"A", "SLEEP"}), (S{{{"A", 0}}}));
  EXPECT_EQ(BoolFunction("(A&!SLEEP)", "t").sensitizingStates("SLEEP", {"A", "SLEEP"}), (S{{{"A", 1}}}));
  // Three states of A in A&(B|C), counted up with the first other input least significant; the
  // first is sensitize's.
  auto ao = BoolFunction("A&(B|C)", "t");
  S want{{{"B", 1}, {"C", 0}}, {{"B", 0}, {"C", 1}}, {{"B", 1}, {"C", 1}}};
  EXPECT_EQ(ao.sensitizingStates("A", {"A", "B", "C"}), want);
  EXPECT_EQ(ao.sensitize("A", {"A", "B", "C"}), want.front());
  EXPECT_EQ(ao.sensitizingStates("B", {"A", "B", "C"}), (S{{{"A", 1}, {"C", 0}}}));
  // Both values of B sensitise A in an XOR.
  EXPECT_EQ(BoolFunction("A^B", "t").sensitizingStates("A", {"A", "B"}), (S{{{"B", 0}}, {{"B", 1}}}));
  EXPECT_THROW(BoolFunction("B", "t").sensitizingStates("A", {"A", "B"}), wulk::Error);
  EXPECT_EQ(wulk::characterisation::sideStateString({{"C", 1}, {"B", 0}}), "!B&C");
  EXPECT_EQ(wulk::characterisation::sideStateString({}), "(none)");
}

TEST(BoolFunction, WhenStringsFollowTheFunctionAndCompareByValue) {
  using wulk::characterisation::sameWhen;
  using wulk::characterisation::whenPinOrder;
  using V = std::vector<std::string>;
  EXPECT_EQ(whenPinOrder("(!SLEEP&A)", {"A", "SLEEP"}, "t"), (V{"SLEEP", "A"}));
  EXPECT_EQ(whenPinOrder("(A) | (SLEEP)", {"A", "SLEEP"}, "t"), (V{"A", "SLEEP"}));
  EXPECT_EQ(whenPinOrder("(A&!SLEEP)", {"SLEEP", "A"}, "t"), (V{"A", "SLEEP"}));
  EXPECT_EQ(whenPinOrder("(!A)", {"A", "B"}, "t"), (V{"A", "B"}));   // an input not in the function last
  EXPECT_TRUE(sameWhen("!SLEEP&A", "A&!SLEEP", "t"));
  EXPECT_TRUE(sameWhen("!A&!B", "!B&!A", "t"));
  EXPECT_FALSE(sameWhen("!SLEEP&A", "SLEEP&A", "t"));
  EXPECT_FALSE(sameWhen("A", "A&B", "t"));
  EXPECT_THROW(sameWhen("A&", "A", "t"), wulk::Error);
}

TEST(BoolFunction, SyntaxErrorsNameOriginAndPosition) {
  try {
    BoolFunction("(A&B", "cell x pin Y");
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "cell x pin Y: function \"(A&B\", at character 5: missing ')'");
  }
  EXPECT_THROW(BoolFunction("A&", "t"), wulk::Error);
  EXPECT_THROW(BoolFunction("A)", "t"), wulk::Error);
}

TEST(BoolFunction, WhenString) {
  EXPECT_EQ(wulk::characterisation::whenString({"A", "B"}, {{"A", 1}, {"B", 0}}), "A&!B");
  EXPECT_EQ(wulk::characterisation::whenString({"A"}, {{"A", 0}}), "!A");
  EXPECT_THROW(wulk::characterisation::whenString({"A", "C"}, {{"A", 0}}), wulk::Error);
}

}  // namespace
