#include "liberty/Parser.h"

#include <cerrno>
#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "util/Error.h"

namespace wulk::liberty {

namespace {

using Kind = Token::Kind;

// A bare word is a number when strtod reads all of it ("1.5e-3", "-0.2", "+1"); "1ns" is a word.
bool isNumber(const std::string &s) {
  if (s.empty()) return false;
  char c = s[0];
  if (!(c == '-' || c == '+' || c == '.' || (c >= '0' && c <= '9'))) return false;
  const char *b = s.c_str();
  char *e = nullptr;
  errno = 0;
  std::strtod(b, &e);
  return e == b + s.size();
}

std::string header(const ast::Node &n) {
  std::string s = n.name + "(";
  for (std::size_t i = 0; i < n.values.size(); ++i) s += (i ? ", " : "") + n.values[i].text;
  return s + ")";
}

// Comments seen before a skipped ';' go with the next token.
void carryComments(std::vector<std::string> &pending, Token &t) {
  if (pending.empty()) return;
  t.comments.insert(t.comments.begin(), pending.begin(), pending.end());
  pending.clear();
}

}  // namespace

Parser::Parser(std::string_view text, const std::string &path) : lex_(text, path), path_(path) {}

ast::File Parser::parseFile(const std::string &path) {
  if (!std::filesystem::is_regular_file(path))
    throw Error("cannot read Liberty file " + path + ": no such file");
  // One read into a string of the file's size: the kit's Liberty files are 11 to 72 MB.
  std::ifstream in(path, std::ios::binary | std::ios::ate);
  if (!in) throw Error("cannot read Liberty file " + path);
  std::string text(static_cast<std::size_t>(in.tellg()), '\0');
  in.seekg(0);
  if (!in.read(text.data(), static_cast<std::streamsize>(text.size())))
    throw Error("cannot read Liberty file " + path + ": read error");
  return parseText(text, path);
}

ast::File Parser::parseText(std::string_view text, const std::string &path) {
  Parser p(text, path);
  return p.parse();
}

void Parser::fail(int line, const std::string &expected, const Token &found) const {
  throw Error("in " + path_ + ", line " + std::to_string(line) + ": expected " + expected + ", found " +
              found.describe());
}

ast::File Parser::parse() {
  ast::File f;
  f.path = path_;
  std::vector<std::string> pending;
  while (true) {
    Token t = lex_.next();
    carryComments(pending, t);
    if (t.kind == Kind::end) {
      f.closing_comments = std::move(t.comments);
      break;
    }
    // Tolerance: a stray ';' after a closing '}' ("};"), as in hand-edited libraries.
    // Only its comments are kept (test file tolerance/semicolon_after_brace.lib).
    if (t.kind == Kind::semicolon) {
      pending = std::move(t.comments);
      continue;
    }
    f.top.push_back(statement(std::move(t)));
  }
  if (f.top.empty()) {
    Token end;
    fail(lex_.line(), "a library group", end);
  }
  return f;
}

ast::Value Parser::value(Token t) {
  ast::Value v;
  v.loc = {path_, t.line};
  if (t.kind == Kind::string) {
    v.kind = ast::Value::Kind::string;
  } else if (t.kind == Kind::word) {
    v.kind = isNumber(t.text) ? ast::Value::Kind::number : ast::Value::Kind::word;
  } else {
    fail(t.line, "a value", t);
  }
  v.text = std::move(t.text);
  return v;
}

void Parser::endOfStatement(const ast::Node &node) {
  const Token &t = lex_.peek();
  if (t.kind == Kind::semicolon) {
    lex_.next();
    return;
  }
  // Tolerance: no ';' before the '}' that closes the group, as in hand-edited libraries
  // (test file tolerance/semicolon_before_brace.lib).
  if (t.kind == Kind::rbrace) return;
  // Tolerance: no ';' at the end of the line, as in the vendor libraries that Yosys's test file
  // tests/liberty/semicolmissing.lib stands for; the next statement starts on a later line, so
  // nothing is ambiguous (test file tolerance/semicolon_at_line_end.lib).
  if (t.first_on_line && t.kind != Kind::end) return;
  fail(t.kind == Kind::end ? lex_.line() : t.line, "';' after " + (node.kind == ast::Node::Kind::simple_attribute ? "attribute " + node.name : header(node)), t);
}

ast::Node Parser::statement(Token name) {
  if (name.kind != Kind::word) fail(name.line, "an attribute or group name", name);
  ast::Node n;
  n.loc = {path_, name.line};
  n.comments = std::move(name.comments);
  n.name = std::move(name.text);
  Token t = lex_.next();
  if (t.kind == Kind::colon) {
    n.kind = ast::Node::Kind::simple_attribute;
    Token v = lex_.next();
    if (v.kind != Kind::string && v.kind != Kind::word)
      fail(v.kind == Kind::end ? lex_.line() : v.line, "a value for attribute " + n.name, v);
    n.values.push_back(value(std::move(v)));
    endOfStatement(n);
    return n;
  }
  if (t.kind != Kind::lparen)
    fail(t.kind == Kind::end ? lex_.line() : t.line, "':' or '(' after " + n.name, t);
  Token a = lex_.next();
  if (a.kind != Kind::rparen) {
    while (true) {
      if (a.kind != Kind::string && a.kind != Kind::word)
        fail(a.kind == Kind::end ? lex_.line() : a.line, "a value in the arguments of " + n.name, a);
      n.values.push_back(value(std::move(a)));
      Token sep = lex_.next();
      if (sep.kind == Kind::rparen) break;
      if (sep.kind != Kind::comma)
        fail(sep.kind == Kind::end ? lex_.line() : sep.line, "',' or ')' in the arguments of " + n.name, sep);
      a = lex_.next();
    }
  }
  if (lex_.peek().kind == Kind::lbrace) {
    lex_.next();
    n.kind = ast::Node::Kind::group;
    groupBody(n);
    return n;
  }
  n.kind = ast::Node::Kind::complex_attribute;
  endOfStatement(n);
  return n;
}

void Parser::groupBody(ast::Node &group) {
  std::vector<std::string> pending;
  while (true) {
    Token t = lex_.next();
    carryComments(pending, t);
    if (t.kind == Kind::rbrace) {
      group.closing_comments = std::move(t.comments);
      return;
    }
    if (t.kind == Kind::end)
      fail(lex_.line(), "'}' to close group " + header(group) + " opened on line " + std::to_string(group.loc.line), t);
    if (t.kind == Kind::semicolon) {  // the "};" tolerance of parse(), inside groups
      pending = std::move(t.comments);
      continue;
    }
    group.children.push_back(statement(std::move(t)));
  }
}

}  // namespace wulk::liberty
