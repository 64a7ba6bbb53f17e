#include "sta/SpefWriter.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include <unistd.h>

#include "sta/StaReadCheck.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using namespace wulk::sta;

const std::string kCases = std::string(WULK_TESTS_DIR) + "/cases/sta/";
const char *kBuf = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";
const char *kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

std::vector<RcNet> twoNets() {
  RcNet pi = RcNet::ladder("n1", {"u1", "X", kBuf, 'O'}, {"u2", "A", kInv, 'I'}, 120.0, 0.004, 1);
  RcNet ladder = RcNet::ladder("out", {"u2", "Y", kInv, 'O'}, {"out", "", "", 'O'}, 300.0, 0.006, 3);
  return {pi, ladder};
}

std::string scratch(const std::string &name) {
  auto d = std::filesystem::temp_directory_path() / ("wulk_spef_test_" + name + "_" + std::to_string(getpid()));
  std::filesystem::remove_all(d);
  std::filesystem::create_directories(d);
  return d.string();
}

TEST(RcNet, LadderSplitsCapacitanceHalfAtEachEnd) {
  auto n = RcNet::ladder("n", {"a", "X", "c", 'O'}, {"b", "A", "c", 'I'}, 300.0, 0.006, 3);
  ASSERT_EQ(n.res_ohm.size(), 3u);
  ASSERT_EQ(n.cap_pf.size(), 4u);
  EXPECT_NEAR(n.cap_pf.front(), 0.001, 1e-15);
  EXPECT_NEAR(n.cap_pf[1], 0.002, 1e-15);
  EXPECT_NEAR(n.totalCap(), 0.006, 1e-15);
  EXPECT_NEAR(n.totalRes(), 300.0, 1e-12);
  EXPECT_THROW(RcNet::ladder("n", {}, {}, 300.0, 0.006, 0), wulk::Error);
}

TEST(SpefWriter, HeaderUnitsAndSections) {
  std::string s = SpefWriter::write("top", {{"in", 'I'}, {"out", 'O'}}, twoNets());
  for (const char *want : {"*SPEF \"IEEE 1481-1998\"", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM",
                           "*NAME_MAP\n*1 n1\n*2 out\n", "*PORTS\nin I\nout O\n", "*D_NET *1 0.004\n",
                           "*I u1:X O *D sky130_fd_sc_hd__lpflow_clkbufkapwr_1", "*P out O",
                           "1 u1:X u2:A 120\n", "1 u2:Y *2:1 100\n", "3 *2:2 out 100\n", "*END"})
    EXPECT_NE(s.find(want), std::string::npos) << "missing: " << want << "\nin:\n" << s;
}

TEST(SpefWriter, RefusesBadNets) {
  auto nets = twoNets();
  nets[0].cap_pf.pop_back();
  EXPECT_THROW(SpefWriter::write("top", {}, nets), wulk::Error);
  nets = twoNets();
  nets[1].name = "n1";
  EXPECT_THROW(SpefWriter::write("top", {}, nets), wulk::Error);
  nets = twoNets();
  nets[0].res_ohm[0] = -1.0;
  EXPECT_THROW(SpefWriter::write("top", {}, nets), wulk::Error);
}

// Write, then read back in OpenSTA through gate a with the netlist the nets belong to.
TEST(SpefWriter, OpenStaReadsItBackWithoutAWord) {
  std::string dir = scratch("readback");
  wulk::writeFile(dir + "/top.spef", SpefWriter::write("top", {{"in", 'I'}, {"out", 'O'}}, twoNets()));
  StaReadInputs in;
  in.liberty = {kCases + "wulk_sta_test.lib"};
  in.verilog = kCases + "two_stage.v";
  in.top = "top";
  in.spef = dir + "/top.spef";
  auto v = StaReadCheck::run(in, dir + "/run");
  EXPECT_TRUE(v.pass) << v.reason;
}

// The must-fail side: a net naming an instance the netlist lacks makes OpenSTA warn.
TEST(SpefWriter, ReadBackFailsOnAnUnknownInstance) {
  std::string dir = scratch("unknown");
  auto nets = twoNets();
  nets[0].load.instance = "u9";
  wulk::writeFile(dir + "/top.spef", SpefWriter::write("top", {{"in", 'I'}, {"out", 'O'}}, nets));
  StaReadInputs in;
  in.liberty = {kCases + "wulk_sta_test.lib"};
  in.verilog = kCases + "two_stage.v";
  in.top = "top";
  in.spef = dir + "/top.spef";
  auto v = StaReadCheck::run(in, dir + "/run");
  EXPECT_FALSE(v.pass);
  EXPECT_NE(v.reason.find("Warning"), std::string::npos) << v.reason;
}

}  // namespace
