#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "spice/PrintedValues.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

TEST(PrintedValues, ReadsNamesInLowerCaseAndNamesFileAndLineOfABadValue) {
  auto dir = ::testing::TempDir() + "/printed_values";
  std::filesystem::create_directories(dir);
  wulk::writeFile(dir + "/ok.txt", "delay = 1.5e-11\na_rise_OUT = 8.1e-10\nnot a value line\n");
  auto v = wulk::spice::readPrinted(dir + "/ok.txt");
  EXPECT_DOUBLE_EQ(v.at("delay"), 1.5e-11);
  EXPECT_DOUBLE_EQ(v.at("a_rise_out"), 8.1e-10);
  EXPECT_EQ(v.size(), 2u);
  for (const char *bad : {"nan", "inf"}) {
    wulk::writeFile(dir + "/bad.txt", std::string("delay = 1.5e-11\ntransition = ") + bad + "\n");
    try {
      wulk::spice::readPrinted(dir + "/bad.txt");
      FAIL() << bad;
    } catch (const wulk::Error &e) {
      EXPECT_EQ(std::string(e.what()), "in " + dir + "/bad.txt, line 2: '" + bad + "' is not a finite number");
    }
  }
  wulk::writeFile(dir + "/empty.txt", "\n");
  EXPECT_THROW(wulk::spice::readPrinted(dir + "/empty.txt"), wulk::Error);
}

}  // namespace
