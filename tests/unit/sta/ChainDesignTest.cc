#include "sta/ChainDesign.h"

#include <gtest/gtest.h>

#include "check/Spec.h"
#include "liberty/LibertyIO.h"
#include "util/Error.h"

namespace {

using namespace wulk::sta;

const std::string kCases = std::string(WULK_TESTS_DIR) + "/cases/sta/";

TimedPathSetup setup() {
  return TimedPathSetup::fromSpec(wulk::Spec::load(kCases + "timed_path_spec.json"),
                                  wulk::Spec::load(wulk::Spec::defaultPath()));
}

TEST(ChainDesign, StagesNetsAndNetlist) {
  auto lib = wulk::liberty::readLibertyFile(kCases + "wulk_sta_test.lib");
  auto d = ChainDesign::build(setup(), lib);
  ASSERT_EQ(d.stages().size(), 6u);
  EXPECT_EQ(d.stages()[0].in_net, "in");
  EXPECT_EQ(d.stages()[1].in_pin, "A");
  EXPECT_EQ(d.stages()[1].out_pin, "Y");
  EXPECT_EQ(d.stages()[5].out_net, "out");
  auto nets = d.nets();
  ASSERT_EQ(nets.size(), 5u);
  EXPECT_EQ(nets[0].driver.spefName(), "u1:X");
  EXPECT_EQ(nets[0].load.spefName(), "u2:A");
  EXPECT_NEAR(nets[0].totalRes(), 1000.0, 1e-9);
  EXPECT_NEAR(nets[0].totalCap(), 0.01, 1e-15);
  std::string v = d.verilog();
  EXPECT_NE(v.find("sky130_fd_sc_hd__lpflow_clkinvkapwr_1 u2 (.A(n1), .Y(n2));"), std::string::npos) << v;
  EXPECT_NE(d.sdc().find("set_load 0.01 [get_ports out]"), std::string::npos) << d.sdc();
}

TEST(ChainDesign, RefusesACellNotInTheLibrary) {
  auto lib = wulk::liberty::readLibertyFile(kCases + "wulk_sta_test.lib");
  auto s = setup();
  s.cells[2] = "nokit_cell";
  try {
    ChainDesign::build(s, lib);
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "timed path stage 3: cell nokit_cell is not in library wulk_sta_test");
  }
}

}  // namespace
