#include "liberty/AstCompare.h"

namespace wulk::liberty {

namespace {

const char *kindName(ast::Node::Kind k) {
  switch (k) {
    case ast::Node::Kind::simple_attribute: return "simple attribute";
    case ast::Node::Kind::complex_attribute: return "complex attribute";
    case ast::Node::Kind::group: return "group";
  }
  return "?";
}

// A value as written: strings in quotes, numbers and words bare.
std::string shown(const ast::Value &v) { return v.kind == ast::Value::Kind::string ? "\"" + v.text + "\"" : v.text; }

std::string lines(const ast::Node &a, const ast::Node &b) {
  return " (line " + std::to_string(a.loc.line) + " vs line " + std::to_string(b.loc.line) + ")";
}

std::string sameNode(const ast::Node &a, const ast::Node &b, const std::string &path) {
  std::string here = path + "/" + a.name;
  if (a.name != b.name) return path + ": " + a.name + " vs " + b.name + lines(a, b);
  if (a.kind != b.kind) return here + ": " + kindName(a.kind) + " vs " + kindName(b.kind) + lines(a, b);
  if (a.values.size() != b.values.size())
    return here + ": " + std::to_string(a.values.size()) + " values vs " + std::to_string(b.values.size()) + lines(a, b);
  for (std::size_t i = 0; i < a.values.size(); ++i) {
    const ast::Value &x = a.values[i], &y = b.values[i];
    if (x.text != y.text || x.kind != y.kind)
      return here + " value " + std::to_string(i + 1) + ": " + shown(x) + " vs " + shown(y) + lines(a, b);
  }
  if (a.comments != b.comments) return here + ": the comments before it differ" + lines(a, b);
  if (a.closing_comments != b.closing_comments) return here + ": the comments before its '}' differ" + lines(a, b);
  if (a.children.size() != b.children.size())
    return here + ": " + std::to_string(a.children.size()) + " statements vs " + std::to_string(b.children.size()) +
           lines(a, b);
  for (std::size_t i = 0; i < a.children.size(); ++i) {
    std::string d = sameNode(a.children[i], b.children[i], here);
    if (!d.empty()) return d;
  }
  return "";
}

std::size_t count(const ast::Node &n) {
  std::size_t c = 1;
  for (const auto &x : n.children) c += count(x);
  return c;
}

}  // namespace

std::string AstCompare::firstDifference(const ast::File &a, const ast::File &b) {
  if (a.top.size() != b.top.size())
    return std::to_string(a.top.size()) + " top-level statements vs " + std::to_string(b.top.size());
  for (std::size_t i = 0; i < a.top.size(); ++i) {
    std::string d = sameNode(a.top[i], b.top[i], "");
    if (!d.empty()) return d;
  }
  if (a.closing_comments != b.closing_comments) return "the comments at the end of the file differ";
  return "";
}

std::size_t AstCompare::countNodes(const ast::File &f) {
  std::size_t c = 0;
  for (const auto &n : f.top) c += count(n);
  return c;
}

}  // namespace wulk::liberty
