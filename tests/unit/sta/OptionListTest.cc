#include "sta/OptionList.h"

#include <gtest/gtest.h>

#include "util/Error.h"

namespace {

using wulk::sta::OptionList;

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
    EXPECT_EQ(std::string(e.what()), "wulk x: option --top is required");
  }
}

}  // namespace
