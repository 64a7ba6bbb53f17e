#include "sta/AsciiAiger.h"

#include <algorithm>
#include <cctype>
#include <sstream>

#include "util/Error.h"
#include "util/Process.h"

namespace wulk::sta {

namespace {

// The numbers of one line, all of them; false when a word is not an unsigned number.
bool numbers(const std::string &line, std::vector<unsigned long> &out) {
  std::istringstream in(line);
  std::string w;
  out.clear();
  while (in >> w) {
    if (w.empty() || !std::all_of(w.begin(), w.end(), [](unsigned char c) { return std::isdigit(c); })) return false;
    try {
      out.push_back(std::stoul(w));
    } catch (const std::exception &) {
      return false;
    }
  }
  return true;
}

}  // namespace

AsciiAiger AsciiAiger::read(const std::string &path) { return parse(readFile(path), path); }

AsciiAiger AsciiAiger::parse(const std::string &text, const std::string &path) {
  AsciiAiger g;
  g.path_ = path;
  std::istringstream in(text);
  std::string line;
  int n = 0;
  auto fail = [&](const std::string &msg) -> Error {
    return Error("in " + path + ", line " + std::to_string(n) + ": " + msg);
  };
  auto next = [&](const std::string &what) {
    if (!std::getline(in, line)) {
      n += 1;
      throw fail("the file ends before " + what);
    }
    ++n;
  };
  next("its header");
  std::vector<unsigned long> h;
  std::istringstream head(line);
  std::string magic;
  head >> magic;
  std::string rest;
  std::getline(head, rest);
  if (magic != "aag" || !numbers(rest, h) || h.size() < 5)
    throw fail("not an ASCII AIGER header (\"aag M I L O A\"): " + line);
  // AIGER 1.9 adds counts of bad states, invariant constraints, justice and fairness properties;
  // a graph of ports only has none.
  for (std::size_t k = 5; k < h.size(); ++k)
    if (h[k] != 0) throw fail("the header counts properties (B C J F) that a design's ports do not make: " + line);
  unsigned long max_var = h[0], ni = h[1], nl = h[2], no = h[3], na = h[4];
  if (nl != 0)
    throw fail(std::to_string(nl) + " latch(es): the design holds state, and gate b's proof and cell-class check "
               "take combinational designs only");
  if (ni + na > max_var) throw fail("M=" + std::to_string(max_var) + " is less than I+A: " + line);
  g.vars_.assign(max_var + 1, Var{});
  std::vector<bool> defined(max_var + 1, false);
  defined[0] = true;
  auto literal = [&](unsigned long lit) {
    if (lit / 2 > max_var) throw fail("literal " + std::to_string(lit) + " is past M=" + std::to_string(max_var));
    return static_cast<unsigned>(lit);
  };
  std::vector<unsigned long> v;
  for (unsigned long k = 0; k < ni; ++k) {
    next("input " + std::to_string(k));
    if (!numbers(line, v) || v.size() != 1 || v[0] < 2 || v[0] % 2) throw fail("not an input literal: " + line);
    unsigned var = literal(v[0]) / 2;
    if (defined[var]) throw fail("variable " + std::to_string(var) + " defined twice");
    defined[var] = true;
    g.vars_[var].kind = Var::Kind::input;
    g.vars_[var].input = k;
    g.input_names_.push_back("i" + std::to_string(k));
  }
  // Lines of the outputs and gates, for messages about what they read: that is known only when
  // every gate has been read.
  std::vector<std::pair<unsigned, int>> reads;   // literal read, line
  for (unsigned long k = 0; k < no; ++k) {
    next("output " + std::to_string(k));
    if (!numbers(line, v) || v.size() != 1) throw fail("not an output literal: " + line);
    g.output_literals_.push_back(literal(v[0]));
    g.output_names_.push_back("o" + std::to_string(k));
    reads.push_back({g.output_literals_.back(), n});
  }
  for (unsigned long k = 0; k < na; ++k) {
    next("and gate " + std::to_string(k));
    if (!numbers(line, v) || v.size() != 3 || v[0] < 2 || v[0] % 2)
      throw fail("not an and gate (lhs rhs0 rhs1): " + line);
    unsigned var = literal(v[0]) / 2;
    if (defined[var]) throw fail("variable " + std::to_string(var) + " defined twice");
    defined[var] = true;
    g.vars_[var].kind = Var::Kind::gate;
    g.vars_[var].a = literal(v[1]);
    g.vars_[var].b = literal(v[2]);
    reads.push_back({g.vars_[var].a, n});
    reads.push_back({g.vars_[var].b, n});
  }
  for (const auto &[lit, at] : reads)
    if (!defined[lit / 2])
      throw Error("in " + path + ", line " + std::to_string(at) + ": literal " + std::to_string(lit) +
                  " names a variable that is neither an input nor an and gate");
  // Symbol table ("i0 name", "o3 name") up to the comment section ("c").
  while (std::getline(in, line)) {
    ++n;
    if (line == "c") break;
    std::size_t sp = line.find(' ');
    char kind = line.empty() ? '\0' : line[0];
    std::vector<unsigned long> pos;
    if (sp == std::string::npos || (kind != 'i' && kind != 'o') || !numbers(line.substr(1, sp - 1), pos) ||
        pos.size() != 1)
      throw fail("not a symbol line (\"i<k> name\" or \"o<k> name\"): " + line);
    auto &names = kind == 'i' ? g.input_names_ : g.output_names_;
    if (pos[0] >= names.size())
      throw fail("symbol for " + std::string(1, kind) + std::to_string(pos[0]) + ", which the file lacks");
    names[pos[0]] = line.substr(sp + 1);
  }
  // A gate reading itself through other gates would make the graph cyclic; AIGER forbids it, and
  // eval() would not end.
  std::vector<int> state(g.vars_.size(), 0);
  std::vector<std::pair<unsigned, int>> stack;
  for (unsigned root = 0; root < g.vars_.size(); ++root) {
    if (state[root]) continue;
    stack.push_back({root, 0});
    while (!stack.empty()) {
      auto &[var, step] = stack.back();
      const Var &x = g.vars_[var];
      if (step == 0) state[var] = 1;
      if (x.kind == Var::Kind::gate && step < 2) {
        unsigned child = (step == 0 ? x.a : x.b) / 2;
        ++step;
        if (state[child] == 1)
          throw Error("in " + path + ": the and gates form a cycle through variable " + std::to_string(child));
        if (state[child] == 0) stack.push_back({child, 0});
        continue;
      }
      state[var] = 2;
      stack.pop_back();
    }
  }
  return g;
}

bool AsciiAiger::eval(unsigned literal, const std::vector<int> &input_values, std::vector<signed char> &memo) const {
  unsigned var = literal / 2;
  if (memo[var] < 0) {
    const Var &x = vars_[var];
    bool value = false;
    if (x.kind == Var::Kind::input) value = input_values[x.input] != 0;
    if (x.kind == Var::Kind::gate) value = eval(x.a, input_values, memo) && eval(x.b, input_values, memo);
    memo[var] = value ? 1 : 0;
  }
  return (memo[var] != 0) != (literal & 1);
}

void AsciiAiger::support(unsigned var, std::vector<bool> &seen, std::vector<std::size_t> &inputs) const {
  if (seen[var]) return;
  seen[var] = true;
  const Var &x = vars_[var];
  if (x.kind == Var::Kind::input) inputs.push_back(x.input);
  if (x.kind == Var::Kind::gate) {
    support(x.a / 2, seen, inputs);
    support(x.b / 2, seen, inputs);
  }
}

std::optional<OutputFunction> AsciiAiger::function(std::size_t o, int max_inputs) const {
  if (o >= output_literals_.size())
    throw Error("in " + path_ + ": no output " + std::to_string(o) + " (the file has " +
                std::to_string(output_literals_.size()) + ")");
  std::vector<bool> seen(vars_.size(), false);
  std::vector<std::size_t> reach;
  support(output_literals_[o] / 2, seen, reach);
  std::sort(reach.begin(), reach.end());
  if (static_cast<int>(reach.size()) > max_inputs) return std::nullopt;
  auto table = [&](const std::vector<std::size_t> &over) {
    TruthTable t;
    t.inputs = static_cast<int>(over.size());
    t.bits.resize(std::size_t{1} << over.size());
    std::vector<int> values(input_names_.size(), 0);
    for (std::size_t row = 0; row < t.bits.size(); ++row) {
      for (std::size_t k = 0; k < over.size(); ++k) values[over[k]] = (row >> k) & 1;
      std::vector<signed char> memo(vars_.size(), -1);
      t.bits[row] = eval(output_literals_[o], values, memo);
    }
    return t;
  };
  TruthTable full = table(reach);
  // Keep only the inputs the value depends on; the others are held at 0 in the final table, where
  // they change nothing.
  std::vector<std::size_t> used;
  for (std::size_t k = 0; k < reach.size(); ++k)
    if (full.dependsOn(static_cast<int>(k))) used.push_back(reach[k]);
  OutputFunction f;
  f.output = output_names_[o];
  for (std::size_t k : used) f.support.push_back(input_names_[k]);
  f.table = used.size() == reach.size() ? full : table(used);
  return f;
}

}  // namespace wulk::sta
