#include "char/IndependentSetup.h"

#include <gtest/gtest.h>

#include <string>

#include "liberty/Parser.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using namespace wulk::characterisation;

const std::string kPath = std::string(WULK_TESTS_DIR) + "/cases/char/indep_setup.lib";

std::string caseText() { return wulk::readFile(kPath); }

IndependentSetup read(const std::string &text, const std::string &cell = "nand2") {
  return readIndependentSetup(wulk::liberty::Parser::parseText(text, "indep_setup.lib"), cell);
}

std::string message(const std::string &text, const std::string &cell = "nand2") {
  try {
    read(text, cell);
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "";
}

std::string replace(std::string s, const std::string &a, const std::string &b) {
  auto p = s.find(a);
  EXPECT_NE(p, std::string::npos) << a;
  return p == std::string::npos ? s : s.replace(p, a.size(), b);
}

TEST(IndependentSetup, ReadsTemperatureThresholdsAndSuppliesFromTheLiberty) {
  auto s = readIndependentSetup(wulk::liberty::Parser::parseFile(kPath), "nand2");
  EXPECT_EQ(s.library, "indep_setup");
  EXPECT_EQ(s.liberty_path, kPath);
  EXPECT_DOUBLE_EQ(s.temperature_C, 85.0);
  EXPECT_EQ(s.temperature_from, "operating_conditions(hot) temperature, " + kPath + ", line 23");
  // Unequal rise and fall thresholds, so a swap shows.
  EXPECT_DOUBLE_EQ(s.thresholds.input_rise_pct, 40.0);
  EXPECT_DOUBLE_EQ(s.thresholds.input_fall_pct, 60.0);
  EXPECT_DOUBLE_EQ(s.thresholds.output_rise_pct, 45.0);
  EXPECT_DOUBLE_EQ(s.thresholds.output_fall_pct, 55.0);
  EXPECT_DOUBLE_EQ(s.thresholds.slew_lower_rise_pct, 10.0);
  EXPECT_DOUBLE_EQ(s.thresholds.slew_upper_rise_pct, 90.0);
  EXPECT_DOUBLE_EQ(s.thresholds.slew_lower_fall_pct, 30.0);
  EXPECT_DOUBLE_EQ(s.thresholds.slew_upper_fall_pct, 70.0);
  EXPECT_DOUBLE_EQ(s.thresholds.slew_derate, 0.5);
  // voltage_unit 100mV: voltage_map 16 is 1.6 V.
  EXPECT_DOUBLE_EQ(s.supply_V.at("VDD"), 1.6);
  EXPECT_DOUBLE_EQ(s.supply_V.at("VDDL"), 1.2);
  EXPECT_DOUBLE_EQ(s.supply_V.at("VSS"), 0.0);
  EXPECT_EQ(s.pg_pins, (std::vector<std::string>{"VDD", "VDDL", "VSS"}));
  EXPECT_EQ(s.inputs, (std::vector<std::string>{"B", "A"}));
  EXPECT_EQ(s.output, "Y");
  EXPECT_EQ(s.function, "!(A&B)");
  // Each pin's rails are its own related pg_pins.
  EXPECT_DOUBLE_EQ(s.high("A"), 1.6);
  EXPECT_DOUBLE_EQ(s.high("B"), 1.2);
  EXPECT_DOUBLE_EQ(s.high("Y"), 1.6);
  EXPECT_DOUBLE_EQ(s.low("B"), 0.0);
}

TEST(IndependentSetup, NomTemperatureAloneIsTheTemperature) {
  auto s = read(replace(caseText(), "  default_operating_conditions : \"hot\";\n", ""));
  EXPECT_DOUBLE_EQ(s.temperature_C, 85.0);
  EXPECT_EQ(s.temperature_from, "nom_temperature, indep_setup.lib, line 16");
}

TEST(IndependentSetup, DefaultOperatingConditionsAloneGiveTheTemperature) {
  auto s = read(replace(replace(caseText(), "  nom_temperature : 85.0;\n", ""), "\"hot\";", "\"cold\";"));
  EXPECT_DOUBLE_EQ(s.temperature_C, -40.0);
}

TEST(IndependentSetup, TemperaturesThatDisagreeAreAnError) {
  EXPECT_EQ(message(replace(caseText(), "nom_temperature : 85.0;", "nom_temperature : 27.0;")),
            "in indep_setup.lib, line 4, inside library(indep_setup): the temperature of operating_conditions(hot) "
            "temperature, indep_setup.lib, line 23 (85.000000) differs from nom_temperature, indep_setup.lib, line 16 "
            "(27.000000)");
}

TEST(IndependentSetup, NoTemperatureIsAnError) {
  auto text = replace(replace(caseText(), "  nom_temperature : 85.0;\n", ""), "  default_operating_conditions : \"hot\";\n", "");
  EXPECT_EQ(message(text), "in indep_setup.lib, line 4, inside library(indep_setup): no temperature: neither "
                           "default_operating_conditions nor nom_temperature");
}

TEST(IndependentSetup, MissingOrBadThresholdIsAnErrorWithItsLine) {
  EXPECT_EQ(message(replace(caseText(), "  output_threshold_pct_fall : 55.0;\n", "")),
            "in indep_setup.lib, line 4, inside library(indep_setup): no output_threshold_pct_fall");
  EXPECT_EQ(message(replace(caseText(), "output_threshold_pct_rise : 45.0;", "output_threshold_pct_rise : 145.0;")),
            "in indep_setup.lib, line 9, inside library(indep_setup): output_threshold_pct_rise 145.0 is not within "
            "(0, 100)");
  EXPECT_EQ(message(replace(caseText(), "slew_upper_threshold_pct_fall : 70.0;", "slew_upper_threshold_pct_fall : 20.0;")),
            "in indep_setup.lib, line 4, inside library(indep_setup): a slew_lower_threshold_pct is not below its "
            "slew_upper_threshold_pct");
}

TEST(IndependentSetup, MissingSlewDerateIsLibertysOne) {
  auto s = read(replace(caseText(), "  slew_derate_from_library : 0.5;\n", ""));
  EXPECT_DOUBLE_EQ(s.thresholds.slew_derate, 1.0);
}

TEST(IndependentSetup, SupplyOutsideTheVoltageMapIsAnError) {
  EXPECT_EQ(message(replace(caseText(), "voltage_name : \"VDDL\";", "voltage_name : \"VDDX\";")),
            "in indep_setup.lib, line 35, inside library(indep_setup)/cell(nand2)/pg_pin(VDDL): voltage_name VDDX is "
            "not in voltage_map");
  EXPECT_EQ(message(replace(caseText(), "voltage_unit : \"100mV\";", "voltage_unit : \"100uV\";")),
            "in indep_setup.lib, line 6, inside library(indep_setup): voltage_unit \"100uV\" is not a number followed "
            "by V or mV");
}

TEST(IndependentSetup, MissingCellAndMissingRailAreErrors) {
  EXPECT_EQ(message(caseText(), "nor2"), "in indep_setup.lib, line 4, inside library(indep_setup): no cell nor2");
  auto s = read(replace(caseText(), "      related_power_pin : \"VDDL\";\n", ""));
  try {
    s.high("B");
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "cell nand2 of indep_setup.lib: pin B has no related_power_pin");
  }
}

}  // namespace
