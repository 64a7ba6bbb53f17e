#include <gtest/gtest.h>

#include <string>

#include "layout/LvsReport.h"
#include "util/Process.h"

namespace {

using wulk::layout::LvsReport;

const std::string kBuf = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";

std::string fixture(const std::string &name) { return std::string(WULK_TESTS_DIR) + "/fixtures/layout/" + name; }

LvsReport load(const std::string &name) { return LvsReport::parse(wulk::readFile(fixture(name)), fixture(name)); }

TEST(LvsReport, UniqueMatch) {
  auto r = load("match_clkbuf.out");
  EXPECT_FALSE(r.empty);
  ASSERT_TRUE(r.final_result.has_value());
  EXPECT_EQ(*r.final_result, "Circuits match uniquely.");
  EXPECT_FALSE(r.property_errors);
  EXPECT_FALSE(r.port_errors);
  ASSERT_TRUE(r.devices.has_value());
  EXPECT_EQ(r.devices->first, 4);
  EXPECT_EQ(r.devices->second, 4);
  ASSERT_TRUE(r.nets.has_value());
  EXPECT_EQ(r.nets->first, 7);
  EXPECT_EQ(r.nets->second, 7);
  ASSERT_TRUE(r.compared_cells.has_value());
  EXPECT_EQ(r.compared_cells->first, kBuf);
  EXPECT_EQ(r.compared_cells->second, kBuf);
}

TEST(LvsReport, PropertyErrorAfterUniqueMatch) {
  auto r = load("property_error.out");
  ASSERT_TRUE(r.final_result.has_value());
  EXPECT_EQ(*r.final_result, "Circuits match uniquely.");
  EXPECT_TRUE(r.property_errors);
}

TEST(LvsReport, NetMismatch) {
  auto r = load("net_mismatch.out");
  ASSERT_TRUE(r.final_result.has_value());
  EXPECT_EQ(*r.final_result, "Netlists do not match.");
  EXPECT_FALSE(r.property_errors);
  ASSERT_TRUE(r.devices.has_value());
  EXPECT_EQ(r.devices->first, r.devices->second);
}

TEST(LvsReport, DeviceCountMismatch) {
  auto r = load("device_count.out");
  ASSERT_TRUE(r.devices.has_value());
  EXPECT_EQ(r.devices->first, 4);
  EXPECT_EQ(r.devices->second, 3);
  ASSERT_TRUE(r.final_result.has_value());
  EXPECT_EQ(*r.final_result, "Top level cell failed pin matching.");
}

TEST(LvsReport, PortShort) {
  auto r = load("port_short.out");
  EXPECT_TRUE(r.port_errors);
  ASSERT_TRUE(r.final_result.has_value());
  EXPECT_EQ(*r.final_result, "Top level cell failed pin matching.");
}

TEST(LvsReport, TruncatedHasNoFinalResult) {
  auto r = load("truncated.out");
  EXPECT_FALSE(r.empty);
  EXPECT_FALSE(r.final_result.has_value());
  EXPECT_TRUE(r.devices.has_value());
}

TEST(LvsReport, EmptyAndGarbled) {
  auto e = load("empty.out");
  EXPECT_TRUE(e.empty);
  EXPECT_FALSE(e.final_result.has_value());
  auto g = load("garbled.out");
  EXPECT_FALSE(g.empty);
  EXPECT_FALSE(g.final_result.has_value());
  EXPECT_FALSE(g.devices.has_value());
  EXPECT_FALSE(g.nets.has_value());
  EXPECT_FALSE(g.compared_cells.has_value());
}

TEST(LvsReport, FinalResultOnNextLineAsOnStdout) {
  auto r = LvsReport::parse("Final result: \nCircuits match uniquely.\n.\n", "stdout");
  ASSERT_TRUE(r.final_result.has_value());
  EXPECT_EQ(*r.final_result, "Circuits match uniquely.");
}

TEST(LvsReport, FinalResultWithNothingAfterIsAbsent) {
  auto r = LvsReport::parse("Final result: Netlists do not match.\nFinal result:\n", "cut");
  EXPECT_FALSE(r.final_result.has_value());
}

TEST(LvsReport, CountsReadFromTheLastSummaryOnly) {
  std::string text =
      "Subcircuit summary:\nNumber of devices: 2 |Number of devices: 2\nNumber of nets: 3 |Number of nets: 3\n"
      "Subcircuit summary:\nNumber of devices: 5 |Number of devices: 6 **Mismatch**\n";
  auto r = LvsReport::parse(text, "two");
  ASSERT_TRUE(r.devices.has_value());
  EXPECT_EQ(r.devices->first, 5);
  EXPECT_EQ(r.devices->second, 6);
  EXPECT_FALSE(r.nets.has_value());
}

TEST(LvsReport, CountRowWithJunkIsNotRead) {
  auto r = LvsReport::parse("Number of devices: 4x |Number of devices: 4\n", "junk");
  EXPECT_FALSE(r.devices.has_value());
}

}  // namespace
