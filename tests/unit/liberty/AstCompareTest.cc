#include <gtest/gtest.h>

#include <string>

#include "liberty/AstCompare.h"
#include "liberty/Parser.h"

namespace {

using wulk::liberty::AstCompare;
using wulk::liberty::Parser;

const char *kText =
    "library (x) {\n"
    "  /* c */\n"
    "  a : 1;\n"
    "  g (\"n\") {\n"
    "    v(\"1, 2\");\n"
    "  }\n"
    "}\n";

std::string diff(const std::string &other) {
  return AstCompare::firstDifference(Parser::parseText(kText, "a.lib"), Parser::parseText(other, "b.lib"));
}

TEST(AstCompare, SameTextSameTree) {
  EXPECT_EQ(diff(kText), "");
  EXPECT_EQ(AstCompare::countNodes(Parser::parseText(kText, "a.lib")), 4u);
}

TEST(AstCompare, LayoutDoesNotMatter) {
  EXPECT_EQ(diff("library(x){\n/* c */ a:1; g(\"n\"){v(\"1, 2\")\n}}"), "");
}

TEST(AstCompare, FindsTheFirstDifference) {
  EXPECT_EQ(diff("library (x) {\n  /* c */\n  a : 1;\n  g (\"n\") {\n    v(\"1, 3\");\n  }\n}\n"),
            "/library/g/v value 1: \"1, 2\" vs \"1, 3\" (line 5 vs line 5)");
  EXPECT_EQ(diff("library (x) {\n  /* d */\n  a : 1;\n  g (\"n\") {\n    v(\"1, 2\");\n  }\n}\n"),
            "/library/a: the comments before it differ (line 3 vs line 3)");
  EXPECT_EQ(diff("library (x) {\n  /* c */\n  a (1);\n  g (\"n\") {\n    v(\"1, 2\");\n  }\n}\n"),
            "/library/a: simple attribute vs complex attribute (line 3 vs line 3)");
  EXPECT_EQ(diff("library (x) {\n  /* c */\n  a : 1;\n  g (n) {\n    v(\"1, 2\");\n  }\n}\n"),
            "/library/g value 1: \"n\" vs n (line 4 vs line 4)");
  EXPECT_EQ(diff("library (x) {\n  /* c */\n  a : 1;\n}\n"), "/library: 2 statements vs 1 (line 1 vs line 1)");
}

}  // namespace
