#include "sta/YosysMapCheck.h"

#include <gtest/gtest.h>

#include "liberty/LibertyIO.h"
#include "util/Process.h"

namespace {

using wulk::ProcessResult;
using wulk::sta::AsciiAiger;
using wulk::sta::CellClasses;
using wulk::sta::YosysMapCheck;

const std::string kCases = std::string(WULK_TESTS_DIR) + "/cases/yosys/";

ProcessResult exited(int code) {
  ProcessResult r;
  r.exit_code = code;
  return r;
}

// Written by Yosys 0.69 (synth, abc -liberty, write_verilog -noattr) for isolated_bus.v on
// wulk_yosys_test.lib.
TEST(YosysMapCheck, CountsInstancesOfTheMappedNetlist) {
  auto c = YosysMapCheck::countInstances(wulk::readFile(kCases + "isolated_bus_mapped.v"));
  EXPECT_EQ(c.size(), 3u);
  EXPECT_EQ(c["sky130_fd_sc_hd__lpflow_clkinvkapwr_1"], 1);
  EXPECT_EQ(c["sky130_fd_sc_hd__lpflow_inputiso0p_1"], 4);
  EXPECT_EQ(c["sky130_fd_sc_hd__lpflow_inputiso1p_1"], 2);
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
  // ABC's other warnings are not let through.
  EXPECT_FALSE(YosysMapCheck::judgeLog(exited(0), "ABC: Warnings: genlib library reader cannot detect the buffer gate.\n").pass);
  EXPECT_FALSE(YosysMapCheck::judgeLog(exited(3), "").pass);
  ProcessResult crash;
  crash.signaled = true;
  crash.signal = 6;
  EXPECT_FALSE(YosysMapCheck::judgeLog(crash, "").pass);
}

TEST(YosysMapCheck, TableShapesAgainstTheirTemplates) {
  auto ok = YosysMapCheck::judgeTableShapes(wulk::liberty::readLibertyFile(kCases + "wulk_yosys_test.lib"));
  EXPECT_TRUE(ok.pass) << ok.reason;
  auto one = YosysMapCheck::judgeTableShapes(wulk::liberty::readLibertyFile(kCases + "wulk_yosys_test_table_shape.lib"));
  EXPECT_FALSE(one.pass);
  EXPECT_NE(one.reason.find("wulk_yosys_test_table_shape.lib, line 642, cell(sky130_fd_sc_hd__lpflow_isobufsrc_1)/pin(X)/"
                            "timing(related_pin A)/cell_rise: index_1 and index_2 have 8 and 7 entries, those of its "
                            "lu_table_template del_1_7_7 7 and 7; ABC"),
            std::string::npos)
      << one.reason;
  EXPECT_EQ(one.reason.find("more table"), std::string::npos) << one.reason;
  // A table short of its template's index_2, and one that leaves its index to the template.
  auto lib = wulk::liberty::readLibertyText(
      "library (t) {\n  lu_table_template (d22) { variable_1 : input_net_transition; "
      "variable_2 : total_output_net_capacitance; index_1 (\"1, 2\"); index_2 (\"1, 2\"); }\n"
      "  cell (c) {\n    pin (A) { direction : input; }\n    pin (Y) { direction : output; function : \"!A\";\n"
      "      timing () { related_pin : \"A\";\n"
      "        cell_rise (d22) { index_1 (\"0.1, 0.2\"); index_2 (\"0.01\"); values (\"1\", \"2\"); }\n"
      "        cell_fall (d22) { values (\"1, 2\", \"3, 4\"); }\n      }\n    }\n  }\n}\n",
      "t.lib");
  auto short2 = YosysMapCheck::judgeTableShapes(lib);
  EXPECT_FALSE(short2.pass);
  EXPECT_NE(short2.reason.find("in t.lib, line 7, cell(c)/pin(Y)/timing(related_pin A)/cell_rise: index_1 and index_2 "
                               "have 2 and 1 entries, those of its lu_table_template d22 2 and 2"),
            std::string::npos)
      << short2.reason;
}

TEST(YosysMapCheck, ProofPassesOnlyWithItsSuccessLine) {
  std::string ok = "Solving problem with 140 variables and 349 clauses..\nSAT proof finished - no model found: SUCCESS!\n";
  EXPECT_TRUE(YosysMapCheck::judgeProof(exited(0), ok).pass);
  auto silent = YosysMapCheck::judgeProof(exited(0), "Solving problem with 140 variables and 349 clauses..\n");
  EXPECT_FALSE(silent.pass);
  EXPECT_EQ(silent.reason, "yosys printed no \"SAT proof finished - no model found: SUCCESS!\"");
  EXPECT_FALSE(YosysMapCheck::judgeProof(exited(1), ok).pass);
  EXPECT_FALSE(YosysMapCheck::judgeProof(exited(0), "Warning: wire y is used but has no driver.\n" + ok).pass);
  auto counter = YosysMapCheck::judgeProof(
      exited(1), "SAT proof finished - model found: FAIL!\n  \\in_a  4  4  0100\nERROR: Called with -verify and proof did fail!\n");
  EXPECT_FALSE(counter.pass);
  EXPECT_NE(counter.reason.find("sat found input values"), std::string::npos) << counter.reason;
}

TEST(YosysMapCheck, ClassUseOfTheIsolatedBus) {
  // The design's graph as the proof script writes it, written out in this test: y = a & ~s, z = b | s, n = ~c.
  auto design = AsciiAiger::parse("aag 6 4 0 3 2\n2\n4\n6\n8\n10\n13\n7\n10 2 9\n12 5 9\n"
                                  "i0 a\ni1 b\ni2 c\ni3 s\no0 y\no1 z\no2 n\n",
                                  "bus.aag");
  auto classes = CellClasses::of(wulk::liberty::readLibertyFile(kCases + "wulk_yosys_test.lib"));
  std::map<std::string, int> cells{{"sky130_fd_sc_hd__lpflow_isobufsrc_1", 1},
                                   {"sky130_fd_sc_hd__lpflow_clkinvkapwr_1", 3}};
  auto use = YosysMapCheck::classUse(classes, design, cells);
  ASSERT_EQ(use.size(), 4u);
  EXPECT_TRUE(use[0].fits.empty());   // buffer: no output is an input passed through
  EXPECT_EQ(use[0].instances, 0);
  EXPECT_EQ(use[1].fits, (std::vector<std::string>{"n"}));
  EXPECT_EQ(use[1].instances, 3);
  EXPECT_EQ(use[2].fits, (std::vector<std::string>{"y"}));
  EXPECT_EQ(use[2].instances, 1);     // either cell of the class counts
  EXPECT_EQ(use[3].fits, (std::vector<std::string>{"z"}));
  EXPECT_EQ(use[3].instances, 0);
}

TEST(YosysMapCheck, AFunctionWithItsInputsInTheOtherOrderFits) {
  // o = !a & s: the class A&!SLEEP with A on s and SLEEP on a.
  auto design = AsciiAiger::parse("aag 3 2 0 1 1\n2\n4\n6\n6 3 4\ni0 a\ni1 s\no0 o\n", "t.aag");
  auto classes = CellClasses::of(wulk::liberty::readLibertyFile(kCases + "wulk_yosys_test.lib"));
  auto use = YosysMapCheck::classUse(classes, design, {});
  EXPECT_EQ(use[2].fits, (std::vector<std::string>{"o"}));
  EXPECT_TRUE(use[3].fits.empty());
}

}  // namespace
