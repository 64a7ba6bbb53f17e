#include <gtest/gtest.h>

#include <map>
#include <string>

#include "layout/CdlCell.h"
#include "layout/DeviceCorrespondence.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using wulk::layout::CdlCell;
using wulk::layout::DeviceCorrespondence;
using wulk::layout::SpiceSubckt;

const std::string kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

std::string fixture(const std::string &name) { return std::string(WULK_TESTS_DIR) + "/fixtures/layout/" + name; }

// A CDL cell of the inverter's structure, written for this test in the kit CDL's form: one nfet and
// one pfet of m=2 (names and stress values are the test's own).
SpiceSubckt cdlSpice() {
  return CdlCell::toSpice(SpiceSubckt::parse(
      ".SUBCKT " + kInv + " A KAPWR VGND VNB VPB VPWR Y\n"
      "MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 sa=0.3 sb=0.4 sd=0.5\n"
      "MMP1 Y A KAPWR VPB pfet_01v8_hvt m=2 w=0.84 l=0.15 sa=0.3 sb=0.4 sd=0.5\n.ENDS\n",
      "t.cdl", kInv));
}

std::string resolveError(const SpiceSubckt &x, const std::map<std::string, std::string> &answers) {
  try {
    DeviceCorrespondence::resolve(x, cdlSpice(), answers);
  } catch (const wulk::Error &e) {
    std::string m = e.what();
    auto at = m.find("clkinv.lvs.spice");
    return at == std::string::npos ? m : m.substr(at);
  }
  return "no error";
}

TEST(DeviceCorrespondence, NetgenNames) {
  wulk::layout::SpiceInstance d;
  d.name = "X0";
  d.model = "sky130_fd_pr__nfet_01v8";
  EXPECT_EQ(DeviceCorrespondence::netgenName(d), "sky130_fd_pr__nfet_01v8:0");
  d.name = "XMMN1";
  EXPECT_EQ(DeviceCorrespondence::netgenName(d), "sky130_fd_pr__nfet_01v8:MMN1");
}

// Netgen's own output for the inverter (tests/fixtures/layout/cdl_match_clkinv.stdout): X2 merged into X0.
TEST(DeviceCorrespondence, ReadsNetgensAnswersAndResolvesTheMergedDevice) {
  std::string path = fixture("cdl_match_clkinv.stdout");
  auto answers = DeviceCorrespondence::readMatches(wulk::readFile(path), path);
  EXPECT_EQ(answers, (std::map<std::string, std::string>{
                         {"sky130_fd_pr__pfet_01v8_hvt:0", "sky130_fd_pr__pfet_01v8_hvt:MMIP0/1"},
                         {"sky130_fd_pr__nfet_01v8:1", "sky130_fd_pr__nfet_01v8:MMIN0/1"}}));
  auto x = SpiceSubckt::read(fixture("clkinv.lvs.spice"), kInv);
  std::map<std::string, std::string> mine{{"sky130_fd_pr__pfet_01v8_hvt:0", "sky130_fd_pr__pfet_01v8_hvt:MMP1/1"},
                                          {"sky130_fd_pr__nfet_01v8:1", "sky130_fd_pr__nfet_01v8:MMN1/1"}};
  std::map<std::string, std::string> via;
  auto m = DeviceCorrespondence::resolve(x, cdlSpice(), mine, &via);
  EXPECT_EQ(m, (std::map<std::string, std::string>{{"X0", "MMP1"}, {"X1", "MMN1"}, {"X2", "MMP1"}}));
  EXPECT_EQ(via.at("X2"), "parallel to X0");
  EXPECT_EQ(via.at("X1"), "netgen");
}

TEST(DeviceCorrespondence, ADeviceWithNoCdlDeviceIsAnError) {
  auto x = SpiceSubckt::read(fixture("clkinv.lvs.spice"), kInv);
  // Only the nfet matched: the pfets have no device, and X2 is parallel to no matched device.
  EXPECT_EQ(resolveError(x, {{"sky130_fd_pr__nfet_01v8:1", "sky130_fd_pr__nfet_01v8:MMN1/1"}}),
            "clkinv.lvs.spice, line 4, device X0 has no device in t.cdl: Netgen gives it no match and it is "
            "parallel to no matched device");
  EXPECT_EQ(resolveError(x, {{"sky130_fd_pr__pfet_01v8_hvt:0", "sky130_fd_pr__pfet_01v8_hvt:MMP7/1"},
                             {"sky130_fd_pr__nfet_01v8:1", "sky130_fd_pr__nfet_01v8:MMN1/1"}}),
            "clkinv.lvs.spice, line 4, device X0: Netgen matched it to 'sky130_fd_pr__pfet_01v8_hvt:MMP7/1', which "
            "is no device of t.cdl");
  EXPECT_EQ(resolveError(x, {{"sky130_fd_pr__pfet_01v8_hvt:0", "sky130_fd_pr__nfet_01v8:MMN1/1"},
                             {"sky130_fd_pr__nfet_01v8:1", "sky130_fd_pr__nfet_01v8:MMN1/1"}}),
            "clkinv.lvs.spice, line 4, device X0 (sky130_fd_pr__pfet_01v8_hvt): Netgen matched it to "
            "'sky130_fd_pr__nfet_01v8:MMN1/1', a device of another model");
}

TEST(DeviceCorrespondence, AScriptThatDidNotFinishIsAnError) {
  EXPECT_THROW(DeviceCorrespondence::readMatches("WULK_MATCH a b\n", "o.txt"), wulk::Error);
  try {
    DeviceCorrespondence::readMatches("x\nWULK_ERROR no such cell\n", "o.txt");
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "in o.txt, line 2: netgen: no such cell");
  }
}

}  // namespace
