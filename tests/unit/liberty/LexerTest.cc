#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "liberty/Lexer.h"
#include "util/Error.h"

namespace {

using wulk::liberty::Lexer;
using wulk::liberty::Token;
using Kind = Token::Kind;

std::vector<Token> all(const std::string &text) {
  Lexer lex(text, "mem.lib");
  std::vector<Token> out;
  while (true) {
    Token t = lex.next();
    bool end = t.kind == Kind::end;
    out.push_back(std::move(t));
    if (end) break;
  }
  return out;
}

std::string errorOf(const std::string &text) {
  try {
    all(text);
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "no error";
}

TEST(Lexer, KindsTextsAndLines) {
  auto t = all("a : \"x y\" ;\nb(1.5e-3, -2) {\n}\n");
  std::vector<Kind> kinds = {Kind::word,  Kind::colon,  Kind::string, Kind::semicolon, Kind::word,
                             Kind::lparen, Kind::word,  Kind::comma,  Kind::word,      Kind::rparen,
                             Kind::lbrace, Kind::rbrace, Kind::end};
  ASSERT_EQ(t.size(), kinds.size());
  for (std::size_t i = 0; i < kinds.size(); ++i) EXPECT_EQ(t[i].kind, kinds[i]) << "token " << i;
  EXPECT_EQ(t[2].text, "x y");
  EXPECT_EQ(t[6].text, "1.5e-3");
  EXPECT_EQ(t[8].text, "-2");
  EXPECT_EQ(t[0].line, 1);
  EXPECT_EQ(t[4].line, 2);
  EXPECT_EQ(t[11].line, 3);
  EXPECT_TRUE(t[4].first_on_line);
  EXPECT_FALSE(t[5].first_on_line);
}

TEST(Lexer, ContinuationBetweenTokensAndInsideStrings) {
  auto t = all("values(\"1, 2\", \\\n  \"3, \\\n4\");\nx");
  ASSERT_GE(t.size(), 7u);
  EXPECT_EQ(t[2].text, "1, 2");
  EXPECT_EQ(t[4].kind, Kind::string);
  EXPECT_EQ(t[4].text, "3, 4");
  EXPECT_EQ(t[4].line, 2);
  EXPECT_EQ(t[7].text, "x");
  EXPECT_EQ(t[7].line, 4);
}

TEST(Lexer, CommentsAreKeptAndCountLines) {
  auto t = all("/* one\ntwo */ a // three\n b");
  EXPECT_EQ(t[0].text, "a");
  EXPECT_EQ(t[0].line, 2);
  ASSERT_EQ(t[0].comments.size(), 1u);
  EXPECT_EQ(t[0].comments[0], "/* one\ntwo */");
  EXPECT_EQ(t[1].text, "b");
  EXPECT_EQ(t[1].line, 3);
  ASSERT_EQ(t[1].comments.size(), 1u);
  EXPECT_EQ(t[1].comments[0], "// three");
}

TEST(Lexer, EscapedQuoteStaysInTheString) {
  auto t = all("s : \"a\\\"b\";");
  EXPECT_EQ(t[2].kind, Kind::string);
  EXPECT_EQ(t[2].text, "a\\\"b");
}

TEST(Lexer, ExpressionsAreOneWord) {
  auto t = all("f : !A&B|C' ;");
  EXPECT_EQ(t[2].kind, Kind::word);
  EXPECT_EQ(t[2].text, "!A&B|C'");
}

TEST(Lexer, UnterminatedStringNamesItsLine) {
  EXPECT_EQ(errorOf("a : 1;\nb : \"open\n\n"),
            "in mem.lib, line 2: expected '\"' to close the string that starts here, found end of file");
}

TEST(Lexer, UnterminatedCommentNamesItsLine) {
  EXPECT_EQ(errorOf("a : 1;\n\n/* open\n"),
            "in mem.lib, line 3: expected '*/' to close the comment that starts here, found end of file");
}

TEST(Lexer, WindowsLineEnds) {
  auto t = all("a : 1;\r\nvalues(\"1, 2\", \\\r\n  \"3\");\r\nb : 2;\r\n");
  EXPECT_EQ(t[4].text, "values");
  EXPECT_EQ(t[4].line, 2);
  EXPECT_EQ(t[8].text, "3");
  EXPECT_EQ(t[8].line, 3);
  EXPECT_EQ(t[11].text, "b");
  EXPECT_EQ(t[11].line, 4);
  EXPECT_TRUE(t[11].first_on_line);
}

TEST(Lexer, CommentMarkersInsideStringsAreText) {
  auto t = all("s : \"a//b /* c */\";// tail\n");
  EXPECT_EQ(t[2].text, "a//b /* c */");
  EXPECT_EQ(t[3].kind, Kind::semicolon);
  ASSERT_EQ(t[4].comments.size(), 1u);
  EXPECT_EQ(t[4].comments[0], "// tail");
}

}  // namespace
