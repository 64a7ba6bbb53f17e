#include <gtest/gtest.h>

#include <string>

#include "check/Spec.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

std::string tmpFile(const std::string &name, const std::string &text) {
  std::string p = ::testing::TempDir() + "/" + name;
  wulk::writeFile(p, text);
  return p;
}

TEST(Spec, ReadsNumbersAndStrings) {
  auto s = wulk::Spec::load(tmpFile("s1.json", R"({"a":{"b":2.5,"c":"x","l":["p","q"]}})"));
  EXPECT_DOUBLE_EQ(s.number("a.b"), 2.5);
  EXPECT_EQ(s.string("a.c"), "x");
  EXPECT_EQ(s.strings("a.l").size(), 2u);
}

TEST(Spec, MissingKeyNamesKeyAndFile) {
  auto p = tmpFile("s2.json", R"({"a":{}})");
  auto s = wulk::Spec::load(p);
  try {
    s.number("a.missing");
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "in " + p + ": the specification has no key 'a.missing'");
  }
}

TEST(Spec, SyntaxErrorGivesLine) {
  auto p = tmpFile("s3.json", "{\n\"a\": 1,\n\"b\": ,\n}");
  try {
    wulk::Spec::load(p);
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_NE(std::string(e.what()).find("in " + p + ", line 3"), std::string::npos) << e.what();
  }
}

TEST(Spec, ProjectSpecLoads) {
  auto s = wulk::Spec::load(std::string(WULK_SOURCE_DIR) + "/spec/spec.json");
  EXPECT_EQ(s.string("corner.name"), "tt_025C_1v80");
}

}  // namespace
