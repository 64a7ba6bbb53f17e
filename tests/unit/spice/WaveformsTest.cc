#include <gtest/gtest.h>

#include <string>

#include "spice/Waveforms.h"
#include "util/Error.h"

namespace {

std::string message(const std::string &text) {
  try {
    wulk::spice::Waveforms::parse(text, "w.txt");
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "";
}

TEST(Waveforms, ReadsNamedColumns) {
  auto w = wulk::spice::Waveforms::parse(
      " time v(a) v(y)\n 0.0e+00 0.0e+00 1.8e+00\n 1.0e-12 9.0e-01 1.7e+00\n", "w.txt");
  EXPECT_EQ(w.rows(), 2u);
  EXPECT_DOUBLE_EQ(w.scale()[1], 1e-12);
  EXPECT_DOUBLE_EQ(w.column("v(a)")[1], 0.9);
  EXPECT_DOUBLE_EQ(w.column("v(y)")[0], 1.8);
}

TEST(Waveforms, MissingColumnNamesFileAndColumns) {
  auto w = wulk::spice::Waveforms::parse(" time v(a)\n 0 1\n", "w.txt");
  try {
    w.column("v(b)");
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "in w.txt: no vector 'v(b)' (have: time v(a))");
  }
}

TEST(Waveforms, BadFilesAreErrors) {
  EXPECT_EQ(message(""), "in w.txt: empty waveform file");
  EXPECT_EQ(message(" 0 1 2\n"), "in w.txt, line 1: no header of vector names (the deck must set wr_vecnames)");
  EXPECT_EQ(message(" time v(a)\n"), "in w.txt: waveform file has a header but no rows");
  EXPECT_EQ(message(" time v(a)\n 0 1\n 1\n"), "in w.txt, line 3: row has 1 numbers, the header names 2 vectors");
  EXPECT_EQ(message(" time v(a)\n 0 nan\n"), "in w.txt, line 2: not a finite number 'nan' in column v(a)");
  EXPECT_EQ(message(" time v(a)\n 0 -inf\n"), "in w.txt, line 2: not a finite number '-inf' in column v(a)");
  EXPECT_EQ(message(" time v(a)\n 0 1.0x\n"), "in w.txt, line 2: '1.0x' in column v(a) is not a number");
}

}  // namespace
