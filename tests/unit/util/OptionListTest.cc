#include "util/OptionList.h"

#include <gtest/gtest.h>

#include "util/Error.h"

namespace {

using wulk::OptionList;

TEST(OptionList, KeepsEveryValueOfARepeatedOption) {
  OptionList o("x", {"--liberty", "a.lib", "--liberty", "b.lib", "--top", "t"}, {"liberty", "top", "run"});
  EXPECT_EQ(o.all("liberty"), (std::vector<std::string>{"a.lib", "b.lib"}));
  EXPECT_EQ(o.get("top"), "t");
  EXPECT_EQ(o.get("run", "d"), "d");
  EXPECT_FALSE(o.has("run"));
}

TEST(OptionList, RefusesUnknownMissingAndStray) {
  EXPECT_THROW(OptionList("x", {"--nope", "1"}, {"top"}), wulk::Error);
  EXPECT_THROW(OptionList("x", {"--top"}, {"top"}), wulk::Error);
  EXPECT_THROW(OptionList("x", {"stray"}, {"top"}), wulk::Error);
  OptionList o("x", {}, {"top"});
  try {
    o.required("top");
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "option --top is required");
  }
}

TEST(OptionList, EndsEveryErrorWithTheUsageLine) {
  auto message = [](const std::vector<std::string> &args) {
    try {
      OptionList o("x", args, {"top"}, "usage: wulk x --top T");
      o.required("top");
    } catch (const wulk::Error &e) {
      return std::string(e.what());
    }
    return std::string("no error");
  };
  EXPECT_EQ(message({"--nope", "1"}), "unknown option '--nope'; usage: wulk x --top T");
  EXPECT_EQ(message({"--top"}), "option '--top' needs a value; usage: wulk x --top T");
  EXPECT_EQ(message({"stray"}), "unexpected argument 'stray'; usage: wulk x --top T");
  EXPECT_EQ(message({}), "option --top is required; usage: wulk x --top T");
  EXPECT_EQ(message({"--top", "t"}), "no error");
}

}  // namespace

TEST(OptionList, SplitCommaListDropsEmptyItems) {
  EXPECT_EQ(wulk::splitCommaList("a,,b,"), (std::vector<std::string>{"a", "b"}));
  EXPECT_TRUE(wulk::splitCommaList("").empty());
  EXPECT_EQ(wulk::splitCommaList("one"), (std::vector<std::string>{"one"}));
}
