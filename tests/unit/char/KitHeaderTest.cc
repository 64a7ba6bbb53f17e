#include <gtest/gtest.h>

#include <string>

#include "char/KitHeader.h"
#include "liberty/LibertyIO.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using namespace wulk::characterisation;

std::string caseText() { return wulk::readFile(std::string(WULK_TESTS_DIR) + "/cases/char/header.lib"); }

KitHeader read(const std::string &text) {
  auto lib = wulk::liberty::readLibertyText(text, "header.lib");
  return readKitHeader(lib, {"rc_inv"});
}

std::string message(const std::string &text) {
  try {
    read(text);
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "";
}

std::string replace(std::string s, const std::string &a, const std::string &b) {
  auto p = s.find(a);
  EXPECT_NE(p, std::string::npos) << a;
  return s.replace(p, a.size(), b);
}

TEST(KitHeader, ReadsUnitsThresholdsAndConditionsInSi) {
  auto h = read(caseText());
  EXPECT_DOUBLE_EQ(h.time_unit_s, 1e-9);
  EXPECT_DOUBLE_EQ(h.capacitive_load_unit_F, 1e-12);
  EXPECT_DOUBLE_EQ(h.leakage_power_unit_W, 1e-9);
  // Unequal rise and fall thresholds, so a swap shows.
  EXPECT_DOUBLE_EQ(h.thresholds.input_rise, 0.40);
  EXPECT_DOUBLE_EQ(h.thresholds.input_fall, 0.60);
  EXPECT_DOUBLE_EQ(h.thresholds.output_rise, 0.45);
  EXPECT_DOUBLE_EQ(h.thresholds.output_fall, 0.55);
  EXPECT_DOUBLE_EQ(h.thresholds.slew_lower_rise, 0.10);
  EXPECT_DOUBLE_EQ(h.thresholds.slew_upper_rise, 0.90);
  EXPECT_DOUBLE_EQ(h.thresholds.slew_lower_fall, 0.30);
  EXPECT_DOUBLE_EQ(h.thresholds.slew_upper_fall, 0.70);
  EXPECT_DOUBLE_EQ(h.thresholds.slew_derate, 0.5);
  EXPECT_EQ(h.operating_conditions, "tt_025C_1v80");
  EXPECT_DOUBLE_EQ(h.temperature_C, 25.0);
  EXPECT_DOUBLE_EQ(h.voltage_V, 1.8);
  EXPECT_EQ(h.voltage_map.size(), 5u);
}

TEST(KitHeader, ReadsDriverWaveformAndCellStructure) {
  auto h = read(caseText());
  ASSERT_EQ(h.driver.transitions_s.size(), 2u);
  EXPECT_DOUBLE_EQ(h.driver.transitions_s[1], 1.5e-9);
  EXPECT_NEAR(h.driver.duration(1.5e-9), 2.5e-9, 1e-20);
  const auto &c = h.cell("rc_inv");
  EXPECT_EQ(c.inputs, std::vector<std::string>{"A"});
  EXPECT_EQ(c.output, "Y");
  EXPECT_EQ(c.function, "(!A)");
  EXPECT_EQ(c.related_power_pin, "KAPWR");
  ASSERT_EQ(c.pg_pins.size(), 5u);
  for (const auto &p : c.pg_pins) {
    if (p.name == "VPWR") {
      EXPECT_DOUBLE_EQ(p.voltage_V, 1.7);
    }
  }
  ASSERT_EQ(c.arcs.size(), 1u);
  EXPECT_EQ(c.arcs[0].timing_sense, "negative_unate");
  ASSERT_EQ(c.arcs[0].index_1_s.size(), 2u);
  EXPECT_NEAR(c.arcs[0].index_1_s[0], 0.01e-9, 1e-24);
  EXPECT_NEAR(c.arcs[0].index_1_s[1], 0.1e-9, 1e-24);
  ASSERT_EQ(c.arcs[0].index_2_F.size(), 3u);
  EXPECT_NEAR(c.arcs[0].index_2_F[2], 0.1e-12, 1e-27);
  EXPECT_EQ(c.leakage_when, (std::vector<std::string>{"A", "!A"}));
}

TEST(KitHeader, MissingThresholdNamesLibrary) {
  auto m = message(replace(caseText(), "  slew_upper_threshold_pct_fall : 70.0;\n", ""));
  EXPECT_NE(m.find("inside library(hdr_test): missing slew_upper_threshold_pct_fall"), std::string::npos) << m;
}

TEST(KitHeader, MissingCellAndUnknownVoltageNameAreErrors) {
  auto lib = wulk::liberty::readLibertyText(caseText(), "header.lib");
  EXPECT_THROW(readKitHeader(lib, {"no_cell"}), wulk::Error);
  auto m = message(replace(caseText(), "voltage_map (\"VPB\", 1.8);", ""));
  EXPECT_NE(m.find("/cell(rc_inv)/pg_pin(VPB): voltage_name VPB not in voltage_map"), std::string::npos) << m;
}

TEST(KitHeader, TablesOfAnArcWithDifferentBreakpointsAreAnError) {
  std::string t = caseText();
  auto p = t.find("fall_transition");
  auto q = t.find("index_2 (\"0.001, 0.01, 0.1\");", p);
  t.replace(q, std::string("index_2 (\"0.001, 0.01, 0.1\");").size(), "index_2 (\"0.001, 0.02, 0.1\");");
  auto m = message(t);
  EXPECT_NE(m.find("tables of the arc differ in breakpoints"), std::string::npos) << m;
  EXPECT_NE(m.find("header.lib, line"), std::string::npos) << m;
}

TEST(KitHeader, GarbledFileIsAnError) {
  EXPECT_THROW(read(caseText().substr(0, 400)), wulk::Error);
}

}  // namespace
