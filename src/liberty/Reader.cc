#include "liberty/Reader.h"

#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <utility>

#include "liberty/LibraryNumber.h"
#include "util/Error.h"

namespace wulk::liberty {

namespace {

bool isSimple(const ast::Node &n, const char *name) {
  return n.kind == ast::Node::Kind::simple_attribute && n.name == name;
}

bool isComplex(const ast::Node &n, const char *name) {
  return n.kind == ast::Node::Kind::complex_attribute && n.name == name;
}

bool isGroup(const ast::Node &n, const char *name) {
  return n.kind == ast::Node::Kind::group && n.name == name;
}

bool hasChild(const ast::Node &n, const char *simple_name) {
  for (const auto &c : n.children)
    if (isSimple(c, simple_name)) return true;
  return false;
}

// Keeps the comments written before a modelled item, under the item's key.
void noteComments(Extras &e, const ast::Node &n, const std::string &key) {
  if (n.comments.empty()) return;
  auto &v = e.comments[key];
  v.insert(v.end(), n.comments.begin(), n.comments.end());
}

// Keeps the comments before a group's closing brace.
void noteClosing(Extras &e, const ast::Node &n) {
  if (!n.closing_comments.empty()) e.comments["<close>"] = n.closing_comments;
}

// Keeps a node the model has no field for, with the key of the modelled item before it.
void keep(Extras &e, ast::Node &n, const std::string &after) {
  e.nodes.push_back(std::move(n));
  e.after.push_back(after);
}

bool parseDouble(const std::string &s, double &out) {
  if (s.empty()) return false;
  const char *b = s.c_str();
  char *e = nullptr;
  errno = 0;
  out = std::strtod(b, &e);
  return e == b + s.size() && errno != ERANGE;
}

}  // namespace

bool Reader::parseNumberList(const std::string &text, std::vector<double> &out, std::string &bad) {
  const char *p = text.c_str();
  const char *end = p + text.size();
  while (p < end) {
    while (p < end && (*p == ',' || std::isspace(static_cast<unsigned char>(*p)))) ++p;
    if (p >= end) break;
    const char *q = p;
    while (q < end && *q != ',' && !std::isspace(static_cast<unsigned char>(*q))) ++q;
    char *e = nullptr;
    double v = std::strtod(p, &e);
    if (e != q) {
      bad.assign(p, q);
      return false;
    }
    out.push_back(v);
    p = q;
  }
  return true;
}

std::string Reader::where() const {
  std::string s;
  for (std::size_t i = 0; i < path_.size(); ++i) s += (i ? "/" : "") + path_[i];
  return s;
}

void Reader::fail(const ast::SourceLoc &loc, const std::string &what) const {
  throw Error("in " + loc.str() + ", inside " + where() + ": " + what);
}

std::string Reader::groupName(const ast::Node &n) {
  if (n.values.size() != 1)
    fail(n.loc, "group " + n.name + " has " + std::to_string(n.values.size()) + " names, expected 1");
  return n.values[0].text;
}

std::string Reader::text(const ast::Node &n) { return n.values.at(0).text; }

double Reader::number(const ast::Value &v, const std::string &what) {
  double d = 0.0;
  if (!parseDouble(v.text, d)) fail(v.loc, what + ": expected a number, found '" + v.text + "'");
  return d;
}

double Reader::number(const ast::Node &n) { return number(n.values.at(0), n.name); }

Unit Reader::unit(const ast::Node &n, const char *base) {
  Unit u;
  std::string s;
  if (n.kind == ast::Node::Kind::complex_attribute) {
    // capacitive_load_unit (1, pf): the number and the unit are two arguments.
    if (n.values.size() != 2)
      fail(n.loc, n.name + " has " + std::to_string(n.values.size()) + " arguments, expected 2 (number, unit)");
    u.scale = number(n.values[0], n.name);
    u.suffix = n.values[1].text;
    s = n.values[0].text + ", " + n.values[1].text;
  } else {
    s = text(n);
    const char *b = s.c_str();
    char *e = nullptr;
    u.scale = std::strtod(b, &e);
    if (e == b) fail(n.loc, n.name + " \"" + s + "\": expected a number followed by a unit");
    u.suffix.assign(e);
    while (!u.suffix.empty() && u.suffix[0] == ' ') u.suffix.erase(0, 1);
  }
  std::string lower = u.suffix;
  for (auto &c : lower) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  std::size_t bl = std::strlen(base);
  bool base_ok = lower.size() >= bl && lower.compare(lower.size() - bl, bl, base) == 0;
  try {
    u.si();
  } catch (const Error &) {
    base_ok = false;
  }
  if (!base_ok) {
    static const std::pair<const char *, const char *> kExamples[] = {
        {"s", "s, as in 1ns"}, {"f", "F, as in 1pf"}, {"w", "W, as in 1nW"},
        {"v", "V, as in 1V"},  {"a", "A, as in 1mA"}, {"ohm", "ohm, as in 1kohm"}};
    std::string example;
    for (const auto &x : kExamples)
      if (std::strcmp(x.first, base) == 0) example = x.second;
    fail(n.loc, n.name + " \"" + s + "\": unknown unit '" + u.suffix + "', expected a multiple of " + example);
  }
  return u;
}

std::vector<double> Reader::list(const ast::Node &n) {
  std::vector<double> out;
  for (const auto &v : n.values) {
    std::string bad;
    if (!parseNumberList(v.text, out, bad)) fail(v.loc, n.name + ": '" + bad + "' is not a number");
  }
  return out;
}

Library Reader::read(const ast::File &file) {
  ast::File copy = file;
  return read(std::move(copy));
}

Library Reader::read(ast::File &&file) {
  ast::Node *lib = nullptr;
  for (auto &n : file.top) {
    if (!isGroup(n, "library"))
      throw Error("in " + n.loc.str() + ": expected a library group, found " + n.name);
    if (lib)
      throw Error("in " + n.loc.str() + ": a second library group (the first is on line " +
                  std::to_string(lib->loc.line) + "); one library per file");
    lib = &n;
  }
  if (!lib) throw Error("in " + file.path + ": expected a library group, found none");
  Reader r;
  Library L = r.library(*lib);
  if (!lib->comments.empty()) L.extras.comments["<header>"] = lib->comments;
  if (!file.closing_comments.empty()) L.extras.comments["<end of file>"] = file.closing_comments;
  return L;
}

template <class T, class Use, class Done>
void Reader::readGroup(ast::Node &n, const std::string &label, T &item, Use &&use, Done &&done) {
  item.loc = n.loc;
  path_.push_back(label);
  std::string last, key;
  for (auto &c : n.children) {
    key.clear();
    if (use(c, key)) {
      last = key.empty() ? c.name : key;
      noteComments(item.extras, c, last);
    } else {
      keep(item.extras, c, last);
    }
  }
  done();
  noteClosing(item.extras, n);
  path_.pop_back();
}

template <class T, class Use>
void Reader::readGroup(ast::Node &n, const std::string &label, T &item, Use &&use) {
  readGroup(n, label, item, std::forward<Use>(use), [] {});
}

bool Reader::take(const ast::Node &c, const char *name, std::optional<double> &field) {
  if (!isSimple(c, name) || field) return false;
  field = number(c);
  return true;
}

bool Reader::take(const ast::Node &c, const char *name, std::optional<std::string> &field) {
  if (!isSimple(c, name) || field) return false;
  field = text(c);
  return true;
}

bool Reader::take(const ast::Node &c, const char *name, std::string &field) {
  if (!isSimple(c, name) || !field.empty()) return false;
  field = text(c);
  return true;
}

bool Reader::takeList(const ast::Node &c, const char *name, std::vector<double> &field) {
  if (!isComplex(c, name) || !field.empty()) return false;
  field = list(c);
  return true;
}

Library Reader::library(ast::Node &n) {
  Library L;
  lib_ = &L;
  path_.push_back("library");
  L.name = groupName(n);
  path_.pop_back();
  struct Uni {
    const char *name;
    std::optional<Unit> Library::*field;
    const char *base;
  };
  static const Uni kUnits[] = {
      {"time_unit", &Library::time_unit, "s"},
      {"voltage_unit", &Library::voltage_unit, "v"},
      {"current_unit", &Library::current_unit, "a"},
      {"leakage_power_unit", &Library::leakage_power_unit, "w"},
      {"pulling_resistance_unit", &Library::pulling_resistance_unit, "ohm"},
  };
  readGroup(n, "library(" + L.name + ")", L, [&](ast::Node &c, std::string &key) {
    for (const auto &k : kLibraryNumbers)
      if (take(c, k.name, L.*k.field)) return true;
    for (const auto &k : kUnits)
      if (isSimple(c, k.name) && !(L.*k.field)) {
        L.*k.field = unit(c, k.base);
        return true;
      }
    if (take(c, "delay_model", L.delay_model) ||
        take(c, "default_operating_conditions", L.default_operating_conditions))
      return true;
    if (isComplex(c, "capacitive_load_unit") && !L.capacitive_load_unit) {
      L.capacitive_load_unit = unit(c, "f");
    } else if (isComplex(c, "voltage_map")) {
      if (c.values.size() != 2)
        fail(c.loc, "voltage_map has " + std::to_string(c.values.size()) + " arguments, expected 2 (name, voltage)");
      L.voltage_map.emplace_back(c.values[0].text, number(c.values[1], "voltage_map(" + c.values[0].text + ")"));
      key = "voltage_map(" + c.values[0].text + ")";
    } else if (isGroup(c, "operating_conditions")) {
      L.operating_conditions.push_back(operatingConditions(c));
      key = "operating_conditions(" + L.operating_conditions.back().name + ")";
    } else if (isGroup(c, "lu_table_template")) {
      L.lu_table_templates.push_back(luTableTemplate(c));
      key = "lu_table_template(" + L.lu_table_templates.back().name + ")";
    } else if (isGroup(c, "normalized_driver_waveform")) {
      L.normalized_driver_waveforms.push_back(driverWaveform(c));
      key = "normalized_driver_waveform#" + std::to_string(L.normalized_driver_waveforms.size() - 1);
    } else if (isGroup(c, "cell")) {
      L.cells.push_back(cell(c));
      key = "cell(" + L.cells.back().name + ")";
    } else {
      return false;
    }
    return true;
  });
  lib_ = nullptr;
  return L;
}

OperatingConditions Reader::operatingConditions(ast::Node &n) {
  OperatingConditions o;
  o.name = groupName(n);
  readGroup(n, "operating_conditions(" + o.name + ")", o, [&](ast::Node &c, std::string &) {
    return take(c, "process", o.process) || take(c, "temperature", o.temperature) ||
           take(c, "voltage", o.voltage) || take(c, "tree_type", o.tree_type);
  });
  return o;
}

LuTableTemplate Reader::luTableTemplate(ast::Node &n) {
  LuTableTemplate t;
  t.name = groupName(n);
  readGroup(n, "lu_table_template(" + t.name + ")", t, [&](ast::Node &c, std::string &) {
    return take(c, "variable_1", t.variable_1) || take(c, "variable_2", t.variable_2) ||
           take(c, "variable_3", t.variable_3) || takeList(c, "index_1", t.index_1) ||
           takeList(c, "index_2", t.index_2) || takeList(c, "index_3", t.index_3);
  });
  return t;
}

NormalizedDriverWaveform Reader::driverWaveform(ast::Node &n) {
  NormalizedDriverWaveform w;
  w.template_name = groupName(n);
  ast::Node tab;
  tab.kind = n.kind;
  tab.name = n.name;
  tab.values = n.values;
  tab.loc = n.loc;
  readGroup(
      n, "normalized_driver_waveform(" + w.template_name + ")", w,
      [&](ast::Node &c, std::string &key) {
        if (take(c, "driver_waveform_name", w.driver_waveform_name)) return true;
        if (!isComplex(c, "index_1") && !isComplex(c, "index_2") && !isComplex(c, "values")) return false;
        tab.children.push_back(c);
        key = "table";
        return true;
      },
      [&] {
        if (!table(tab, w.table)) fail(n.loc, "the waveform table has an index or values given twice");
      });
  return w;
}

bool Reader::table(const ast::Node &n, Table &t) {
  t = Table();
  t.loc = n.loc;
  if (n.values.size() > 1) return false;
  if (n.values.size() == 1) t.template_name = n.values[0].text;
  const ast::Node *i1 = nullptr, *i2 = nullptr, *vals = nullptr;
  for (auto &c : n.children) {
    if (isComplex(c, "index_1") && !i1) i1 = &c;
    else if (isComplex(c, "index_2") && !i2) i2 = &c;
    else if (isComplex(c, "values") && !vals) vals = &c;
    else return false;  // anything else (index_3, a second values, ...): the caller keeps the group as read
  }
  path_.push_back(n.name);
  if (!vals) fail(n.loc, "the table has no values");
  const LuTableTemplate *tpl = lib_ ? lib_->findTemplate(t.template_name) : nullptr;
  // A table may leave its index to the template it names (Liberty reference: lu_table_template).
  if (i1) t.index_1 = list(*i1);
  else if (tpl) t.index_1 = tpl->index_1;
  if (i2) t.index_2 = list(*i2);
  else if (tpl && !i1) t.index_2 = tpl->index_2;
  if (!t.index_2.empty() && t.index_1.empty()) fail(n.loc, "the table has index_2 but no index_1");

  std::size_t n1 = t.index_1.size(), n2 = t.index_2.size();
  std::vector<std::vector<double>> rows;
  for (std::size_t r = 0; r < vals->values.size(); ++r) {
    const ast::Value &v = vals->values[r];
    std::vector<double> row;
    std::string bad;
    if (!parseNumberList(v.text, row, bad)) {
      std::size_t entry = row.size() + 1;
      fail(v.loc, "values row " + std::to_string(r + 1) + ", entry " + std::to_string(entry) + ": '" + bad +
                      "' is not a number");
    }
    rows.push_back(std::move(row));
  }
  if (n2 > 0) {
    if (rows.size() != n1)
      fail(vals->loc, "values has " + std::to_string(rows.size()) + " rows, index_1 has " + std::to_string(n1));
    for (std::size_t r = 0; r < rows.size(); ++r)
      if (rows[r].size() != n2)
        fail(vals->values[r].loc, "values has " + std::to_string(rows[r].size()) + " columns in row " +
                                      std::to_string(r + 1) + ", index_2 has " + std::to_string(n2));
  }
  for (const auto &row : rows) t.values.insert(t.values.end(), row.begin(), row.end());
  if (n2 == 0) {
    std::size_t want = n1 == 0 ? 1 : n1;
    if (t.values.size() != want)
      fail(vals->loc, "values has " + std::to_string(t.values.size()) + " entries, " +
                          (n1 == 0 ? std::string("a table without index has 1") : "index_1 has " + std::to_string(n1)));
  }
  path_.pop_back();
  return true;
}

Cell Reader::cell(ast::Node &n) {
  Cell c;
  c.name = groupName(n);
  readGroup(n, "cell(" + c.name + ")", c, [&](ast::Node &ch, std::string &key) {
    if (take(ch, "area", c.area) || take(ch, "cell_leakage_power", c.cell_leakage_power)) return true;
    if (isGroup(ch, "leakage_power") && ch.values.empty()) {
      c.leakage_powers.push_back(leakagePower(ch));
      key = "leakage_power#" + std::to_string(c.leakage_powers.size() - 1);
    } else if (isGroup(ch, "pg_pin")) {
      c.pg_pins.push_back(pgPin(ch));
      key = "pg_pin(" + c.pg_pins.back().name + ")";
    } else if (isGroup(ch, "pin") && ch.values.size() == 1) {
      c.pins.push_back(pin(ch));
      key = "pin(" + c.pins.back().name + ")";
    } else {
      return false;
    }
    return true;
  });
  return c;
}

LeakagePower Reader::leakagePower(ast::Node &n) {
  LeakagePower p;
  bool has_value = false;
  readGroup(
      n, "leakage_power", p,
      [&](ast::Node &c, std::string &) {
        if (isSimple(c, "value") && !has_value) {
          p.value = number(c);
          has_value = true;
          return true;
        }
        return take(c, "when", p.when) || take(c, "related_pg_pin", p.related_pg_pin);
      },
      [&] {
        if (!has_value) fail(n.loc, "leakage_power has no value");
      });
  return p;
}

PgPin Reader::pgPin(ast::Node &n) {
  PgPin p;
  p.name = groupName(n);
  readGroup(n, "pg_pin(" + p.name + ")", p, [&](ast::Node &c, std::string &) {
    return take(c, "pg_type", p.pg_type) || take(c, "voltage_name", p.voltage_name) ||
           take(c, "related_bias_pin", p.related_bias_pin) || take(c, "physical_connection", p.physical_connection);
  });
  return p;
}

Pin Reader::pin(ast::Node &n) {
  Pin p;
  p.name = groupName(n);
  readGroup(n, "pin(" + p.name + ")", p, [&](ast::Node &c, std::string &key) {
    if (take(c, "direction", p.direction)) {
      if (*p.direction != "input" && *p.direction != "output" && *p.direction != "inout" &&
          *p.direction != "internal")
        fail(c.loc, "direction '" + *p.direction + "' is not input, output, inout or internal");
      return true;
    }
    if (isGroup(c, "timing") && c.values.empty() && hasChild(c, "related_pin")) {
      // A timing group without related_pin names no arc; it stays in extras as read.
      p.timings.push_back(timing(c));
      key = "timing#" + std::to_string(p.timings.size() - 1);
      return true;
    }
    return take(c, "function", p.function) || take(c, "related_power_pin", p.related_power_pin) ||
           take(c, "related_ground_pin", p.related_ground_pin) ||
           take(c, "power_down_function", p.power_down_function) || take(c, "capacitance", p.capacitance) ||
           take(c, "rise_capacitance", p.rise_capacitance) || take(c, "fall_capacitance", p.fall_capacitance) ||
           take(c, "max_transition", p.max_transition) || take(c, "max_capacitance", p.max_capacitance);
  });
  return p;
}

Timing Reader::timing(ast::Node &n) {
  Timing t;
  // The section path names the arc by its related_pin, which often follows the tables.
  for (const auto &c : n.children)
    if (isSimple(c, "related_pin")) {
      t.related_pin = text(c);
      break;
    }
  bool has_related = false;
  readGroup(n, "timing(related_pin " + t.related_pin + ")", t, [&](ast::Node &c, std::string &) {
    if (isSimple(c, "related_pin") && !has_related) {
      has_related = true;  // its value was read above, for the section path
      return true;
    }
    if (isSimple(c, "timing_sense") && !t.timing_sense) {
      t.timing_sense = timingSenseFromString(text(c));
      if (!t.timing_sense)
        fail(c.loc, "timing_sense '" + text(c) + "' is not positive_unate, negative_unate or non_unate");
      return true;
    }
    if (take(c, "timing_type", t.timing_type) || take(c, "when", t.when)) return true;
    if (c.kind != ast::Node::Kind::group) return false;
    std::optional<Table> *slot = c.name == "cell_rise"         ? &t.cell_rise
                                 : c.name == "cell_fall"       ? &t.cell_fall
                                 : c.name == "rise_transition" ? &t.rise_transition
                                 : c.name == "fall_transition" ? &t.fall_transition
                                                               : nullptr;
    Table tab;
    if (!slot || *slot || !table(c, tab)) return false;
    *slot = std::move(tab);
    return true;
  });
  return t;
}

}  // namespace wulk::liberty
