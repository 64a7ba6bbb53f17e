#include <gtest/gtest.h>

#include "liberty/Model.h"
#include "util/Error.h"

namespace {

using wulk::liberty::Table;

// index_1 = {0.1, 0.3, 0.9}, index_2 = {1, 2, 4, 8}; values chosen so that no two neighbours
// agree and the table is not bilinear as a whole (a wrong interval gives a wrong answer).
Table grid() {
  Table t;
  t.index_1 = {0.1, 0.3, 0.9};
  t.index_2 = {1, 2, 4, 8};
  t.values = {1.0, 1.5, 2.7, 5.2,     // index_1 = 0.1
              2.0, 2.9, 4.4, 8.3,     // index_1 = 0.3
              4.5, 6.1, 9.0, 15.7};   // index_1 = 0.9
  return t;
}

// Bilinear formula written out for one cell: corners v00 (x1a,x2a), v10 (x1b,x2a), v01 (x1a,x2b), v11.
double cell(double x1, double x2, double x1a, double x1b, double x2a, double x2b, double v00, double v10, double v01,
            double v11) {
  double f1 = (x1 - x1a) / (x1b - x1a), f2 = (x2 - x2a) / (x2b - x2a);
  return v00 * (1 - f1) * (1 - f2) + v10 * f1 * (1 - f2) + v01 * (1 - f1) * f2 + v11 * f1 * f2;
}

const double kTol = 1e-12;

TEST(TableInterpolate, GridPointsGiveTheirValues) {
  Table t = grid();
  for (std::size_t i = 0; i < 3; ++i)
    for (std::size_t j = 0; j < 4; ++j)
      EXPECT_NEAR(t.interpolate(t.index_1[i], t.index_2[j]), t.at(i, j), kTol) << i << "," << j;
}

TEST(TableInterpolate, InsideFirstCellAllFourCornersDiffer) {
  Table t = grid();
  double want = cell(0.15, 1.25, 0.1, 0.3, 1, 2, 1.0, 2.0, 1.5, 2.9);
  EXPECT_NEAR(t.interpolate(0.15, 1.25), want, kTol);
  // A hand check of the same point: f1 = 0.25, f2 = 0.25.
  EXPECT_NEAR(want, 1.0 * 0.5625 + 2.0 * 0.1875 + 1.5 * 0.1875 + 2.9 * 0.0625, kTol);
}

TEST(TableInterpolate, LastIntervalOfEachAxis) {
  Table t = grid();
  EXPECT_NEAR(t.interpolate(0.6, 6.0), cell(0.6, 6.0, 0.3, 0.9, 4, 8, 4.4, 9.0, 8.3, 15.7), kTol);
  EXPECT_NEAR(t.interpolate(0.6, 1.5), cell(0.6, 1.5, 0.3, 0.9, 1, 2, 2.0, 4.5, 2.9, 6.1), kTol);
  EXPECT_NEAR(t.interpolate(0.2, 6.0), cell(0.2, 6.0, 0.1, 0.3, 4, 8, 2.7, 4.4, 5.2, 8.3), kTol);
}

TEST(TableInterpolate, ExtrapolatesLinearlyOffTheGridOnEachSideOfEachAxis) {
  Table t = grid();
  // Below index_1 and below index_2: the first cell, extended.
  EXPECT_NEAR(t.interpolate(0.05, 0.5), cell(0.05, 0.5, 0.1, 0.3, 1, 2, 1.0, 2.0, 1.5, 2.9), kTol);
  // Above index_1 and above index_2: the last cell, extended.
  EXPECT_NEAR(t.interpolate(1.5, 12.0), cell(1.5, 12.0, 0.3, 0.9, 4, 8, 4.4, 9.0, 8.3, 15.7), kTol);
  // Above index_1 only, inside index_2.
  EXPECT_NEAR(t.interpolate(1.2, 3.0), cell(1.2, 3.0, 0.3, 0.9, 2, 4, 2.9, 6.1, 4.4, 9.0), kTol);
  // Below index_2 only, inside index_1.
  EXPECT_NEAR(t.interpolate(0.5, 0.0), cell(0.5, 0.0, 0.3, 0.9, 1, 2, 2.0, 4.5, 2.9, 6.1), kTol);
  // Hand check of one extrapolated value along index_2 only: at index_1 = 0.9, x2 = 16
  // lies one interval beyond 8, so 15.7 + (15.7 - 9.0) * 2 = 29.1.
  EXPECT_NEAR(t.interpolate(0.9, 16.0), 29.1, kTol);
  // And along index_1 only: at index_2 = 1, x1 = 0.0 is half an interval below 0.1: 1.0 - 0.5 * 1.0.
  EXPECT_NEAR(t.interpolate(0.0, 1.0), 0.5, kTol);
}

TEST(TableInterpolate, OneDimensional) {
  Table t;
  t.index_1 = {0.01, 0.1, 1.0};
  t.values = {0.2, 0.5, 2.3};
  EXPECT_NEAR(t.interpolate(0.01), 0.2, kTol);
  EXPECT_NEAR(t.interpolate(0.055), 0.35, kTol);
  EXPECT_NEAR(t.interpolate(0.55), 1.4, kTol);            // last interval
  EXPECT_NEAR(t.interpolate(0.0), 0.2 - 0.3 / 9, kTol);   // below: first interval, slope 0.3/0.09
  EXPECT_NEAR(t.interpolate(1.9), 2.3 + 1.8, kTol);       // above: last interval, slope 2
}

TEST(TableInterpolate, SingleRowColumnAndScalar) {
  Table row;
  row.index_1 = {0.5};
  row.index_2 = {1, 3};
  row.values = {10, 14};
  EXPECT_NEAR(row.interpolate(7.0, 2.0), 12.0, kTol);
  EXPECT_NEAR(row.interpolate(0.5, 5.0), 18.0, kTol);
  Table col;
  col.index_1 = {1, 3};
  col.index_2 = {0.5};
  col.values = {10, 14};
  EXPECT_NEAR(col.interpolate(2.0, 9.0), 12.0, kTol);
  EXPECT_NEAR(col.interpolate(0.0, 0.5), 8.0, kTol);
  Table scalar;
  scalar.values = {0.7};
  EXPECT_EQ(scalar.interpolate(3.0, 4.0), 0.7);
  Table empty;
  EXPECT_THROW(empty.interpolate(1.0), wulk::Error);
  Table short_table = grid();
  short_table.values.pop_back();
  try {
    short_table.interpolate(0.2, 3.0);
    ADD_FAILURE() << "no error for a table of the wrong shape";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()),
              "cannot interpolate in table: values has 11 entries, index_1 has 3 and index_2 has 4");
  }
}

}  // namespace
