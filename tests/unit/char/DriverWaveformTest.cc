#include <gtest/gtest.h>

#include "char/DriverWaveform.h"
#include "util/Error.h"

namespace {

using wulk::characterisation::DriverWaveform;

// The linear ramp table form: at transition t the input reaches normalized voltage v at v * t / 0.6.
DriverWaveform linear() {
  DriverWaveform d;
  d.transitions_s = {0.01e-9, 0.5e-9, 1.5e-9};
  d.voltages = {0.0, 0.5, 1.0};
  for (double t : d.transitions_s)
    for (double v : d.voltages) d.times_s.push_back(v * t / 0.6);
  return d;
}

TEST(DriverWaveform, InterpolatesBetweenRowsAndExtrapolatesOutside) {
  auto d = linear();
  for (double t : {0.01e-9, 0.07e-9, 0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9, 0.005e-9}) {
    auto r = d.ramp(t);
    ASSERT_EQ(r.size(), 3u);
    EXPECT_NEAR(r[1].first, 0.5 * t / 0.6, 1e-21) << "t " << t;
    EXPECT_NEAR(d.duration(t), t / 0.6, 1e-21) << "t " << t;
    EXPECT_DOUBLE_EQ(r[2].second, 1.0);
  }
}

TEST(DriverWaveform, NonLinearTableIsFollowedNotReplacedByARamp) {
  DriverWaveform d;
  d.transitions_s = {1e-10, 2e-10};
  d.voltages = {0.0, 0.2, 1.0};
  d.times_s = {0.0, 1e-11, 2e-10, 0.0, 2e-11, 4e-10};
  auto r = d.ramp(1.5e-10);
  EXPECT_NEAR(r[1].first, 1.5e-11, 1e-22);
  EXPECT_NEAR(r[2].first, 3e-10, 1e-22);
}

TEST(DriverWaveform, MalformedTablesAreErrors) {
  DriverWaveform d = linear();
  d.times_s.pop_back();
  EXPECT_THROW(d.ramp(1e-10), wulk::Error);
  d = linear();
  EXPECT_THROW(d.ramp(0.0), wulk::Error);
  d.times_s[4] = 0.0;   // row 1: voltage 0.5 at time 0, the same as voltage 0
  EXPECT_THROW(d.ramp(0.5e-9), wulk::Error);
}

}  // namespace
