#include <gtest/gtest.h>

#include <string>

#include "liberty/Parser.h"
#include "liberty/Writer.h"
#include "util/Error.h"

namespace {

using wulk::liberty::Parser;
using wulk::liberty::Writer;
namespace ast = wulk::liberty::ast;
using NK = ast::Node::Kind;
using VK = ast::Value::Kind;

std::string casePath(const std::string &name) { return std::string(WULK_TESTS_DIR) + "/cases/liberty/" + name; }

std::string parseError(const std::string &path) {
  try {
    Parser::parseFile(path);
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "no error";
}

std::string textError(const std::string &text) {
  try {
    Parser::parseText(text, "mem.lib");
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "no error";
}

const ast::Node &child(const ast::Node &n, std::size_t i) { return n.children.at(i); }

TEST(Parser, SimpleComplexAndGroupStatements) {
  auto f = Parser::parseText(
      "library (x) {\n"
      "  define(def_sim_opt,library,string);\n"
      "  delay_model : table_lookup;\n"
      "  capacitive_load_unit(1.0000000000, \"pf\");\n"
      "  leakage_power () {\n"
      "    value : 1.5e-3;\n"
      "    when : \"(!KAPWR+VGND)\";\n"
      "  }\n"
      "  time_unit : 1ns;\n"
      "}\n",
      "mem.lib");
  ASSERT_EQ(f.top.size(), 1u);
  const ast::Node &lib = f.top[0];
  EXPECT_EQ(lib.kind, NK::group);
  EXPECT_EQ(lib.name, "library");
  ASSERT_EQ(lib.values.size(), 1u);
  EXPECT_EQ(lib.values[0].text, "x");
  EXPECT_EQ(lib.values[0].kind, VK::word);
  ASSERT_EQ(lib.children.size(), 5u);
  const ast::Node &def = child(lib, 0);
  EXPECT_EQ(def.kind, NK::complex_attribute);
  ASSERT_EQ(def.values.size(), 3u);
  EXPECT_EQ(def.values[2].text, "string");
  EXPECT_EQ(def.loc.line, 2);
  EXPECT_EQ(def.loc.file, "mem.lib");
  const ast::Node &dm = child(lib, 1);
  EXPECT_EQ(dm.kind, NK::simple_attribute);
  EXPECT_EQ(dm.values.at(0).kind, VK::word);
  EXPECT_EQ(dm.values.at(0).text, "table_lookup");
  const ast::Node &cl = child(lib, 2);
  ASSERT_EQ(cl.values.size(), 2u);
  EXPECT_EQ(cl.values[0].kind, VK::number);
  EXPECT_EQ(cl.values[0].text, "1.0000000000");
  EXPECT_EQ(cl.values[1].kind, VK::string);
  EXPECT_EQ(cl.values[1].text, "pf");
  const ast::Node &lp = child(lib, 3);
  EXPECT_EQ(lp.kind, NK::group);
  EXPECT_TRUE(lp.values.empty());
  EXPECT_EQ(lp.loc.line, 5);
  EXPECT_EQ(child(lp, 0).values.at(0).kind, VK::number);
  EXPECT_EQ(child(lp, 0).values.at(0).text, "1.5e-3");
  EXPECT_EQ(child(lp, 1).values.at(0).kind, VK::string);
  EXPECT_EQ(child(lp, 1).values.at(0).text, "(!KAPWR+VGND)");
  EXPECT_EQ(child(lib, 4).values.at(0).kind, VK::word);
  EXPECT_EQ(child(lib, 4).values.at(0).text, "1ns");
}

TEST(Parser, CommentsStayWithTheNextNode) {
  auto f = Parser::parseText("/* head */\nlibrary (x) {\n  /* a */ a : 1;\n  /* end */\n}\n// tail\n", "mem.lib");
  const ast::Node &lib = f.top.at(0);
  ASSERT_EQ(lib.comments.size(), 1u);
  EXPECT_EQ(lib.comments[0], "/* head */");
  EXPECT_EQ(child(lib, 0).comments.at(0), "/* a */");
  EXPECT_EQ(lib.closing_comments.at(0), "/* end */");
  EXPECT_EQ(f.closing_comments.at(0), "// tail");
}

TEST(Parser, ToleratesMissingSemicolonBeforeBrace) {
  auto f = Parser::parseFile(casePath("tolerance/semicolon_before_brace.lib"));
  const ast::Node &c1 = child(f.top.at(0), 1);
  EXPECT_EQ(c1.name, "cell");
  EXPECT_EQ(child(c1, 0).name, "area");
  EXPECT_EQ(child(c1, 0).values.at(0).text, "2.5");
  const ast::Node &pin = child(child(f.top.at(0), 2), 0);
  EXPECT_EQ(child(pin, 1).name, "capacitance");
  EXPECT_EQ(child(pin, 1).values.at(0).text, "0.001");
}

TEST(Parser, ToleratesMissingSemicolonAtLineEnd) {
  auto f = Parser::parseFile(casePath("tolerance/semicolon_at_line_end.lib"));
  const ast::Node &lib = f.top.at(0);
  ASSERT_EQ(lib.children.size(), 3u);
  EXPECT_EQ(child(lib, 0).values.at(0).text, "1ns");
  EXPECT_EQ(child(lib, 1).kind, NK::complex_attribute);
  EXPECT_EQ(child(lib, 1).values.at(1).text, "pf");
  const ast::Node &cell = child(lib, 2);
  ASSERT_EQ(cell.children.size(), 2u);
  EXPECT_EQ(child(child(cell, 1), 1).values.at(0).text, "0.001");
}

TEST(Parser, ToleratesSemicolonAfterBrace) {
  auto f = Parser::parseFile(casePath("tolerance/semicolon_after_brace.lib"));
  ASSERT_EQ(f.top.size(), 1u);
  const ast::Node &cell = child(f.top[0], 0);
  ASSERT_EQ(cell.children.size(), 2u);
  EXPECT_EQ(child(cell, 1).name, "pin");
}

TEST(Parser, CommentsBeforeAStraySemicolonAreKept) {
  auto f = Parser::parseText("library (x) {\n  g () {\n  } /* one */ ;\n  a : 1;\n  /* two */ ;\n}\n", "mem.lib");
  const ast::Node &lib = f.top.at(0);
  ASSERT_EQ(lib.children.size(), 2u);
  ASSERT_EQ(child(lib, 1).comments.size(), 1u);
  EXPECT_EQ(child(lib, 1).comments[0], "/* one */");
  ASSERT_EQ(lib.closing_comments.size(), 1u);
  EXPECT_EQ(lib.closing_comments[0], "/* two */");
}

TEST(Parser, ReadsLineComments) {
  auto f = Parser::parseFile(casePath("tolerance/line_comments.lib"));
  const ast::Node &lib = f.top.at(0);
  EXPECT_EQ(lib.comments.at(0).substr(0, 2), "//");
  ASSERT_EQ(lib.children.size(), 2u);
  EXPECT_EQ(child(lib, 1).comments.size(), 2u);
  EXPECT_EQ(child(child(lib, 1), 0).values.at(0).text, "2.5");
}

TEST(Parser, UnterminatedString) {
  std::string p = casePath("errors/unterminated_string.lib");
  EXPECT_EQ(parseError(p), "in " + p + ", line 4: expected '\"' to close the string that starts here, found end of file");
}

TEST(Parser, MissingBrace) {
  std::string p = casePath("errors/missing_brace.lib");
  EXPECT_EQ(parseError(p),
            "in " + p + ", line 9: expected '}' to close group library(e2) opened on line 1, found end of file");
}

TEST(Parser, EmptyFile) {
  std::string p = casePath("errors/empty.lib");
  EXPECT_EQ(parseError(p), "in " + p + ", line 1: expected a library group, found end of file");
}

TEST(Parser, MissingFile) {
  std::string p = casePath("errors/no_such_file.lib");
  EXPECT_EQ(parseError(p), "cannot read Liberty file " + p + ": no such file");
}

TEST(Parser, MissingValue) {
  std::string p = casePath("errors/missing_value.lib");
  EXPECT_EQ(parseError(p), "in " + p + ", line 2: expected a value for attribute time_unit, found ';'");
}

TEST(Parser, TwoValuesOnOneLine) {
  std::string p = casePath("errors/two_values.lib");
  EXPECT_EQ(parseError(p), "in " + p + ", line 3: expected ';' after attribute area, found word '3.5'");
}

TEST(Parser, UnterminatedComment) {
  std::string p = casePath("errors/unterminated_comment.lib");
  EXPECT_EQ(parseError(p), "in " + p + ", line 3: expected '*/' to close the comment that starts here, found end of file");
}

TEST(Parser, OtherSyntaxErrors) {
  EXPECT_EQ(textError("library (x) {\n  a b;\n}\n"), "in mem.lib, line 2: expected ':' or '(' after a, found word 'b'");
  EXPECT_EQ(textError("library (x) {\n  v(1 2);\n}\n"),
            "in mem.lib, line 2: expected ',' or ')' in the arguments of v, found word '2'");
  EXPECT_EQ(textError("}\n"), "in mem.lib, line 1: expected an attribute or group name, found '}'");
  EXPECT_EQ(textError("library (x) {\n  v(1, 2) x;\n}\n"), "in mem.lib, line 2: expected ';' after v(1, 2), found word 'x'");
  EXPECT_EQ(textError("/* only a comment */\n\n"), "in mem.lib, line 2: expected a library group, found end of file");
}

void expectSameNode(const ast::Node &a, const ast::Node &b, const std::string &where) {
  ASSERT_EQ(a.kind, b.kind) << where;
  ASSERT_EQ(a.name, b.name) << where;
  ASSERT_EQ(a.values.size(), b.values.size()) << where << " " << a.name;
  for (std::size_t i = 0; i < a.values.size(); ++i) {
    EXPECT_EQ(a.values[i].text, b.values[i].text) << where << " " << a.name;
    EXPECT_EQ(a.values[i].kind, b.values[i].kind) << where << " " << a.name;
  }
  EXPECT_EQ(a.comments, b.comments) << where << " " << a.name;
  EXPECT_EQ(a.closing_comments, b.closing_comments) << where << " " << a.name;
  ASSERT_EQ(a.children.size(), b.children.size()) << where << " " << a.name;
  for (std::size_t i = 0; i < a.children.size(); ++i)
    expectSameNode(a.children[i], b.children[i], where + "/" + a.name);
}

TEST(Parser, SyntaxTreeWrittenAndParsedAgainIsTheSame) {
  for (const char *name : {"small.lib", "tolerance/semicolon_before_brace.lib", "tolerance/line_comments.lib"}) {
    auto a = Parser::parseFile(casePath(name));
    auto b = Parser::parseText(Writer::write(a), "written.lib");
    ASSERT_EQ(a.top.size(), b.top.size()) << name;
    for (std::size_t i = 0; i < a.top.size(); ++i) expectSameNode(a.top[i], b.top[i], name);
    EXPECT_EQ(a.closing_comments, b.closing_comments) << name;
  }
}

}  // namespace
