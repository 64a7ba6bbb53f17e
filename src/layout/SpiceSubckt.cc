#include "layout/SpiceSubckt.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <sstream>

#include "util/Error.h"
#include "util/Process.h"

namespace wulk::layout {

namespace {

struct LogicalLine {
  std::string text;
  int line = 0;
};

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

std::vector<std::string> physicalLines(const std::string &text) {
  std::vector<std::string> out;
  std::stringstream ss(text);
  std::string l;
  while (std::getline(ss, l)) {
    if (!l.empty() && l.back() == '\r') l.pop_back();
    out.push_back(l);
  }
  return out;
}

// Joins '+' continuation cards onto the card they continue and drops '*' comment lines, keeping
// the line number of each card's first physical line for messages.
std::vector<LogicalLine> logicalLines(const std::string &text) {
  std::vector<LogicalLine> out;
  int n = 0;
  for (const auto &l : physicalLines(text)) {
    ++n;
    std::size_t first = l.find_first_not_of(" \t");
    if (first == std::string::npos) continue;
    if (l[first] == '*') continue;
    if (l[first] == '+') {
      if (!out.empty()) {
        out.back().text += " " + l.substr(first + 1);
        continue;
      }
    }
    out.push_back({l.substr(first), n});
  }
  return out;
}

std::vector<std::string> tokens(std::string s) {
  // "w = 0.5" and "w=0.5" read the same.
  std::string joined;
  for (std::size_t i = 0; i < s.size(); ++i) {
    if (s[i] == '=') {
      while (!joined.empty() && (joined.back() == ' ' || joined.back() == '\t')) joined.pop_back();
      joined += '=';
      while (i + 1 < s.size() && (s[i + 1] == ' ' || s[i + 1] == '\t')) ++i;
    } else {
      joined += s[i];
    }
  }
  std::vector<std::string> out;
  std::stringstream ss(joined);
  std::string t;
  while (ss >> t) out.push_back(t);
  return out;
}

bool isSubcktCard(const std::vector<std::string> &t, const std::string &cell) {
  return t.size() >= 2 && lower(t[0]) == ".subckt" && t[1] == cell;
}

bool isEndsCard(const std::vector<std::string> &t) { return !t.empty() && lower(t[0]) == ".ends"; }

std::string at(const std::string &path, int line) {
  return "in " + path + ", line " + std::to_string(line);
}

}  // namespace

double SpiceSubckt::number(const std::string &token, const std::string &where) {
  const char *begin = token.c_str();
  char *end = nullptr;
  double v = std::strtod(begin, &end);
  if (end == begin) throw Error(where + ": '" + token + "' is not a number");
  std::string rest = lower(std::string(end));
  double scale = 1.0;
  std::size_t used = 0;
  if (rest.rfind("meg", 0) == 0) {
    scale = 1e6;
    used = 3;
  } else if (rest.rfind("mil", 0) == 0) {
    scale = 25.4e-6;
    used = 3;
  } else if (!rest.empty()) {
    switch (rest[0]) {
      case 't': scale = 1e12; used = 1; break;
      case 'g': scale = 1e9; used = 1; break;
      case 'k': scale = 1e3; used = 1; break;
      case 'm': scale = 1e-3; used = 1; break;
      case 'u': scale = 1e-6; used = 1; break;
      case 'n': scale = 1e-9; used = 1; break;
      case 'p': scale = 1e-12; used = 1; break;
      case 'f': scale = 1e-15; used = 1; break;
      case 'a': scale = 1e-18; used = 1; break;
      default: break;
    }
  }
  // What follows the scale letter may only be a unit name (F, s, Ohm), as SPICE ignores it.
  for (std::size_t i = used; i < rest.size(); ++i)
    if (!std::isalpha(static_cast<unsigned char>(rest[i])))
      throw Error(where + ": '" + token + "' is not a number");
  return v * scale;
}

std::string SpiceSubckt::cut(const std::string &text, const std::string &path, const std::string &cell) {
  auto lines = physicalLines(text);
  int start = -1, count = 0;
  for (std::size_t i = 0; i < lines.size(); ++i) {
    if (isSubcktCard(tokens(lines[i]), cell)) {
      if (start < 0) start = static_cast<int>(i);
      ++count;
    }
  }
  if (count == 0) throw Error("in " + path + ": no .subckt " + cell);
  if (count > 1)
    throw Error("in " + path + ": .subckt " + cell + " is defined " + std::to_string(count) + " times");
  std::string out;
  for (std::size_t i = start; i < lines.size(); ++i) {
    out += lines[i] + "\n";
    if (isEndsCard(tokens(lines[i]))) return out;
  }
  throw Error(at(path, start + 1) + ": .subckt " + cell + " has no .ends");
}

SpiceSubckt SpiceSubckt::parse(const std::string &text, const std::string &path, const std::string &cell) {
  SpiceSubckt s;
  s.name = cell;
  s.path = path;
  auto lines = logicalLines(text);
  int found = 0;
  std::size_t start = 0;
  for (std::size_t i = 0; i < lines.size(); ++i) {
    if (isSubcktCard(tokens(lines[i].text), cell)) {
      if (!found) start = i;
      ++found;
    }
  }
  if (found == 0) throw Error("in " + path + ": no .subckt " + cell);
  if (found > 1)
    throw Error("in " + path + ": .subckt " + cell + " is defined " + std::to_string(found) + " times");
  s.line = lines[start].line;
  auto head = tokens(lines[start].text);
  for (std::size_t k = 2; k < head.size(); ++k) {
    if (head[k].find('=') != std::string::npos) break;
    s.ports.push_back(head[k]);
  }
  for (std::size_t i = start + 1; i < lines.size(); ++i) {
    const auto &ll = lines[i];
    auto t = tokens(ll.text);
    std::string where = at(path, ll.line) + ", inside .subckt " + cell;
    if (isEndsCard(t)) return s;
    char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(t[0][0])));
    if (kind == 'x' || kind == 'm') {
      SpiceInstance inst;
      inst.name = t[0];
      inst.line = ll.line;
      std::vector<std::string> positional;
      for (std::size_t k = 1; k < t.size(); ++k) {
        auto eq = t[k].find('=');
        if (eq == std::string::npos) {
          if (!inst.params.empty())
            throw Error(where + ": '" + t[k] + "' follows the parameters of " + inst.name);
          positional.push_back(t[k]);
        } else {
          if (eq == 0 || eq + 1 == t[k].size())
            throw Error(where + ": parameter '" + t[k] + "' of " + inst.name + " has no name or value");
          inst.params[lower(t[k].substr(0, eq))] = t[k].substr(eq + 1);
        }
      }
      std::size_t want = kind == 'm' ? 5 : 2;
      if (positional.size() < want || (kind == 'm' && positional.size() != want))
        throw Error(where + ": device " + inst.name + " has " + std::to_string(positional.size()) +
                    " nodes and model names; expected " + (kind == 'm' ? "5" : "at least 2"));
      inst.model = positional.back();
      positional.pop_back();
      inst.nodes = positional;
      s.instances.push_back(inst);
    } else if (kind == 'c') {
      if (t.size() < 4) throw Error(where + ": capacitor " + t[0] + " needs two nodes and a value");
      SpiceCapacitor c;
      c.name = t[0];
      c.node_a = t[1];
      c.node_b = t[2];
      c.farad = number(t[3], where + ", capacitor " + t[0]);
      c.line = ll.line;
      s.capacitors.push_back(c);
    } else if (kind == 'r') {
      // Magic's extresist writes "R0 a b 250.06": two nodes and the value in ohm.
      if (t.size() < 4) throw Error(where + ": resistor " + t[0] + " needs two nodes and a value");
      SpiceResistor r;
      r.name = t[0];
      r.node_a = t[1];
      r.node_b = t[2];
      r.ohm = number(t[3], where + ", resistor " + t[0]);
      r.line = ll.line;
      s.resistors.push_back(r);
    } else {
      throw Error(where + ": card '" + t[0] + "' is not read here (only X, M, R and C elements)");
    }
  }
  throw Error(at(path, s.line) + ": .subckt " + cell + " has no .ends");
}

SpiceSubckt SpiceSubckt::read(const std::string &path, const std::string &cell) {
  return parse(readFile(path), path, cell);
}

std::map<std::string, double> SpiceSubckt::capacitanceByNet() const {
  std::map<std::string, double> out;
  for (const auto &c : capacitors) {
    out[c.node_a] += c.farad;
    out[c.node_b] += c.farad;
  }
  return out;
}

double SpiceSubckt::totalCapacitance() const {
  double sum = 0.0;
  for (const auto &c : capacitors) sum += c.farad;
  return sum;
}

}  // namespace wulk::layout
