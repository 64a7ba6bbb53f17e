#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "layout/CellExtractor.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

std::string tmpFile(const std::string &name, const std::string &text) {
  std::string p = ::testing::TempDir() + "/" + name;
  wulk::writeFile(p, text);
  return p;
}

TEST(CellExtractor, AreaFileWritesAndReadsBack) {
  wulk::layout::ExtractResult r;
  r.width_um = 1.38;
  r.height_um = 2.72;
  r.area_um2 = r.width_um * r.height_um;
  r.mag_path = "/k/cell.mag";
  std::string text = wulk::layout::areaFileText(r);
  EXPECT_EQ(text, "area_um2 3.7536\nwidth_um 1.38\nheight_um 2.72\nsource FIXED_BBOX of /k/cell.mag\n");
  double a = wulk::layout::readCellArea(tmpFile("cell.area", text));
  EXPECT_LE(std::fabs(a - 3.7536), 1e-12) << "area read back " << a << ", written 3.7536";
}

TEST(CellExtractor, AreaFileErrorsNameFileAndLine) {
  auto p = tmpFile("bad.area", "width_um 1\narea_um2 big\n");
  try {
    wulk::layout::readCellArea(p);
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "in " + p + ", line 2: 'big' is not a number");
  }
  auto q = tmpFile("none.area", "width_um 1\n");
  try {
    wulk::layout::readCellArea(q);
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "in " + q + ": no area_um2");
  }
  auto z = tmpFile("zero.area", "area_um2 0\n");
  EXPECT_THROW(wulk::layout::readCellArea(z), wulk::Error);
}

}  // namespace
