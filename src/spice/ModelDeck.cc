#include "spice/ModelDeck.h"

#include <algorithm>
#include <cctype>
#include <deque>
#include <filesystem>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <unordered_map>

#include "util/Error.h"
#include "util/Process.h"

namespace wulk::spice {

namespace {

namespace fs = std::filesystem;

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

std::string trim(const std::string &s) {
  std::size_t b = s.find_first_not_of(" \t\r\n");
  if (b == std::string::npos) return "";
  std::size_t e = s.find_last_not_of(" \t\r\n");
  return s.substr(b, e - b + 1);
}

std::string at(const std::string &path, int line) { return "in " + path + ", line " + std::to_string(line); }

bool isDigit(char c) { return c >= '0' && c <= '9'; }
bool isIdentStart(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool isIdentChar(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

// A comment inside a line: ';' anywhere, '$' at the start or after white space (ngspice's rules).
// The kit's r+c files end parameter lines with "; Units: ...".
std::string stripInlineComment(const std::string &l) {
  for (std::size_t i = 0; i < l.size(); ++i) {
    if (l[i] == ';') return l.substr(0, i);
    if (l[i] == '$' && (i == 0 || l[i - 1] == ' ' || l[i - 1] == '\t')) return l.substr(0, i);
  }
  return l;
}

// One SPICE statement line: '+' continuation lines joined, comments removed. `first` and `last` are
// the file's line numbers it spans (comment lines between its parts included).
struct Card {
  std::string text;
  int first = 0, last = 0;
};

// A file as read: its lines unchanged (statements are copied from them) and its cards.
struct SourceFile {
  std::string path;
  std::vector<std::string> lines;
  std::vector<Card> cards;
};

std::unique_ptr<SourceFile> readSource(const std::string &path) {
  auto f = std::make_unique<SourceFile>();
  f->path = path;
  std::istringstream in(readFile(path));
  std::string raw;
  int n = 0;
  while (std::getline(in, raw)) {
    ++n;
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    f->lines.push_back(raw);
    std::string l = trim(raw);
    // A '*' line is a comment wherever it stands, also between the parts of a continued statement
    // (the kit's model cards carry "* Process Parameters" between their '+' lines).
    if (l.empty() || l[0] == '*') continue;
    l = trim(stripInlineComment(l));
    if (l.empty()) continue;
    if (l[0] == '+') {
      if (f->cards.empty()) throw Error(at(path, n) + ": continuation line '+' with no statement before it");
      f->cards.back().text += " " + l.substr(1);
      f->cards.back().last = n;
      continue;
    }
    f->cards.push_back({l, n, n});
  }
  return f;
}

// The words of a card. White space separates them except inside {...}, (...) and '...'; "a = b",
// "a= b" and "a =b" become the one word "a=b".
std::vector<std::string> words(const std::string &text) {
  std::vector<std::string> raw;
  std::string cur;
  int depth = 0;
  bool quote = false;
  for (char c : text) {
    if (quote) {
      cur += c;
      if (c == '\'') quote = false;
      continue;
    }
    if (c == '\'') quote = true;
    if (c == '{' || c == '(') ++depth;
    if ((c == '}' || c == ')') && depth > 0) --depth;
    if (depth == 0 && !quote && (c == ' ' || c == '\t')) {
      if (!cur.empty()) raw.push_back(cur);
      cur.clear();
      continue;
    }
    cur += c;
  }
  if (!cur.empty()) raw.push_back(cur);
  std::vector<std::string> w;
  for (const auto &t : raw) {
    if (!w.empty() && (t.front() == '=' || w.back().back() == '='))
      w.back() += t;
    else
      w.push_back(t);
  }
  return w;
}

bool isNumberWord(const std::string &w) {
  if (w.empty()) return false;
  if (isDigit(w[0])) return true;
  return (w[0] == '+' || w[0] == '-' || w[0] == '.') && w.size() > 1 && isDigit(w[1]);
}

bool isExpressionWord(const std::string &w) { return !w.empty() && (w[0] == '{' || w[0] == '\''); }

std::string unquote(const std::string &w) {
  if (w.size() >= 2 && (w.front() == '"' || w.front() == '\'') && w.back() == w.front())
    return w.substr(1, w.size() - 2);
  return w;
}

// The model or subcircuit that an element card instantiates, "" for an element that names none.
// X, M, D, Q, J, S, W: the last word before the first name=value (or "params:") that is neither a
// number nor an expression (a bipolar's or diode's bare area factor follows its model). R, C, L:
// the fourth word when it is a name, not a value (Magic's "C0 A Y 0.1f" names none).
std::string deviceOf(const std::vector<std::string> &w, const std::string &where) {
  char c = static_cast<char>(std::tolower(static_cast<unsigned char>(w[0][0])));
  switch (c) {
    case 'x': case 'm': case 'd': case 'q': case 'j': case 's': case 'w': {
      std::size_t k = 1;
      while (k < w.size() && w[k].find('=') == std::string::npos && lower(w[k]) != "params:") ++k;
      for (std::size_t j = k; j-- > 1;)
        if (!isNumberWord(w[j]) && !isExpressionWord(w[j])) {
          if (j == 1 && c != 'x') break;  // only a subcircuit may have no nodes
          return w[j];
        }
      throw Error(where + ": element '" + w[0] + "' names no model or subcircuit");
    }
    case 'r': case 'c': case 'l':
      if (w.size() >= 4 && isIdentStart(w[3][0]) && w[3].find('=') == std::string::npos) return w[3];
      return "";
    case 'v': case 'i': case 'e': case 'f': case 'g': case 'h': case 'b': case 'k': case 't':
      return "";
    default:
      throw Error(where + ": element '" + w[0] + "' is of a kind the model deck does not read");
  }
}

// Every name in `text` that may be a parameter or function: identifiers outside numbers (the 'e' of
// 4.1e-09 and the 'u' of 520000u are not names). Lower case; SPICE names ignore case.
void identifiers(const std::string &t, std::set<std::string> &out) {
  std::size_t i = 0, n = t.size();
  while (i < n) {
    char c = t[i];
    if (isDigit(c) || (c == '.' && i + 1 < n && isDigit(t[i + 1]))) {
      while (i < n && (isDigit(t[i]) || t[i] == '.')) ++i;
      if (i + 1 < n && (t[i] == 'e' || t[i] == 'E') &&
          (isDigit(t[i + 1]) || ((t[i + 1] == '+' || t[i + 1] == '-') && i + 2 < n && isDigit(t[i + 2])))) {
        i += 2;
        while (i < n && isDigit(t[i])) ++i;
      }
      while (i < n && isIdentChar(t[i])) ++i;  // scale suffix and unit letters
      continue;
    }
    if (isIdentStart(c)) {
      std::size_t b = i;
      while (i < n && isIdentChar(t[i])) ++i;
      out.insert(lower(t.substr(b, i - b)));
      continue;
    }
    ++i;
  }
}

// The names a `.param` statement defines: each identifier before an '=' that stands outside
// braces, parentheses and quotes and is not part of ==, <=, >= or !=.
std::vector<std::string> paramNames(const std::string &text) {
  std::vector<std::string> names;
  int depth = 0;
  bool quote = false;
  for (std::size_t i = 0; i < text.size(); ++i) {
    char c = text[i];
    if (quote) {
      if (c == '\'') quote = false;
      continue;
    }
    if (c == '\'') quote = true;
    else if (c == '{' || c == '(') ++depth;
    else if ((c == '}' || c == ')') && depth > 0) --depth;
    else if (c == '=' && depth == 0) {
      char prev = i > 0 ? text[i - 1] : ' ';
      char next = i + 1 < text.size() ? text[i + 1] : ' ';
      if (next == '=' || prev == '=' || prev == '<' || prev == '>' || prev == '!') continue;
      std::size_t e = i;
      while (e > 0 && (text[e - 1] == ' ' || text[e - 1] == '\t')) --e;
      std::size_t b = e;
      while (b > 0 && isIdentChar(text[b - 1])) --b;
      if (b < e && isIdentStart(text[b])) names.push_back(lower(text.substr(b, e - b)));
    }
  }
  return names;
}

// "name.3" -> "name": ngspice picks among binned models NAME.0, NAME.1, ... for a reference to NAME.
std::string binBase(const std::string &model) {
  std::size_t dot = model.rfind('.');
  if (dot == std::string::npos || dot == 0 || dot + 1 == model.size()) return "";
  for (std::size_t i = dot + 1; i < model.size(); ++i)
    if (!isDigit(model[i])) return "";
  return model.substr(0, dot);
}

fs::path resolve(const std::string &including_file, const std::string &name) {
  fs::path p(name);
  if (p.is_relative()) p = fs::path(including_file).parent_path() / p;
  return p.lexically_normal();
}

enum class Kind { Include, LibCall, Subckt, Model, Param, Func, Option, Keep, Element };

// One statement of the section as the kit reaches it: a card, or a .subckt with everything up to
// its .ends. Include and LibCall statements lead to the node of the file (or section) they load.
struct Stmt {
  Kind kind = Kind::Keep;
  const SourceFile *file = nullptr;
  std::size_t first_card = 0, last_card = 0;
  std::vector<std::string> defines;  // lower case
  int child = -1;
  std::string target;                // Include, LibCall: the absolute path
  std::string target_section;        // LibCall
  bool needed = false;
  int firstLine() const { return file->cards[first_card].first; }
  int lastLine() const { return file->cards[last_card].last; }
};

// One file, or one section of a file, as loaded by the kit's section, with its statements in order.
// A leaf loads nothing further; the deck loads a needed leaf whole and copies statements of others.
struct Node {
  const SourceFile *file = nullptr;
  std::string section;  // "" for a whole file
  std::vector<int> stmts;
  bool leaf = true;
};

// Finds `.lib <section>` ... `.endl` among a file's cards. Returns false when absent; throws for a
// section without its `.endl`. `names` collects the file's sections for messages.
bool findSection(const SourceFile &f, const std::string &section, std::size_t &begin, std::size_t &end,
                 std::string &spelt, std::vector<std::string> *names = nullptr) {
  bool found = false;
  for (std::size_t i = 0; i < f.cards.size(); ++i) {
    auto w = words(f.cards[i].text);
    if (lower(w[0]) != ".lib" || w.size() != 2) continue;
    if (names) names->push_back(w[1]);
    if (found || lower(w[1]) != lower(section)) continue;
    std::size_t j = i + 1;
    while (j < f.cards.size() && lower(words(f.cards[j].text)[0]) != ".endl") ++j;
    if (j == f.cards.size())
      throw Error(at(f.path, f.cards[i].first) + ": section '" + w[1] + "' has no .endl");
    begin = i + 1;
    end = j;
    spelt = w[1];
    found = true;
  }
  return found;
}

// The kit's section as a tree of nodes, with every statement it reaches.
class SectionTree {
 public:
  SectionTree(const std::string &lib_file, const std::string &section) {
    const SourceFile &top = source(lib_file);
    std::size_t b = 0, e = 0;
    std::vector<std::string> names;
    if (!findSection(top, section, b, e, section_spelt, &names)) {
      std::string list;
      for (const auto &n : names) list += (list.empty() ? "" : ", ") + n;
      throw Error("section '" + section + "' not found in " + lib_file +
                  (list.empty() ? " (it has no .lib sections)" : " (its sections: " + list + ")"));
    }
    std::vector<std::string> stack{lib_file + " " + lower(section)};
    addNode(top, b, e, section, stack);
  }

  std::vector<Stmt> stmts;
  std::vector<Node> nodes;  // nodes[0] is the section itself
  std::string section_spelt;

 private:
  const SourceFile &source(const std::string &path) {
    auto it = files_.find(path);
    if (it == files_.end()) it = files_.emplace(path, readSource(path)).first;
    return *it->second;
  }

  int addNode(const SourceFile &f, std::size_t begin, std::size_t end, const std::string &section,
              std::vector<std::string> &stack) {
    int id = static_cast<int>(nodes.size());
    nodes.push_back(Node{&f, section, {}, true});
    for (std::size_t i = begin; i < end; ++i) {
      const Card &c = f.cards[i];
      std::string where = at(f.path, c.first);
      auto w = words(c.text);
      std::string k = lower(w[0]);
      Stmt s;
      s.file = &f;
      s.first_card = s.last_card = i;
      if (k == ".include" || k == ".inc" || k == ".lib") {
        bool lib = k == ".lib";
        if (!lib && w.size() != 2) throw Error(where + ": expected '" + w[0] + " FILE'");
        if (lib && w.size() != 3)
          throw Error(where + ": a '.lib' line inside a section must be '.lib FILE SECTION'");
        s.kind = lib ? Kind::LibCall : Kind::Include;
        s.target = resolve(f.path, unquote(w[1])).string();
        if (!fs::is_regular_file(s.target))
          throw Error(where + ": " + (lib ? "library" : "included") + " file '" + s.target + "' not found");
        std::string key = s.target + " " + (lib ? lower(w[2]) : std::string());
        if (std::find(stack.begin(), stack.end(), key) != stack.end())
          throw Error(where + ": '" + s.target + "' is loaded again inside itself");
        const SourceFile &g = source(s.target);
        std::size_t b = 0, e = g.cards.size();
        if (lib) {
          s.target_section = w[2];
          std::string spelt;
          if (!findSection(g, w[2], b, e, spelt))
            throw Error(where + ": section '" + w[2] + "' not found in " + s.target);
        }
        stack.push_back(key);
        s.child = addNode(g, b, e, s.target_section, stack);
        stack.pop_back();
        nodes[id].leaf = false;
      } else if (k == ".endl") {
        throw Error(where + ": '.endl' outside the section being read");
      } else if (k == ".subckt") {
        if (w.size() < 2) throw Error(where + ": .subckt without a name");
        int depth = 1;
        std::size_t j = i + 1;
        for (; j < end; ++j) {
          std::string kj = lower(words(f.cards[j].text)[0]);
          if (kj == ".subckt") ++depth;
          if (kj == ".ends" && --depth == 0) break;
        }
        if (j == end) throw Error(where + ": .subckt " + w[1] + " has no .ends");
        s.kind = Kind::Subckt;
        s.defines = {lower(w[1])};
        s.last_card = j;
        i = j;
      } else if (k == ".ends") {
        throw Error(where + ": .ends without a .subckt");
      } else if (k == ".model") {
        if (w.size() < 2) throw Error(where + ": .model without a name");
        s.kind = Kind::Model;
        s.defines = {lower(w[1])};
      } else if (k == ".param") {
        s.kind = Kind::Param;
        s.defines = paramNames(c.text.substr(w[0].size()));
        if (s.defines.empty()) throw Error(where + ": .param that defines no name");
      } else if (k == ".func") {
        std::string rest = trim(c.text.substr(w[0].size()));
        std::size_t e = 0;
        while (e < rest.size() && isIdentChar(rest[e])) ++e;
        if (e == 0) throw Error(where + ": .func without a name");
        s.kind = Kind::Func;
        s.defines = {lower(rest.substr(0, e))};
      } else if (k == ".option" || k == ".options" || k == ".opt") {
        s.kind = Kind::Option;
      } else if (k == ".global" || k == ".temp") {
        s.kind = Kind::Keep;
      } else if (k[0] == '.') {
        throw Error(where + ": '" + w[0] + "' is not read by the model deck");
      } else {
        deviceOf(w, where);  // rejects element kinds it does not read
        s.kind = Kind::Element;
      }
      stmts.push_back(std::move(s));
      nodes[id].stmts.push_back(static_cast<int>(stmts.size()) - 1);
    }
    return id;
  }

  std::map<std::string, std::unique_ptr<SourceFile>> files_;
};

// A device the netlists instantiate and the first place they do.
struct DeviceUse {
  std::string name, file;
  int line = 0;
};

// The devices that the netlists instantiate and do not define themselves (a netlist's own .subckt,
// e.g. the cell in Magic's output, is no kit device), each once (first spelling), in order of use.
std::vector<DeviceUse> netlistDevices(const std::vector<std::string> &netlists) {
  std::set<std::string> defined;
  std::vector<DeviceUse> uses;
  for (const auto &path : netlists) {
    auto f = readSource(path);
    for (const auto &c : f->cards) {
      std::string where = at(path, c.first);
      auto w = words(c.text);
      std::string k = lower(w[0]);
      if (k == ".subckt" || k == ".model") {
        if (w.size() < 2) throw Error(where + ": " + w[0] + " without a name");
        defined.insert(lower(w[1]));
        if (!binBase(w[1]).empty()) defined.insert(lower(binBase(w[1])));
      } else if (k == ".include" || k == ".inc" || k == ".lib") {
        throw Error(where + ": the netlist loads another file; give that file as a netlist of its own");
      } else if (k == ".ends" || k == ".end" || k == ".param" || k == ".global" || k == ".option" ||
                 k == ".options" || k == ".opt" || k == ".temp") {
        continue;
      } else if (k[0] == '.') {
        throw Error(where + ": '" + w[0] + "' is not read in a netlist by the model deck");
      } else {
        std::string d = deviceOf(w, where);
        if (!d.empty()) uses.push_back({d, path, c.first});
      }
    }
  }
  std::vector<DeviceUse> out;
  std::set<std::string> seen;
  for (const auto &u : uses) {
    std::string l = lower(u.name);
    if (defined.count(l) || !seen.insert(l).second) continue;
    out.push_back(u);
  }
  return out;
}

// Marks what the deck needs: statements, then whole leaves, until nothing more is needed.
class Closure {
 public:
  Closure(SectionTree &t, std::string lib_file, std::string section)
      : t_(t), lib_file_(std::move(lib_file)), section_(std::move(section)) {
    for (std::size_t i = 0; i < t_.stmts.size(); ++i) {
      const Stmt &s = t_.stmts[i];
      int id = static_cast<int>(i);
      for (const auto &d : s.defines) {
        if (s.kind == Kind::Subckt || s.kind == Kind::Model) devices_[d].push_back(id);
        if (s.kind == Kind::Model && !binBase(d).empty()) devices_[binBase(d)].push_back(id);
        if (s.kind == Kind::Param || s.kind == Kind::Func) params_[d].push_back(id);
      }
    }
  }

  // Needs every definition of `device` (a name the kit defines twice is loaded twice, as in the kit);
  // false when the section defines none.
  bool needDevice(const std::string &device) {
    auto it = devices_.find(lower(device));
    if (it == devices_.end()) return false;
    for (int d : it->second) need(d);
    return true;
  }

  void needAllOf(Kind k) {
    for (std::size_t i = 0; i < t_.stmts.size(); ++i)
      if (t_.stmts[i].kind == k) need(static_cast<int>(i));
  }

  // Follows references until no statement is added, then takes needed leaves whole (their other
  // statements' references too), until neither adds anything.
  void run() {
    for (;;) {
      drain();
      bool more = false;
      for (const auto &n : t_.nodes) {
        if (!n.leaf) continue;
        bool any = std::any_of(n.stmts.begin(), n.stmts.end(), [&](int s) { return t_.stmts[s].needed; });
        if (!any) continue;
        for (int s : n.stmts)
          if (!t_.stmts[s].needed) {
            need(s);
            more = true;
          }
      }
      if (!more) return;
    }
  }

 private:
  void need(int id) {
    if (t_.stmts[id].needed) return;
    t_.stmts[id].needed = true;
    queue_.push_back(id);
  }

  void drain() {
    while (!queue_.empty()) {
      int id = queue_.front();
      queue_.pop_front();
      const Stmt &s = t_.stmts[id];
      std::set<std::string> names;
      for (std::size_t c = s.first_card; c <= s.last_card; ++c) identifiers(s.file->cards[c].text, names);
      for (const auto &n : names) {
        auto it = params_.find(n);
        if (it != params_.end())
          for (int d : it->second) need(d);
      }
      // A name that is no device but a parameter is a value ("R1 a b rval"), found above.
      for (const auto &[device, line] : deviceRefs(s))
        if (!needDevice(device) && !params_.count(lower(device)))
          throw Error(at(s.file->path, line) + ": device '" + device + "' is not defined in section '" + section_ +
                      "' of " + lib_file_);
    }
  }

  // The devices a statement instantiates that it does not define itself: an element's model or
  // subcircuit; a subcircuit's elements' ones, less its own (local) models and subcircuits.
  std::vector<std::pair<std::string, int>> deviceRefs(const Stmt &s) const {
    std::vector<std::pair<std::string, int>> refs;
    if (s.kind != Kind::Subckt && s.kind != Kind::Element) return refs;
    std::set<std::string> local;
    for (std::size_t c = s.first_card; c <= s.last_card; ++c) {
      const Card &card = s.file->cards[c];
      auto w = words(card.text);
      std::string k = lower(w[0]);
      if (k[0] == '.') {
        if ((k == ".model" || k == ".subckt") && w.size() > 1 && c != s.first_card) {
          local.insert(lower(w[1]));
          if (!binBase(w[1]).empty()) local.insert(lower(binBase(w[1])));
        }
        continue;
      }
      std::string d = deviceOf(w, at(s.file->path, card.first));
      if (!d.empty()) refs.push_back({d, card.first});
    }
    std::vector<std::pair<std::string, int>> out;
    for (const auto &r : refs)
      if (!local.count(lower(r.first))) out.push_back(r);
    return out;
  }

  SectionTree &t_;
  std::string lib_file_, section_;
  std::unordered_map<std::string, std::vector<int>> devices_, params_;
  std::deque<int> queue_;
};

// Writes the needed part of a node in the kit's order: a needed leaf as one .include (or .lib)
// line, a needed statement of any other file copied with its source named.
class Emitter {
 public:
  explicit Emitter(const SectionTree &t) : t_(t) {}

  void emit(int node_id) {
    const Node &n = t_.nodes[node_id];
    for (int sid : n.stmts) {
      const Stmt &s = t_.stmts[sid];
      if (s.kind == Kind::Include || s.kind == Kind::LibCall) {
        const Node &child = t_.nodes[s.child];
        if (!child.leaf) {
          emit(s.child);
          continue;
        }
        bool any = std::any_of(child.stmts.begin(), child.stmts.end(), [&](int c) { return t_.stmts[c].needed; });
        if (!any) continue;
        out << "* " << s.file->path << ", line " << s.firstLine() << "\n";
        if (s.kind == Kind::Include) {
          out << ".include \"" << s.target << "\"\n";
          included.push_back(s.target);
        } else {
          out << ".lib \"" << s.target << "\" " << s.target_section << "\n";
          included.push_back(s.target + " " + s.target_section);
        }
        used.insert(s.target);
        continue;
      }
      if (!s.needed) continue;
      out << "* " << s.file->path << ", line " << s.firstLine() << "\n";
      for (int l = s.firstLine(); l <= s.lastLine(); ++l) out << s.file->lines[l - 1] << "\n";
      used.insert(s.file->path);
      if (copied_.insert(s.file->path).second) copied_from.push_back(s.file->path);
    }
  }

  std::ostringstream out;
  std::vector<std::string> included, copied_from;
  std::set<std::string> used;

 private:
  const SectionTree &t_;
  std::set<std::string> copied_;
};

}  // namespace

ModelDeck ModelDeck::write(const ModelDeckRequest &r) {
  std::string lib = fs::absolute(r.lib_file).lexically_normal().string();
  if (r.netlists.empty()) throw Error("model deck for section '" + r.section + "' of " + lib + ": no netlists given");
  if (!fs::is_regular_file(lib)) throw Error("model library file '" + lib + "' not found");
  auto uses = netlistDevices(r.netlists);
  SectionTree tree(lib, r.section);
  Closure closure(tree, lib, r.section);
  ModelDeck d;
  for (const auto &u : uses) {
    if (!closure.needDevice(u.name))
      throw Error("device '" + u.name + "' (in " + u.file + ", line " + std::to_string(u.line) +
                  ") is not defined in section '" + r.section + "' of " + lib);
    d.devices.push_back(u.name);
  }
  // Every option and global statement of the section holds for every circuit that loads it
  // (e.g. a `.option scale` that the netlists' sizes are written in).
  closure.needAllOf(Kind::Option);
  closure.needAllOf(Kind::Keep);
  closure.needAllOf(Kind::Element);
  closure.run();

  Emitter e(tree);
  e.emit(0);
  std::sort(d.devices.begin(), d.devices.end(),
            [](const std::string &a, const std::string &b) { return lower(a) < lower(b); });
  d.path = fs::absolute(r.out_path).lexically_normal().string();
  d.section = tree.section_spelt;
  d.files_included = e.included;
  d.files_copied_from = e.copied_from;
  std::set<std::string> listed;
  for (std::size_t i = 1; i < tree.nodes.size(); ++i) {  // nodes[0] is the section itself, not a file it loads
    const std::string &p = tree.nodes[i].file->path;
    if (!e.used.count(p) && listed.insert(p).second) d.files_left_out.push_back(p);
  }

  std::ostringstream text;
  text << "* Model deck: section " << d.section << " of " << lib << ", only what these netlists use:\n";
  for (const auto &n : r.netlists) text << "*   " << n << "\n";
  text << "* Devices:";
  for (const auto &v : d.devices) text << " " << v;
  text << "\n* Written by Wulk (spice::ModelDeck). Each part names the kit file and line it stands at.\n";
  text << ".lib " << d.section << "\n" << e.out.str() << ".endl " << d.section << "\n";
  writeFile(d.path, text.str());
  return d;
}

}  // namespace wulk::spice
