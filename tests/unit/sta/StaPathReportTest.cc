#include "sta/StaPathReport.h"

#include <gtest/gtest.h>

#include "util/Error.h"
#include "util/Process.h"

namespace {

using wulk::sta::StaPathReport;

// Written by OpenSTA 3.1.0 (report_checks -format json) for the six-stage chain on the test Liberty.
const std::string kFixture = std::string(WULK_TESTS_DIR) + "/fixtures/sta/report_checks_rise.json";

TEST(StaPathReport, ReadsEveryPinOfTheFixture) {
  auto r = StaPathReport::parse(wulk::readFile(kFixture), kFixture);
  EXPECT_EQ(r.startpoint, "in");
  EXPECT_EQ(r.endpoint, "out");
  ASSERT_EQ(r.points.size(), 14u);
  EXPECT_EQ(r.points.front().pin, "in");
  EXPECT_EQ(r.points[2].pin, "u1/X");
  EXPECT_EQ(r.points.back().pin, "out");
  EXPECT_NEAR(r.arrivalAt("out"), r.data_arrival_s, 1e-15);
  EXPECT_GT(r.arrivalAt("u6/Y"), r.arrivalAt("u1/X"));
  EXPECT_THROW(r.arrivalAt("u7/A"), wulk::Error);
}

TEST(StaPathReport, RefusesWhatIsNotOnePath) {
  EXPECT_THROW(StaPathReport::parse("not json", "x"), wulk::Error);
  EXPECT_THROW(StaPathReport::parse(R"({"checks": []})", "x"), wulk::Error);
  EXPECT_THROW(StaPathReport::parse(R"({"checks": [{}, {}]})", "x"), wulk::Error);
  const char *no_arrival = R"({"checks": [{"startpoint": "in", "endpoint": "out", "data_arrival_time": 1e-10,
    "source_path": [{"pin": "in"}]}]})";
  try {
    StaPathReport::parse(no_arrival, "r.json");
    FAIL() << "a pin without arrival must be refused";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "in r.json, checks[0].source_path[0]: no number \"arrival\"");
  }
}

}  // namespace
