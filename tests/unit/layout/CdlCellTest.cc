#include <gtest/gtest.h>

#include <string>

#include "layout/CdlCell.h"
#include "layout/SpiceSubcktWriter.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using wulk::layout::CdlCell;
using wulk::layout::SpiceSubckt;

// A CDL cell written for this test in the kit CDL's form (names and values are the test's own).
const std::string kCdl =
    "* test CDL\n.SUBCKT tinv A Y VGND VNB VPB VPWR\n*.PININFO A:I Y:O\n"
    "MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.5 l=0.15 mult=1 sa=0.3\n+ sb=0.4 sd=0.5 topography=normal area=0.1 perim=1.2\n"
    "MMP1 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.15 mult=1 sa=0.3 sb=0.4 sd=0.5 topography=normal area=0.1 perim=1.2\n"
    ".ENDS tinv\n";

std::string tmpFile(const std::string &name, const std::string &text) {
  std::string p = ::testing::TempDir() + "/" + name;
  wulk::writeFile(p, text);
  return p;
}

std::string errorOf(const std::string &text) {
  try {
    CdlCell::toSpice(CdlCell::read(tmpFile("e.cdl", text), "tinv"));
  } catch (const wulk::Error &e) {
    std::string m = e.what();
    auto at = m.find("e.cdl");
    return at == std::string::npos ? m : m.substr(at);
  }
  return "no error";
}

TEST(CdlCell, WritesTheKitSpiceForm) {
  auto cdl = CdlCell::read(tmpFile("t.cdl", kCdl), "tinv");
  ASSERT_EQ(cdl.instances.size(), 2u);
  EXPECT_EQ(cdl.instances[0].model, "nfet_01v8");
  auto s = CdlCell::toSpice(cdl);
  EXPECT_EQ(wulk::layout::SpiceSubcktWriter::text(s),
            ".subckt tinv A Y VGND VNB VPB VPWR\n"
            "XMMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 m=1 sa=0.3 sb=0.4 sd=0.5 w=0.5\n"
            "XMMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 m=2 sa=0.3 sb=0.4 sd=0.5 w=1.0\n"
            ".ends\n");
  EXPECT_EQ(CdlCell::spiceModel("sky130_fd_pr__nfet_01v8"), "sky130_fd_pr__nfet_01v8");
}

TEST(CdlCell, ErrorsNameFileLineAndDevice) {
  std::string head = ".SUBCKT tinv A Y\n";
  EXPECT_EQ(errorOf(head + "MMN1 Y A 0 0 nfet_01v8 w=0.5 l=0.15 mult=2\n.ENDS\n"),
            "e.cdl, line 2, device MMN1: mult=2 is not read (only mult=1)");
  EXPECT_EQ(errorOf(head + "MMN1 Y A 0 0 nfet_01v8 w=0.5 l=0.15 topography=bent\n.ENDS\n"),
            "e.cdl, line 2, device MMN1: topography=bent is not read (only normal)");
  EXPECT_EQ(errorOf(head + "MMN1 Y A 0 0 nfet_01v8 w=0.5 l=0.15 delvto=0.1\n.ENDS\n"),
            "e.cdl, line 2, device MMN1: parameter delvto=0.1 is not read");
  EXPECT_EQ(errorOf(head + "XN1 Y A 0 0 nfet_01v8 w=0.5 l=0.15\n.ENDS\n"),
            "e.cdl, line 2, device XN1: a CDL cell is read with M elements only");
  EXPECT_EQ(errorOf(head + "MMN1 Y A 0 0 nfet_01v8 w=0.5\n.ENDS\n"), "e.cdl, line 2, device MMN1: no w or l parameter");
}

}  // namespace
