#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <vector>

#include "check/ErrorStats.h"
#include "util/Error.h"

namespace {

using wulk::check::ErrorStats;

constexpr double kTol = 1e-9;

ErrorStats stats(const std::vector<double> &ours, const std::vector<double> &ref, double scale = 1.0,
                 bool relative = true) {
  ErrorStats::Options o;
  o.what = "test values";
  o.abs_scale = scale;
  o.abs_unit = "u";
  o.relative = relative;
  return ErrorStats::compute(ours, ref, o);
}

TEST(ErrorStats, SignedRelativeAndAbsoluteErrors) {
  auto s = stats({110, 95, 100}, {100, 100, 100});
  ASSERT_EQ(s.size(), 3u);
  EXPECT_NEAR(s.relPct()[0], 10.0, kTol);
  EXPECT_NEAR(s.relPct()[1], -5.0, kTol);
  EXPECT_NEAR(s.relPct()[2], 0.0, kTol);
  EXPECT_NEAR(s.abs()[0], 10.0, kTol);
  EXPECT_NEAR(s.abs()[1], -5.0, kTol);
  EXPECT_NEAR(s.medianAbsRelPct(), 5.0, kTol);
  EXPECT_NEAR(s.medianAbsAbs(), 5.0, kTol);
}

TEST(ErrorStats, SecondsToPicoseconds) {
  auto s = stats({1.001e-9, 2e-9}, {1e-9, 2.002e-9}, 1e12);
  EXPECT_NEAR(s.abs()[0], 1.0, 1e-6) << "entry 0: ours 1.001e-9 s, reference 1e-9 s";
  EXPECT_NEAR(s.abs()[1], -2.0, 1e-6) << "entry 1: ours 2e-9 s, reference 2.002e-9 s";
  EXPECT_EQ(s.absUnit(), "u");
}

TEST(ErrorStats, MedianOfEvenCountIsMeanOfTwoMiddleValues) {
  EXPECT_NEAR(ErrorStats::median({1, 2, 3, 10}), 2.5, kTol);
  EXPECT_NEAR(ErrorStats::median({10, 3, 2, 1}), 2.5, kTol);
  EXPECT_NEAR(ErrorStats::median({3, 10, 1, 2}), 2.5, kTol);
}

TEST(ErrorStats, MedianOfOddCountIsMiddleValueNotMean) {
  EXPECT_NEAR(ErrorStats::median({1, 2, 100}), 2.0, kTol);
  EXPECT_NEAR(ErrorStats::median({100, 2, 1}), 2.0, kTol);
}

TEST(ErrorStats, MedianOfMagnitudesOnUnequalErrorsBothOrders) {
  // |rel| = {1, 3, 20, 30} %: median 11.5 %, neither the smallest nor the greatest middle value.
  auto a = stats({101, 97, 120, 70}, {100, 100, 100, 100});
  auto b = stats({70, 120, 97, 101}, {100, 100, 100, 100});
  EXPECT_NEAR(a.medianAbsRelPct(), 11.5, kTol);
  EXPECT_NEAR(b.medianAbsRelPct(), 11.5, kTol);
}

TEST(ErrorStats, WorstIsGreatestMagnitudeWithSignBothOrders) {
  auto a = stats({101, 90}, {100, 100});
  EXPECT_EQ(a.worstRelIndex(), 1u);
  EXPECT_NEAR(a.worstRelPct(), -10.0, kTol);
  EXPECT_EQ(a.worstAbsIndex(), 1u);
  EXPECT_NEAR(a.worstAbs(), -10.0, kTol);
  auto b = stats({90, 101}, {100, 100});
  EXPECT_EQ(b.worstRelIndex(), 0u);
  EXPECT_NEAR(b.worstRelPct(), -10.0, kTol);
  EXPECT_EQ(b.worstAbsIndex(), 0u);
  EXPECT_NEAR(b.worstAbs(), -10.0, kTol);
}

TEST(ErrorStats, WorstPositiveBothOrders) {
  auto a = stats({102, 110}, {100, 100});
  EXPECT_EQ(a.worstRelIndex(), 1u);
  EXPECT_NEAR(a.worstRelPct(), 10.0, kTol);
  auto b = stats({110, 102}, {100, 100});
  EXPECT_EQ(b.worstRelIndex(), 0u);
  EXPECT_NEAR(b.worstRelPct(), 10.0, kTol);
}

TEST(ErrorStats, WorstRelativeAndWorstAbsoluteCanBeDifferentEntries) {
  // Entry 0: +100 %, +1; entry 1: +5 %, +5.
  auto a = stats({2, 105}, {1, 100});
  EXPECT_EQ(a.worstRelIndex(), 0u);
  EXPECT_EQ(a.worstAbsIndex(), 1u);
  EXPECT_NEAR(a.worstRelPct(), 100.0, kTol);
  EXPECT_NEAR(a.worstAbs(), 5.0, kTol);
  auto b = stats({105, 2}, {100, 1});
  EXPECT_EQ(b.worstRelIndex(), 1u);
  EXPECT_EQ(b.worstAbsIndex(), 0u);
}

TEST(ErrorStats, EqualMagnitudesTakeTheFirstEntry) {
  auto s = stats({110, 90}, {100, 100});
  EXPECT_EQ(s.worstRelIndex(), 0u);
  EXPECT_NEAR(s.worstRelPct(), 10.0, kTol);
}

TEST(ErrorStats, AbsoluteOnlyAcceptsNegativeReferences) {
  auto s = stats({-1.5, 2}, {-1, 2}, 1.0, false);
  EXPECT_FALSE(s.hasRelative());
  EXPECT_NEAR(s.worstAbs(), -0.5, kTol);
  EXPECT_THROW(s.medianAbsRelPct(), wulk::Error);
  EXPECT_THROW(s.worstRelPct(), wulk::Error);
  EXPECT_THROW(s.worstRelIndex(), wulk::Error);
}

TEST(ErrorStats, RefusesEmptyInput) {
  EXPECT_THROW(stats({}, {}), wulk::Error);
  EXPECT_THROW(ErrorStats::median({}), wulk::Error);
}

TEST(ErrorStats, RefusesMismatchedLengths) {
  try {
    stats({1, 2}, {1});
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "test values: 2 values of ours but 1 reference values");
  }
  EXPECT_THROW(stats({1}, {1, 2}), wulk::Error);
  EXPECT_THROW(stats({}, {1}), wulk::Error);
}

TEST(ErrorStats, RefusesNaNAndInfinity) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();
  try {
    stats({1, nan}, {1, 1});
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "test values, entry 1: our value is not a finite number");
  }
  EXPECT_THROW(stats({1, 1}, {nan, 1}), wulk::Error);
  EXPECT_THROW(stats({inf}, {1}), wulk::Error);
  EXPECT_THROW(stats({1}, {-inf}), wulk::Error);
  EXPECT_THROW(stats({nan}, {1}, 1.0, false), wulk::Error);
}

TEST(ErrorStats, RefusesZeroOrNegativeReferenceForRelativeErrors) {
  try {
    stats({1, 1, 1}, {1, 1, 0});
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()),
              "test values, entry 2: reference value 0 is not positive, a relative error needs a positive reference");
  }
  EXPECT_THROW(stats({1}, {-2}), wulk::Error);
}

TEST(ErrorStats, RefusesBadScale) {
  EXPECT_THROW(stats({1}, {1}, 0.0), wulk::Error);
  EXPECT_THROW(stats({1}, {1}, -1.0), wulk::Error);
  EXPECT_THROW(stats({1}, {1}, std::numeric_limits<double>::quiet_NaN()), wulk::Error);
}

}  // namespace
