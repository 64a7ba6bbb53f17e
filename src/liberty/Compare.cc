#include "liberty/Compare.h"

#include <cmath>
#include <cstdio>
#include <functional>
#include <map>

#include "liberty/LibraryNumber.h"
#include "liberty/Reader.h"
#include "liberty/Writer.h"

namespace wulk::liberty {

namespace {

using Diff = Compare::Difference;

std::string num(double v) { return Writer::number(v); }

class Differ {
 public:
  Differ(const Compare::Tolerances &tol, std::vector<Diff> &out) : tol_(tol), out_(out) {}

  void number(const std::string &path, double a, double b, const Compare::Tolerance &t) {
    if (Compare::agree(a, b, t)) return;
    Diff d;
    d.kind = Diff::Kind::value;
    d.path = path;
    d.a = num(a);
    d.b = num(b);
    d.va = a;
    d.vb = b;
    out_.push_back(d);
  }
  void text(const std::string &path, const std::string &a, const std::string &b) {
    if (a == b) return;
    out_.push_back({Diff::Kind::text, path, a, b});
  }
  void missing(const std::string &path, const std::string &a) { out_.push_back({Diff::Kind::missing, path, a, "absent"}); }
  void extra(const std::string &path, const std::string &b) { out_.push_back({Diff::Kind::extra, path, "absent", b}); }

  void optNumber(const std::string &path, const std::optional<double> &a, const std::optional<double> &b,
                 const Compare::Tolerance &t) {
    if (a && b) number(path, *a, *b, t);
    else if (a) missing(path, num(*a));
    else if (b) extra(path, num(*b));
  }
  void optText(const std::string &path, const std::optional<std::string> &a, const std::optional<std::string> &b) {
    if (a && b) text(path, *a, *b);
    else if (a) missing(path, *a);
    else if (b) extra(path, *b);
  }
  void optUnit(const std::string &path, const std::optional<Unit> &a, const std::optional<Unit> &b) {
    auto txt = [](const Unit &u) { return num(u.scale) + u.suffix; };
    if (a && b) {
      // "1000ps" and "1ns" are the same unit: compare the SI values.
      if (!Compare::agree(a->si(), b->si(), {1e-12, 0.0})) text(path, txt(*a), txt(*b));
    } else if (a) {
      missing(path, txt(*a));
    } else if (b) {
      extra(path, txt(*b));
    }
  }

  void axis(const std::string &path, const std::vector<double> &a, const std::vector<double> &b) {
    if (a.size() != b.size()) {
      text(path, std::to_string(a.size()) + " entries", std::to_string(b.size()) + " entries");
      return;
    }
    for (std::size_t i = 0; i < a.size(); ++i)
      number(path + "[" + std::to_string(i) + "]", a[i], b[i], tol_.index);
  }

  void table(const std::string &path, const Table &a, const Table &b, const Compare::Tolerance &t) {
    axis(path + " index_1", a.index_1, b.index_1);
    axis(path + " index_2", a.index_2, b.index_2);
    if (a.index_1.size() != b.index_1.size() || a.index_2.size() != b.index_2.size() ||
        a.values.size() != b.values.size()) {
      if (a.values.size() != b.values.size())
        text(path + " values", std::to_string(a.values.size()) + " entries", std::to_string(b.values.size()) + " entries");
      return;
    }
    std::size_t n2 = a.index_2.empty() ? 1 : a.index_2.size();
    for (std::size_t k = 0; k < a.values.size(); ++k) {
      std::string where = a.index_2.empty() ? "[" + std::to_string(k) + "]"
                                            : "[" + std::to_string(k / n2) + "][" + std::to_string(k % n2) + "]";
      number(path + " values" + where, a.values[k], b.values[k], t);
    }
  }
  void optTable(const std::string &path, const std::optional<Table> &a, const std::optional<Table> &b,
                const Compare::Tolerance &t) {
    if (a && b) table(path, *a, *b, t);
    else if (a) missing(path, "table");
    else if (b) extra(path, "table");
  }

  // Matches items of two lists by key (k-th occurrence with k-th occurrence), in the order of `a`,
  // then reports the unmatched items of `b`.
  template <class T>
  void byKey(const std::string &prefix, const std::vector<T> &a, const std::vector<T> &b,
             const std::function<std::string(const T &)> &key,
             const std::function<void(const std::string &, const T &, const T &)> &same) {
    std::map<std::string, std::vector<std::size_t>> in_b;
    for (std::size_t i = 0; i < b.size(); ++i) in_b[key(b[i])].push_back(i);
    std::map<std::string, std::size_t> used;
    std::vector<bool> matched(b.size(), false);
    for (const auto &x : a) {
      std::string k = key(x);
      std::size_t n = used[k]++;
      std::string label = prefix + k + (n ? "[" + std::to_string(n) + "]" : "");
      auto it = in_b.find(k);
      if (it == in_b.end() || n >= it->second.size()) {
        missing(label, "present");
        continue;
      }
      matched[it->second[n]] = true;
      same(label, x, b[it->second[n]]);
    }
    std::map<std::string, std::size_t> seen;
    for (std::size_t i = 0; i < b.size(); ++i) {
      std::string k = key(b[i]);
      std::size_t n = seen[k]++;
      if (!matched[i]) extra(prefix + k + (n ? "[" + std::to_string(n) + "]" : ""), "present");
    }
  }

  void values(const std::string &path, const std::vector<ast::Value> &a, const std::vector<ast::Value> &b) {
    if (a.size() != b.size()) {
      text(path, std::to_string(a.size()) + " values", std::to_string(b.size()) + " values");
      return;
    }
    for (std::size_t i = 0; i < a.size(); ++i) {
      std::string p = a.size() == 1 ? path : path + "[" + std::to_string(i) + "]";
      std::vector<double> xa, xb;
      std::string bad;
      // Numbers and quoted number lists (index_1, values) are compared as numbers.
      if (Reader::parseNumberList(a[i].text, xa, bad) && Reader::parseNumberList(b[i].text, xb, bad) &&
          !xa.empty() && xa.size() == xb.size()) {
        for (std::size_t k = 0; k < xa.size(); ++k)
          number(xa.size() == 1 ? p : p + "[" + std::to_string(k) + "]", xa[k], xb[k], tol_.other);
      } else {
        text(p, a[i].text, b[i].text);
      }
    }
  }

  static std::string nodeKey(const ast::Node &n) {
    if (n.kind == ast::Node::Kind::simple_attribute) return n.name;
    // Groups are told apart by their names and by the attributes that say which arc or state they
    // belong to (internal_power, leakage_current and the timing groups the model does not take
    // carry no name): the same set of groups in another order compares equal, and a group whose
    // `when` changed is one gone and another new. Complex attributes are told apart by their first
    // argument when it names something (voltage_map(VDD, ...), define(x, ...)).
    std::string s = n.name + "(";
    if (n.kind == ast::Node::Kind::group) {
      for (std::size_t i = 0; i < n.values.size(); ++i) s += (i ? "," : "") + n.values[i].text;
      std::string id = identity(n);
      if (!id.empty()) s += (n.values.empty() ? "" : "; ") + id;
      return s + ")";
    }
    if (n.values.size() > 1 && n.values[0].kind != ast::Value::Kind::number) return s + n.values[0].text + ")";
    return n.name;
  }

  // The identifying attributes of a group kept in extras, as "related_pin A, when !A" (first
  // occurrence of each; a repeated one is compared as an attribute inside the group).
  static std::string identity(const ast::Node &n) {
    static const char *const kIdentifying[] = {"related_pin", "related_pg_pin", "timing_type", "when"};
    std::string s;
    for (const char *name : kIdentifying)
      for (const auto &c : n.children)
        if (c.kind == ast::Node::Kind::simple_attribute && c.name == name && c.values.size() == 1) {
          s += (s.empty() ? "" : ", ") + c.name + " " + c.values[0].text;
          break;
        }
    return s;
  }

  void nodes(const std::string &prefix, const std::vector<ast::Node> &a, const std::vector<ast::Node> &b) {
    byKey<ast::Node>(prefix, a, b, nodeKey, [&](const std::string &p, const ast::Node &x, const ast::Node &y) {
      if (x.kind != y.kind) {
        text(p, "a different kind of statement", "another");
        return;
      }
      if (x.kind == ast::Node::Kind::group) nodes(p + "/", x.children, y.children);
      else values(p, x.values, y.values);
    });
  }
  void extras(const std::string &prefix, const Extras &a, const Extras &b) {
    if (tol_.extras) nodes(prefix, a.nodes, b.nodes);
  }

  const Compare::Tolerances &tol_;
  std::vector<Diff> &out_;
};

// A timing group is identified by related_pin, timing_type (combinational when absent, as Liberty
// defaults it) and when; the groups of two pins are paired by these, never by position, so two
// groups with the same related_pin told apart by `when` are not confused with each other.
std::string timingKey(const Timing &t) {
  std::string s = "timing(related_pin " + t.related_pin;
  if (t.timing_type && *t.timing_type != "combinational") s += ", timing_type " + *t.timing_type;
  if (t.when) s += ", when " + *t.when;
  return s + ")";
}

void comparePin(Differ &d, const std::string &p, const Pin &a, const Pin &b, const Compare::Tolerances &tol) {
  d.optText(p + "direction", a.direction, b.direction);
  d.optText(p + "function", a.function, b.function);
  d.optText(p + "related_power_pin", a.related_power_pin, b.related_power_pin);
  d.optText(p + "related_ground_pin", a.related_ground_pin, b.related_ground_pin);
  d.optNumber(p + "capacitance", a.capacitance, b.capacitance, tol.capacitance);
  d.optNumber(p + "rise_capacitance", a.rise_capacitance, b.rise_capacitance, tol.capacitance);
  d.optNumber(p + "fall_capacitance", a.fall_capacitance, b.fall_capacitance, tol.capacitance);
  d.optNumber(p + "max_transition", a.max_transition, b.max_transition, tol.time);
  d.optNumber(p + "max_capacitance", a.max_capacitance, b.max_capacitance, tol.capacitance);
  d.optText(p + "power_down_function", a.power_down_function, b.power_down_function);
  d.byKey<Timing>(p, a.timings, b.timings, timingKey, [&](const std::string &q, const Timing &x, const Timing &y) {
    auto sense = [](const std::optional<TimingSense> &s) -> std::optional<std::string> {
      if (!s) return std::nullopt;
      return std::string(toString(*s));
    };
    d.optText(q + "/timing_sense", sense(x.timing_sense), sense(y.timing_sense));
    d.optText(q + "/timing_type", x.timing_type, y.timing_type);
    d.optTable(q + "/cell_rise", x.cell_rise, y.cell_rise, tol.time);
    d.optTable(q + "/rise_transition", x.rise_transition, y.rise_transition, tol.time);
    d.optTable(q + "/cell_fall", x.cell_fall, y.cell_fall, tol.time);
    d.optTable(q + "/fall_transition", x.fall_transition, y.fall_transition, tol.time);
    d.extras(q + "/", x.extras, y.extras);
  });
  d.extras(p, a.extras, b.extras);
}

void compareCell(Differ &d, const std::string &p, const Cell &a, const Cell &b, const Compare::Tolerances &tol) {
  d.optNumber(p + "area", a.area, b.area, tol.area);
  d.optNumber(p + "cell_leakage_power", a.cell_leakage_power, b.cell_leakage_power, tol.leakage);
  d.byKey<LeakagePower>(
      p, a.leakage_powers, b.leakage_powers,
      [](const LeakagePower &l) {
        std::string s = "leakage_power(";
        if (l.when) s += "when " + *l.when;
        if (l.related_pg_pin) s += std::string(l.when ? ", " : "") + "related_pg_pin " + *l.related_pg_pin;
        return s + ")";
      },
      [&](const std::string &q, const LeakagePower &x, const LeakagePower &y) {
        d.number(q + "/value", x.value, y.value, tol.leakage);
        d.extras(q + "/", x.extras, y.extras);
      });
  d.byKey<PgPin>(p, a.pg_pins, b.pg_pins, [](const PgPin &x) { return "pg_pin(" + x.name + ")"; },
                 [&](const std::string &q, const PgPin &x, const PgPin &y) {
                   d.optText(q + "/pg_type", x.pg_type, y.pg_type);
                   d.optText(q + "/voltage_name", x.voltage_name, y.voltage_name);
                   d.optText(q + "/related_bias_pin", x.related_bias_pin, y.related_bias_pin);
                   d.optText(q + "/physical_connection", x.physical_connection, y.physical_connection);
                   d.extras(q + "/", x.extras, y.extras);
                 });
  d.byKey<Pin>(p, a.pins, b.pins, [](const Pin &x) { return "pin(" + x.name + ")"; },
               [&](const std::string &q, const Pin &x, const Pin &y) { comparePin(d, q + "/", x, y, tol); });
  d.extras(p, a.extras, b.extras);
}

}  // namespace

bool Compare::agree(double x, double y, const Tolerance &t) {
  double diff = std::fabs(x - y);
  if (diff <= t.abs) return true;
  return diff <= t.rel * std::max(std::fabs(x), std::fabs(y));
}

std::string Compare::Difference::str() const {
  std::string s = path + ": " + a + " vs " + b;
  if (kind == Kind::value && va != 0.0) {
    char buf[32];
    std::snprintf(buf, sizeof buf, " (%.2g %%)", std::fabs(vb - va) / std::fabs(va) * 100.0);
    s += buf;
  }
  return s;
}

std::vector<Compare::Difference> Compare::libraries(const Library &a, const Library &b, const Tolerances &tol) {
  std::vector<Difference> out;
  Differ d(tol, out);
  const std::string L = "library/";
  d.text(L + "name", a.name, b.name);
  d.optText(L + "delay_model", a.delay_model, b.delay_model);
  d.optUnit(L + "time_unit", a.time_unit, b.time_unit);
  d.optUnit(L + "voltage_unit", a.voltage_unit, b.voltage_unit);
  d.optUnit(L + "current_unit", a.current_unit, b.current_unit);
  d.optUnit(L + "leakage_power_unit", a.leakage_power_unit, b.leakage_power_unit);
  d.optUnit(L + "pulling_resistance_unit", a.pulling_resistance_unit, b.pulling_resistance_unit);
  d.optUnit(L + "capacitive_load_unit", a.capacitive_load_unit, b.capacitive_load_unit);
  for (const auto &k : kLibraryNumbers) d.optNumber(L + k.name, a.*k.field, b.*k.field, tol.other);
  d.optText(L + "default_operating_conditions", a.default_operating_conditions, b.default_operating_conditions);
  d.byKey<OperatingConditions>(
      L, a.operating_conditions, b.operating_conditions,
      [](const OperatingConditions &o) { return "operating_conditions(" + o.name + ")"; },
      [&](const std::string &q, const OperatingConditions &x, const OperatingConditions &y) {
        d.optNumber(q + "/process", x.process, y.process, tol.other);
        d.optNumber(q + "/temperature", x.temperature, y.temperature, tol.other);
        d.optNumber(q + "/voltage", x.voltage, y.voltage, tol.other);
        d.optText(q + "/tree_type", x.tree_type, y.tree_type);
        d.extras(q + "/", x.extras, y.extras);
      });
  using VM = std::pair<std::string, double>;
  d.byKey<VM>(L, a.voltage_map, b.voltage_map, [](const VM &v) { return "voltage_map(" + v.first + ")"; },
              [&](const std::string &q, const VM &x, const VM &y) { d.number(q, x.second, y.second, tol.other); });
  d.byKey<LuTableTemplate>(
      L, a.lu_table_templates, b.lu_table_templates,
      [](const LuTableTemplate &t) { return "lu_table_template(" + t.name + ")"; },
      [&](const std::string &q, const LuTableTemplate &x, const LuTableTemplate &y) {
        d.text(q + "/variable_1", x.variable_1, y.variable_1);
        d.text(q + "/variable_2", x.variable_2, y.variable_2);
        d.text(q + "/variable_3", x.variable_3, y.variable_3);
        d.axis(q + "/index_1", x.index_1, y.index_1);
        d.axis(q + "/index_2", x.index_2, y.index_2);
        d.axis(q + "/index_3", x.index_3, y.index_3);
        d.extras(q + "/", x.extras, y.extras);
      });
  d.byKey<NormalizedDriverWaveform>(
      L, a.normalized_driver_waveforms, b.normalized_driver_waveforms,
      [](const NormalizedDriverWaveform &w) {
        return "normalized_driver_waveform(" + w.template_name +
               (w.driver_waveform_name ? ", driver_waveform_name " + *w.driver_waveform_name : std::string()) + ")";
      },
      [&](const std::string &q, const NormalizedDriverWaveform &x, const NormalizedDriverWaveform &y) {
        d.table(q, x.table, y.table, tol.time);
        d.extras(q + "/", x.extras, y.extras);
      });
  d.byKey<Cell>("", a.cells, b.cells, [](const Cell &c) { return "cell(" + c.name + ")"; },
                [&](const std::string &q, const Cell &x, const Cell &y) { compareCell(d, q + "/", x, y, tol); });
  d.extras(L, a.extras, b.extras);
  return out;
}

}  // namespace wulk::liberty
