#include "char/BoolFunction.h"

#include <algorithm>

#include <cctype>

#include "util/Error.h"

namespace wulk::characterisation {

struct BoolFunction::Node {
  enum Kind { pin, constant, op_not, op_and, op_or, op_xor } kind = constant;
  std::string name;
  bool value = false;
  std::shared_ptr<Node> a, b;
};

namespace {

using NodeP = std::shared_ptr<BoolFunction::Node>;

class Parser {
 public:
  Parser(const std::string &s, const std::string &origin, std::vector<std::string> &pins)
      : s_(s), origin_(origin), pins_(pins) {}

  NodeP parse() {
    NodeP n = parseOr();
    skip();
    if (i_ < s_.size()) fail("unexpected '" + std::string(1, s_[i_]) + "'");
    return n;
  }

 private:
  void skip() {
    while (i_ < s_.size() && (s_[i_] == ' ' || s_[i_] == '\t')) ++i_;
  }
  [[noreturn]] void fail(const std::string &msg) {
    throw Error(origin_ + ": function \"" + s_ + "\", at character " + std::to_string(i_ + 1) + ": " + msg);
  }
  NodeP bin(BoolFunction::Node::Kind k, NodeP a, NodeP b) {
    auto n = std::make_shared<BoolFunction::Node>();
    n->kind = k;
    n->a = a;
    n->b = b;
    return n;
  }
  NodeP parseOr() {
    NodeP n = parseXor();
    for (;;) {
      skip();
      if (i_ < s_.size() && (s_[i_] == '|' || s_[i_] == '+')) {
        ++i_;
        n = bin(BoolFunction::Node::op_or, n, parseXor());
      } else {
        return n;
      }
    }
  }
  NodeP parseXor() {
    NodeP n = parseAnd();
    for (;;) {
      skip();
      if (i_ < s_.size() && s_[i_] == '^') {
        ++i_;
        n = bin(BoolFunction::Node::op_xor, n, parseAnd());
      } else {
        return n;
      }
    }
  }
  bool startsPrimary() {
    skip();
    if (i_ >= s_.size()) return false;
    char c = s_[i_];
    return c == '(' || c == '!' || c == '0' || c == '1' || std::isalpha(static_cast<unsigned char>(c)) || c == '_';
  }
  NodeP parseAnd() {
    NodeP n = parseUnary();
    for (;;) {
      skip();
      if (i_ < s_.size() && (s_[i_] == '&' || s_[i_] == '*')) {
        ++i_;
        n = bin(BoolFunction::Node::op_and, n, parseUnary());
      } else if (startsPrimary()) {
        n = bin(BoolFunction::Node::op_and, n, parseUnary());   // juxtaposition is AND in Liberty
      } else {
        return n;
      }
    }
  }
  NodeP parseUnary() {
    skip();
    NodeP n;
    if (i_ < s_.size() && s_[i_] == '!') {
      ++i_;
      n = bin(BoolFunction::Node::op_not, parseUnary(), nullptr);
    } else {
      n = parsePrimary();
    }
    skip();
    while (i_ < s_.size() && s_[i_] == '\'') {
      ++i_;
      n = bin(BoolFunction::Node::op_not, n, nullptr);
      skip();
    }
    return n;
  }
  NodeP parsePrimary() {
    skip();
    if (i_ >= s_.size()) fail("expression ends too early");
    char c = s_[i_];
    if (c == '(') {
      ++i_;
      NodeP n = parseOr();
      skip();
      if (i_ >= s_.size() || s_[i_] != ')') fail("missing ')'");
      ++i_;
      return n;
    }
    auto n = std::make_shared<BoolFunction::Node>();
    if (c == '0' || c == '1') {
      ++i_;
      n->kind = BoolFunction::Node::constant;
      n->value = c == '1';
      return n;
    }
    if (!(std::isalpha(static_cast<unsigned char>(c)) || c == '_')) fail("expected a pin name");
    std::size_t st = i_;
    while (i_ < s_.size() && (std::isalnum(static_cast<unsigned char>(s_[i_])) || s_[i_] == '_' ||
                              s_[i_] == '[' || s_[i_] == ']'))
      ++i_;
    n->kind = BoolFunction::Node::pin;
    n->name = s_.substr(st, i_ - st);
    bool known = false;
    for (const auto &p : pins_) known = known || p == n->name;
    if (!known) pins_.push_back(n->name);
    return n;
  }

  const std::string &s_;
  const std::string &origin_;
  std::vector<std::string> &pins_;
  std::size_t i_ = 0;
};

bool evalNode(const BoolFunction::Node &n, const std::map<std::string, int> &v, const std::string &text) {
  switch (n.kind) {
    case BoolFunction::Node::constant: return n.value;
    case BoolFunction::Node::pin: {
      auto it = v.find(n.name);
      if (it == v.end()) throw Error("function \"" + text + "\": no value for pin " + n.name);
      return it->second != 0;
    }
    case BoolFunction::Node::op_not: return !evalNode(*n.a, v, text);
    case BoolFunction::Node::op_and: return evalNode(*n.a, v, text) && evalNode(*n.b, v, text);
    case BoolFunction::Node::op_or: return evalNode(*n.a, v, text) || evalNode(*n.b, v, text);
    case BoolFunction::Node::op_xor: return evalNode(*n.a, v, text) != evalNode(*n.b, v, text);
  }
  return false;
}

std::vector<std::string> others(const std::string &pin, const std::vector<std::string> &inputs) {
  std::vector<std::string> o;
  for (const auto &p : inputs)
    if (p != pin) o.push_back(p);
  return o;
}

}  // namespace

BoolFunction::BoolFunction(const std::string &text, const std::string &origin) : text_(text), origin_(origin) {
  Parser p(text_, origin_, pins_);
  root_ = p.parse();
}

bool BoolFunction::eval(const std::map<std::string, int> &values) const { return evalNode(*root_, values, text_); }

std::string BoolFunction::unateness(const std::string &pin, const std::vector<std::string> &inputs) const {
  auto o = others(pin, inputs);
  bool can_rise = false, can_fall = false;
  for (unsigned m = 0; m < (1u << o.size()); ++m) {
    std::map<std::string, int> v;
    for (std::size_t k = 0; k < o.size(); ++k) v[o[k]] = (m >> k) & 1;
    v[pin] = 0;
    bool f0 = eval(v);
    v[pin] = 1;
    bool f1 = eval(v);
    if (!f0 && f1) can_rise = true;
    if (f0 && !f1) can_fall = true;
  }
  if (can_rise && !can_fall) return "positive_unate";
  if (can_fall && !can_rise) return "negative_unate";
  return "non_unate";
}

std::map<std::string, int> BoolFunction::sensitize(const std::string &pin, const std::vector<std::string> &inputs) const {
  return sensitizingStates(pin, inputs).front();
}

std::vector<std::map<std::string, int>> BoolFunction::sensitizingStates(const std::string &pin,
                                                                        const std::vector<std::string> &inputs) const {
  auto o = others(pin, inputs);
  std::vector<std::map<std::string, int>> out;
  for (unsigned m = 0; m < (1u << o.size()); ++m) {
    std::map<std::string, int> v;
    for (std::size_t k = 0; k < o.size(); ++k) v[o[k]] = (m >> k) & 1;
    v[pin] = 0;
    bool f0 = eval(v);
    v[pin] = 1;
    bool f1 = eval(v);
    if (f0 != f1) {
      v.erase(pin);
      out.push_back(v);
    }
  }
  if (out.empty()) throw Error(origin_ + ": function \"" + text_ + "\" does not depend on pin " + pin);
  return out;
}

bool sameWhen(const std::string &a, const std::string &b, const std::string &origin) {
  if (a == b) return true;
  BoolFunction fa(a, origin + ": when \"" + a + "\""), fb(b, origin + ": when \"" + b + "\"");
  std::vector<std::string> pins = fa.pins();
  for (const auto &p : fb.pins())
    if (std::find(pins.begin(), pins.end(), p) == pins.end()) pins.push_back(p);
  if (pins.size() > 16) throw Error(origin + ": when strings with more than 16 pins are not compared");
  for (unsigned m = 0; m < (1u << pins.size()); ++m) {
    std::map<std::string, int> v;
    for (std::size_t k = 0; k < pins.size(); ++k) v[pins[k]] = (m >> k) & 1;
    if (fa.eval(v) != fb.eval(v)) return false;
  }
  return true;
}

std::vector<std::string> whenPinOrder(const std::string &function, const std::vector<std::string> &inputs,
                                      const std::string &origin) {
  std::vector<std::string> out;
  const BoolFunction f(function, origin);   // pins() refers into it: it must outlive the loop
  for (const auto &p : f.pins())
    if (std::find(inputs.begin(), inputs.end(), p) != inputs.end()) out.push_back(p);
  for (const auto &p : inputs)
    if (std::find(out.begin(), out.end(), p) == out.end()) out.push_back(p);
  return out;
}

std::string sideStateString(const std::map<std::string, int> &values) {
  std::string s;
  for (const auto &[p, v] : values) s += (s.empty() ? "" : "&") + std::string(v ? "" : "!") + p;
  return s.empty() ? "(none)" : s;
}

std::string whenString(const std::vector<std::string> &pins, const std::map<std::string, int> &values) {
  std::string s;
  for (const auto &p : pins) {
    auto it = values.find(p);
    if (it == values.end()) throw Error("when string: no value for pin " + p);
    if (!s.empty()) s += "&";
    s += (it->second ? "" : "!") + p;
  }
  return s;
}

}  // namespace wulk::characterisation
