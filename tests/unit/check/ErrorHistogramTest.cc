#include <gtest/gtest.h>

#include <limits>
#include <vector>

#include "check/ErrorHistogram.h"
#include "util/Error.h"

namespace {

using wulk::check::ErrorHistogram;

// The bin a single value falls in, as its label.
std::string binOf(double x) {
  ErrorHistogram h({0.5, 1.0, 2.0}, "x");
  h.add(x);
  for (std::size_t b = 0; b < h.counts().size(); ++b)
    if (h.counts()[b] == 1) return h.label(b);
  return "none";
}

TEST(ErrorHistogram, LabelsFromMostNegativeToMostPositive) {
  ErrorHistogram h({0.5, 1.0, 2.0}, "x");
  std::vector<std::string> labels;
  for (std::size_t b = 0; b < h.counts().size(); ++b) labels.push_back(h.label(b));
  EXPECT_EQ(labels, (std::vector<std::string>{"< -2", "[-2, -1)", "[-1, -0.5)", "[-0.5, 0)", "[0, 0.5]",
                                              "(0.5, 1]", "(1, 2]", "> 2"}));
}

TEST(ErrorHistogram, EdgeValuesFallInTheBinNearerZero) {
  EXPECT_EQ(binOf(1.0), "(0.5, 1]");
  EXPECT_EQ(binOf(-1.0), "[-1, -0.5)");
  EXPECT_EQ(binOf(1.0001), "(1, 2]");
  EXPECT_EQ(binOf(-1.0001), "[-2, -1)");
  EXPECT_EQ(binOf(0.0), "[0, 0.5]");
  EXPECT_EQ(binOf(-1e-12), "[-0.5, 0)");
  EXPECT_EQ(binOf(2.0), "(1, 2]");
  EXPECT_EQ(binOf(2.0001), "> 2");
  EXPECT_EQ(binOf(-2.0001), "< -2");
  EXPECT_EQ(binOf(std::numeric_limits<double>::infinity()), "> 2");
  EXPECT_EQ(binOf(-std::numeric_limits<double>::infinity()), "< -2");
}

TEST(ErrorHistogram, CountsAndLines) {
  ErrorHistogram h({1.0}, "x bound");
  for (double x : {-3.0, -0.2, 0.1, 0.3, 5.0}) h.add(x);
  EXPECT_EQ(h.counts(), (std::vector<std::size_t>{1, 1, 2, 1}));
  auto l = h.lines();
  ASSERT_EQ(l.size(), 4u);
  EXPECT_EQ(l[0], "  < -1    x bound | # 1");
  EXPECT_EQ(l[2], "  [0, 1]  x bound | ## 2");
}

TEST(ErrorHistogram, RefusesBadEdgesAndNaN) {
  EXPECT_THROW(ErrorHistogram({}, "x"), wulk::Error);
  EXPECT_THROW(ErrorHistogram({1.0, 1.0}, "x"), wulk::Error);
  EXPECT_THROW(ErrorHistogram({2.0, 1.0}, "x"), wulk::Error);
  EXPECT_THROW(ErrorHistogram({0.0, 1.0}, "x"), wulk::Error);
  EXPECT_THROW(ErrorHistogram({std::numeric_limits<double>::infinity()}, "x"), wulk::Error);
  ErrorHistogram h({1.0}, "x");
  EXPECT_THROW(h.add(std::numeric_limits<double>::quiet_NaN()), wulk::Error);
}

}  // namespace
