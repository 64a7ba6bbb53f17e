#include "sta/YosysMapCheck.h"

#include <gtest/gtest.h>

#include "util/Process.h"

namespace {

using wulk::ProcessResult;
using wulk::sta::YosysMapCheck;

ProcessResult exited(int code) {
  ProcessResult r;
  r.exit_code = code;
  return r;
}

// Written by Yosys 0.69 (write_verilog -noattr) for tests/cases/yosys/clock_fanout.v, bufinv mapper.
TEST(YosysMapCheck, CountsInstancesOfTheMappedFixture) {
  auto c = YosysMapCheck::countInstances(
      wulk::readFile(std::string(WULK_TESTS_DIR) + "/fixtures/sta/yosys_mapped.v"));
  EXPECT_EQ(c.size(), 2u);
  EXPECT_EQ(c["sky130_fd_sc_hd__lpflow_clkbufkapwr_1"], 3);
  EXPECT_EQ(c["sky130_fd_sc_hd__lpflow_clkinvkapwr_1"], 3);
}

TEST(YosysMapCheck, CountsAssignsAndOtherCells) {
  auto c = YosysMapCheck::countInstances(
      "module m(a, y);\n  input a;\n  output y;\n  assign y = a;\n  \\$_NOT_ _1_ (\n    .A(a)\n  );\nendmodule\n");
  EXPECT_EQ(c["assign"], 1);
  EXPECT_EQ(c["\\$_NOT_"], 1);
}

TEST(YosysMapCheck, LogVerdict) {
  EXPECT_TRUE(YosysMapCheck::judgeLog(exited(0), "ABC: Warning: The network is combinational (run \"fraig\").\n").pass);
  auto err = YosysMapCheck::judgeLog(exited(1), "Warning: x\nABC: Error: Current library is not available.\n");
  EXPECT_FALSE(err.pass);
  EXPECT_EQ(err.reason, "yosys log line 2: ABC: Error: Current library is not available.");
  auto warn = YosysMapCheck::judgeLog(exited(0), "Warning: Resizing cell port y.\n");
  EXPECT_FALSE(warn.pass);
  EXPECT_FALSE(YosysMapCheck::judgeLog(exited(3), "").pass);
  ProcessResult crash;
  crash.signaled = true;
  crash.signal = 6;
  EXPECT_FALSE(YosysMapCheck::judgeLog(crash, "").pass);
}

}  // namespace
