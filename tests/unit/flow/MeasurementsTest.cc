// measurements.json: pin capacitances carry the method that measured them.
#include <gtest/gtest.h>

#include <string>

#include "flow/Measurements.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using wulk::flow::Measurements;

Measurements small() {
  Measurements m;
  m.corner = "tt_025C_1v80";
  m.model_set = "ngspice";
  m.netlist_kinds = {"extracted"};
  m.char_results["ngspice"]["extracted"]["inv"].cell = "inv";
  m.char_results["ngspice"]["extracted"]["inv"].pin_caps["A"] = {3.2e-15, 3.0e-15};
  return m;
}

TEST(Measurements, PinCapacitanceRoundTripsWithItsMethod) {
  const std::string path = ::testing::TempDir() + "/measurements_pincap.json";
  small().save(path);
  EXPECT_NE(wulk::readFile(path).find("\"method\": \"slew_window\""), std::string::npos);
  auto back = Measurements::load(path);
  const auto &pc = back.char_results.at("ngspice").at("extracted").at("inv").pin_caps.at("A");
  EXPECT_DOUBLE_EQ(pc.rise_F, 3.2e-15);
  EXPECT_DOUBLE_EQ(pc.fall_F, 3.0e-15);
  EXPECT_DOUBLE_EQ(pc.capacitance_F(), 3.1e-15);
}

TEST(Measurements, PinCapacitanceOfAnotherMethodIsRefused) {
  const std::string path = ::testing::TempDir() + "/measurements_pincap_old.json";
  small().save(path);
  std::string text = wulk::readFile(path);
  // A file of the whole-edge method had no method at all; one naming another method is refused too.
  const std::string tag = "\"method\": \"slew_window\",";
  auto p = text.find(tag);
  ASSERT_NE(p, std::string::npos) << text;
  std::string without = text, other = text;
  without.erase(p, tag.size());
  other.replace(p, tag.size(), "\"method\": \"whole_edge\",");
  wulk::writeFile(path, without);
  try {
    Measurements::load(path);
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_NE(std::string(e.what()).find("in " + path + ": not a complete measurements file"), std::string::npos)
        << e.what();
  }
  wulk::writeFile(path, other);
  try {
    Measurements::load(path);
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()),
              "in " + path + ": pin capacitance measured by method 'whole_edge', not 'slew_window'");
  }
}

}  // namespace
