#include "liberty/Writer.h"

#include <charconv>
#include <cmath>
#include <functional>

#include "liberty/LibraryNumber.h"
#include "util/Error.h"

namespace wulk::liberty {

namespace {

void indent(std::string &out, int level) { out.append(static_cast<std::size_t>(level) * 4, ' '); }

std::string quoted(const std::string &s) { return "\"" + s + "\""; }

std::string valueText(const ast::Value &v) {
  return v.kind == ast::Value::Kind::string ? quoted(v.text) : v.text;
}

// A number of the model; NaN or infinity (e.g. from a failed measurement) cannot be written.
std::string num(double v, const std::string &where) {
  if (!std::isfinite(v))
    throw Error("cannot write " + where + ": " + (std::isnan(v) ? "nan" : "inf") + " is not a finite number");
  return Writer::number(v);
}

std::string list(const std::vector<double> &xs, const std::string &where) {
  std::string s;
  for (std::size_t i = 0; i < xs.size(); ++i) {
    if (i) s += ", ";
    s += num(xs[i], where + "[" + std::to_string(i) + "]");
  }
  return s;
}

void writeComments(std::string &out, const std::vector<std::string> &comments, int level) {
  for (const auto &c : comments) {
    indent(out, level);
    out += c;
    out += "\n";
  }
}

// Writes the modelled items of one group in the writer's order and puts every extra after the
// item it followed in the file; an extra is never written before an earlier extra. `where` is
// the group's section path for error messages.
class GroupWriter {
 public:
  GroupWriter(std::string &out, const Extras &ex, int level, std::string where)
      : out_(out), ex_(ex), level_(level), where_(std::move(where)), done_(ex.nodes.size(), false) {
    after("");
  }

  const std::string &where() const { return where_; }
  std::string at(const std::string &item) const { return where_ + "/" + item; }

  void simple(const char *name, const std::string &value_text) {
    comments(name);
    indent(out_, level_);
    out_ += name;
    out_ += " : ";
    out_ += value_text;
    out_ += ";\n";
    after(name);
  }
  void str(const char *name, const std::optional<std::string> &v) {
    if (v) simple(name, quoted(*v));
  }
  void number(const char *name, const std::optional<double> &v) {
    if (v) simple(name, num(*v, at(name)));
  }
  void unit(const char *name, const std::optional<Unit> &v) {
    if (v) simple(name, quoted(num(v->scale, at(name)) + v->suffix));
  }
  void block(const std::string &text, const std::string &key) {
    comments(key);
    out_ += text;
    after(key);
  }
  void line(const std::string &text, const std::string &key) {
    comments(key);
    indent(out_, level_);
    out_ += text;
    out_ += "\n";
    after(key);
  }
  // Group `name (header) { body }` with the body written one level deeper.
  void group(const std::string &name, const std::string &header, const std::string &key,
             const std::function<void(std::string &, int)> &body) {
    comments(key);
    indent(out_, level_);
    out_ += name + " (" + header + ") {\n";
    body(out_, level_ + 1);
    indent(out_, level_);
    out_ += "}\n";
    after(key);
  }
  void finish() {
    for (std::size_t i = 0; i < ex_.nodes.size(); ++i) emit(i);
    comments("<close>");
  }
  // Comments read before the item with this key, at the group's indent.
  void comments(const std::string &key) {
    auto it = ex_.comments.find(key);
    if (it != ex_.comments.end()) writeComments(out_, it->second, level_);
  }

 private:
  void after(const std::string &key) {
    for (std::size_t i = 0; i < ex_.after.size() && i < ex_.nodes.size(); ++i)
      if (!done_[i] && ex_.after[i] == key) {
        for (std::size_t j = 0; j <= i; ++j) emit(j);
      }
  }
  void emit(std::size_t i) {
    if (done_[i]) return;
    done_[i] = true;
    Writer::writeNode(out_, ex_.nodes[i], level_);
  }

  std::string &out_;
  const Extras &ex_;
  int level_;
  std::string where_;
  std::vector<bool> done_;
};

void writeTableBody(std::string &out, int level, const Table &t, const std::string &where) {
  std::size_t n1 = t.index_1.size(), n2 = t.index_2.size();
  std::size_t want = n1 == 0 ? 1 : n1 * (n2 == 0 ? 1 : n2);
  if (t.values.size() != want || (n1 == 0 && n2 > 0))
    throw Error("cannot write " + where + ": values has " + std::to_string(t.values.size()) + " entries, index_1 has " +
                std::to_string(n1) + " and index_2 has " + std::to_string(n2));
  if (n1) {
    indent(out, level);
    out += "index_1(\"" + list(t.index_1, where + " index_1") + "\");\n";
  }
  if (n2) {
    indent(out, level);
    out += "index_2(\"" + list(t.index_2, where + " index_2") + "\");\n";
  }
  indent(out, level);
  out += "values(";
  if (n2 == 0) {
    out += "\"" + list(t.values, where + " values") + "\");\n";
    return;
  }
  for (std::size_t r = 0; r < n1; ++r) {
    if (r) {
      out += ", \\\n";
      indent(out, level + 1);
    }
    std::vector<double> row(t.values.begin() + static_cast<std::ptrdiff_t>(r * n2),
                            t.values.begin() + static_cast<std::ptrdiff_t>((r + 1) * n2));
    out += "\"" + list(row, where + " values[" + std::to_string(r) + "]") + "\"";
  }
  out += ");\n";
}

void writeTable(GroupWriter &g, const char *name, const std::optional<Table> &t) {
  if (!t) return;
  g.group(name, t->template_name.empty() ? "" : quoted(t->template_name), name,
          [&](std::string &out, int level) { writeTableBody(out, level, *t, g.at(name)); });
}

void writeTiming(std::string &out, int level, const Timing &t, const std::string &where) {
  GroupWriter g(out, t.extras, level, where);
  g.simple("related_pin", quoted(t.related_pin));
  if (t.timing_sense) g.simple("timing_sense", quoted(toString(*t.timing_sense)));
  g.str("timing_type", t.timing_type);
  g.str("when", t.when);
  writeTable(g, "cell_rise", t.cell_rise);
  writeTable(g, "rise_transition", t.rise_transition);
  writeTable(g, "cell_fall", t.cell_fall);
  writeTable(g, "fall_transition", t.fall_transition);
  g.finish();
}

void writePin(std::string &out, int level, const Pin &p, const std::string &where) {
  GroupWriter g(out, p.extras, level, where);
  g.str("direction", p.direction);
  g.str("function", p.function);
  g.number("capacitance", p.capacitance);
  g.number("rise_capacitance", p.rise_capacitance);
  g.number("fall_capacitance", p.fall_capacitance);
  g.number("max_transition", p.max_transition);
  g.number("max_capacitance", p.max_capacitance);
  g.str("related_power_pin", p.related_power_pin);
  g.str("related_ground_pin", p.related_ground_pin);
  g.str("power_down_function", p.power_down_function);
  for (std::size_t i = 0; i < p.timings.size(); ++i)
    g.group("timing", "", "timing#" + std::to_string(i), [&](std::string &o, int l) {
      writeTiming(o, l, p.timings[i], g.at("timing(related_pin " + p.timings[i].related_pin + ")"));
    });
  g.finish();
}

void writePgPin(std::string &out, int level, const PgPin &p, const std::string &where) {
  GroupWriter g(out, p.extras, level, where);
  g.str("pg_type", p.pg_type);
  g.str("voltage_name", p.voltage_name);
  g.str("related_bias_pin", p.related_bias_pin);
  g.str("physical_connection", p.physical_connection);
  g.finish();
}

void writeLeakage(std::string &out, int level, const LeakagePower &p, const std::string &where) {
  GroupWriter g(out, p.extras, level, where);
  g.str("when", p.when);
  g.str("related_pg_pin", p.related_pg_pin);
  g.number("value", p.value);
  g.finish();
}

void writeCell(std::string &out, int level, const Cell &c, const std::string &where) {
  GroupWriter g(out, c.extras, level, where);
  g.number("area", c.area);
  g.number("cell_leakage_power", c.cell_leakage_power);
  for (std::size_t i = 0; i < c.leakage_powers.size(); ++i)
    g.group("leakage_power", "", "leakage_power#" + std::to_string(i), [&](std::string &o, int l) {
      writeLeakage(o, l, c.leakage_powers[i], g.at("leakage_power(" + c.leakage_powers[i].when.value_or("") + ")"));
    });
  for (const auto &p : c.pg_pins)
    g.group("pg_pin", quoted(p.name), "pg_pin(" + p.name + ")",
            [&](std::string &o, int l) { writePgPin(o, l, p, g.at("pg_pin(" + p.name + ")")); });
  for (const auto &p : c.pins)
    g.group("pin", quoted(p.name), "pin(" + p.name + ")",
            [&](std::string &o, int l) { writePin(o, l, p, g.at("pin(" + p.name + ")")); });
  g.finish();
}

void writeTemplate(std::string &out, int level, const LuTableTemplate &t, const std::string &where) {
  GroupWriter g(out, t.extras, level, where);
  if (!t.variable_1.empty()) g.simple("variable_1", quoted(t.variable_1));
  if (!t.variable_2.empty()) g.simple("variable_2", quoted(t.variable_2));
  if (!t.variable_3.empty()) g.simple("variable_3", quoted(t.variable_3));
  if (!t.index_1.empty()) g.line("index_1(\"" + list(t.index_1, g.at("index_1")) + "\");", "index_1");
  if (!t.index_2.empty()) g.line("index_2(\"" + list(t.index_2, g.at("index_2")) + "\");", "index_2");
  if (!t.index_3.empty()) g.line("index_3(\"" + list(t.index_3, g.at("index_3")) + "\");", "index_3");
  g.finish();
}

void writeOperatingConditions(std::string &out, int level, const OperatingConditions &o, const std::string &where) {
  GroupWriter g(out, o.extras, level, where);
  g.number("process", o.process);
  g.number("temperature", o.temperature);
  g.number("voltage", o.voltage);
  g.str("tree_type", o.tree_type);
  g.finish();
}

void writeDriverWaveform(std::string &out, int level, const NormalizedDriverWaveform &w, const std::string &where) {
  GroupWriter g(out, w.extras, level, where);
  g.str("driver_waveform_name", w.driver_waveform_name);
  std::string body;
  writeTableBody(body, level, w.table, where);
  g.block(body, "table");
  g.finish();
}

}  // namespace

std::string Writer::number(double v) {
  if (!std::isfinite(v)) throw Error(std::string("cannot write ") + (std::isnan(v) ? "nan" : "inf") + ": not a finite number");
  char buf[64];
  auto r = std::to_chars(buf, buf + sizeof buf, v);
  if (r.ec != std::errc()) throw Error("cannot write the number " + std::to_string(v));
  return std::string(buf, r.ptr);
}

void Writer::writeNode(std::string &out, const ast::Node &n, int level) {
  writeComments(out, n.comments, level);
  indent(out, level);
  out += n.name;
  if (n.kind == ast::Node::Kind::simple_attribute) {
    out += " : ";
    out += n.values.empty() ? std::string("\"\"") : valueText(n.values[0]);
    out += ";\n";
    return;
  }
  out += n.kind == ast::Node::Kind::group ? " (" : "(";
  // Tables of several rows get one row per line, as characterisation tools write them.
  bool rows = n.kind == ast::Node::Kind::complex_attribute && n.values.size() > 1 && n.name == "values";
  for (std::size_t i = 0; i < n.values.size(); ++i) {
    if (i) {
      out += ",";
      if (rows) {
        out += " \\\n";
        indent(out, level + 1);
      } else {
        out += " ";
      }
    }
    out += valueText(n.values[i]);
  }
  if (n.kind == ast::Node::Kind::complex_attribute) {
    out += ");\n";
    return;
  }
  out += ") {\n";
  for (const auto &c : n.children) writeNode(out, c, level + 1);
  writeComments(out, n.closing_comments, level + 1);
  indent(out, level);
  out += "}\n";
}

std::string Writer::write(const ast::File &file) {
  std::string out;
  for (const auto &n : file.top) writeNode(out, n, 0);
  writeComments(out, file.closing_comments, 0);
  return out;
}

std::string Writer::write(const Library &lib) {
  std::string out;
  out.reserve(1 << 20);
  auto head = lib.extras.comments.find("<header>");
  if (head != lib.extras.comments.end()) writeComments(out, head->second, 0);
  out += "library (" + quoted(lib.name) + ") {\n";
  GroupWriter g(out, lib.extras, 1, "library(" + lib.name + ")");
  g.str("delay_model", lib.delay_model);
  g.unit("time_unit", lib.time_unit);
  g.unit("voltage_unit", lib.voltage_unit);
  g.unit("current_unit", lib.current_unit);
  g.unit("pulling_resistance_unit", lib.pulling_resistance_unit);
  g.unit("leakage_power_unit", lib.leakage_power_unit);
  if (lib.capacitive_load_unit)
    g.line("capacitive_load_unit(" + num(lib.capacitive_load_unit->scale, g.at("capacitive_load_unit")) + ", " +
               quoted(lib.capacitive_load_unit->suffix) + ");",
           "capacitive_load_unit");
  for (const auto &k : kLibraryNumbers) g.number(k.name, lib.*k.field);
  g.str("default_operating_conditions", lib.default_operating_conditions);
  for (const auto &o : lib.operating_conditions)
    g.group("operating_conditions", quoted(o.name), "operating_conditions(" + o.name + ")", [&](std::string &s, int l) {
      writeOperatingConditions(s, l, o, g.at("operating_conditions(" + o.name + ")"));
    });
  for (const auto &v : lib.voltage_map)
    g.line("voltage_map(" + quoted(v.first) + ", " + num(v.second, g.at("voltage_map(" + v.first + ")")) + ");",
           "voltage_map(" + v.first + ")");
  for (const auto &t : lib.lu_table_templates)
    g.group("lu_table_template", quoted(t.name), "lu_table_template(" + t.name + ")",
            [&](std::string &s, int l) { writeTemplate(s, l, t, g.at("lu_table_template(" + t.name + ")")); });
  for (std::size_t i = 0; i < lib.normalized_driver_waveforms.size(); ++i) {
    const auto &w = lib.normalized_driver_waveforms[i];
    g.group("normalized_driver_waveform", quoted(w.template_name), "normalized_driver_waveform#" + std::to_string(i),
            [&](std::string &s, int l) {
              writeDriverWaveform(s, l, w, g.at("normalized_driver_waveform(" + w.template_name + ")"));
            });
  }
  for (const auto &c : lib.cells)
    g.group("cell", quoted(c.name), "cell(" + c.name + ")",
            [&](std::string &s, int l) { writeCell(s, l, c, g.at("cell(" + c.name + ")")); });
  g.finish();
  out += "}\n";
  auto tail = lib.extras.comments.find("<end of file>");
  if (tail != lib.extras.comments.end()) writeComments(out, tail->second, 0);
  return out;
}

}  // namespace wulk::liberty
