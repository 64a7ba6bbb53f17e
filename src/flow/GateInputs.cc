#include "flow/GateInputs.h"

#include "char/BoolFunction.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>
#include <regex>
#include <set>

#include "check/Spec.h"
#include "sta/StaLeakage.h"
#include "util/Error.h"

namespace wulk::flow {

namespace ch = wulk::characterisation;

using check::TableKind;

namespace {

const liberty::Timing *findTiming(const liberty::Library &lib, const std::string &cell, const std::string &pin,
                                  const std::string &related) {
  const liberty::Cell *c = lib.findCell(cell);
  if (!c) return nullptr;
  const liberty::Pin *p = c->findPin(pin);
  if (!p) return nullptr;
  for (const auto &t : p->timings)
    if (t.related_pin == related) return &t;
  return nullptr;
}

const std::optional<liberty::Table> &tableOf(const liberty::Timing &t, TableKind k) {
  switch (k) {
    case TableKind::cell_rise: return t.cell_rise;
    case TableKind::cell_fall: return t.cell_fall;
    case TableKind::rise_transition: return t.rise_transition;
    default: return t.fall_transition;
  }
}

double unitSi(const std::optional<liberty::Unit> &u, const std::string &what, const liberty::Library &lib) {
  if (!u) throw Error("library " + lib.name + " has no " + what);
  return u->si();
}

// Breakpoints are compared by value: ours come from the kit's in SI and back, a few ulps apart.
constexpr double kSameBreakpoint = 1e-9;

// Position of `x` among `axis`, or nothing.
std::optional<std::size_t> breakpointIndex(const std::vector<double> &axis, double x) {
  for (std::size_t i = 0; i < axis.size(); ++i)
    if (std::fabs(axis[i] - x) <= kSameBreakpoint * std::max(std::fabs(axis[i]), std::fabs(x))) return i;
  return std::nullopt;
}

std::string number(double x) {
  char b[32];
  std::snprintf(b, sizeof b, "%.6g", x);
  return b;
}

const std::vector<TableKind> kKinds{TableKind::cell_rise, TableKind::cell_fall, TableKind::rise_transition,
                                    TableKind::fall_transition};

}  // namespace

std::vector<check::KitMedianGate::TablePair> kitMedianPairs(const liberty::Library &kit, const Measurements &m,
                                                           const std::vector<std::string> &netlist_kinds) {
  const double tu = unitSi(kit.time_unit, "time_unit", kit);
  const double cu = unitSi(kit.capacitive_load_unit, "capacitive_load_unit", kit);
  std::vector<check::KitMedianGate::TablePair> out;
  auto ms = m.char_results.find(m.model_set);
  if (ms == m.char_results.end()) throw Error("measurements hold no results for model set " + m.model_set);
  for (const auto &kind : netlist_kinds) {
    auto nk = ms->second.find(kind);
    if (nk == ms->second.end()) throw Error("measurements hold no " + kind + " results for " + m.model_set);
    for (const auto &[cell, cm] : nk->second)
      for (const auto &arc : cm.arcs) {
        const liberty::Timing *kt = findTiming(kit, cell, arc.pin, arc.related_pin);
        if (!kt) throw Error("kit library has no timing " + cell + "/" + arc.related_pin + "->" + arc.pin);
        for (TableKind k : kKinds) {
          const auto &ktab = tableOf(*kt, k);
          if (!ktab) throw Error("kit library has no " + std::string(check::toString(k)) + " for " + cell);
          check::KitMedianGate::TablePair p;
          p.id = {cell, arc.related_pin, arc.pin, k, *check::netlistKindFromString(kind)};
          p.kit = *ktab;
          // Our table at the kit's breakpoints only, picked by value: the breakpoints the
          // characterisation added have no kit value to compare with.
          const auto &v = arc.tables_s.at(check::toString(k));
          const std::size_t n2 = arc.index_2_F.size();
          if (v.size() != arc.index_1_s.size() * n2)
            throw Error(p.id.str() + ": " + std::to_string(v.size()) + " values for a " +
                        std::to_string(arc.index_1_s.size()) + "x" + std::to_string(n2) + " grid");
          std::vector<double> i1, i2;
          for (double x : arc.index_1_s) i1.push_back(x / tu);
          for (double x : arc.index_2_F) i2.push_back(x / cu);
          std::vector<std::size_t> rows, cols;
          for (double x : ktab->index_1) {
            auto i = breakpointIndex(i1, x);
            if (!i) throw Error(p.id.str() + ": our table lacks the kit's index_1 breakpoint " + number(x));
            rows.push_back(*i);
          }
          for (double x : ktab->index_2) {
            auto j = breakpointIndex(i2, x);
            if (!j) throw Error(p.id.str() + ": our table lacks the kit's index_2 breakpoint " + number(x));
            cols.push_back(*j);
          }
          p.ours.template_name = ktab->template_name;
          for (std::size_t i : rows) p.ours.index_1.push_back(i1[i]);
          for (std::size_t j : cols) p.ours.index_2.push_back(i2[j]);
          for (std::size_t i : rows)
            for (std::size_t j : cols) p.ours.values.push_back(v[i * n2 + j] / tu);
          out.push_back(p);
        }
      }
  }
  return out;
}

std::vector<check::UnseenPointsGate::Point> unseenGatePoints(const liberty::Library &written, const Measurements &m) {
  const double tu = unitSi(written.time_unit, "time_unit", written);
  const double cu = unitSi(written.capacitive_load_unit, "capacitive_load_unit", written);
  std::vector<check::UnseenPointsGate::Point> out;
  for (const auto &d : m.unseen) {
    const liberty::Timing *t = findTiming(written, d.cell, d.pin, d.related_pin);
    if (!t) continue;  // the arc is not in the written library (it stands on the unmet list)
    auto k = check::tableKindFromString(d.table);
    if (!k) throw Error("unseen point names an unknown table '" + d.table + "'");
    const auto &tab = tableOf(*t, *k);
    if (!tab) throw Error("written library lacks " + d.table + " of " + d.cell);
    check::UnseenPointsGate::Point p;
    p.id = {d.cell, d.related_pin, d.pin, *k,
            m.netlist_kinds.empty() || m.netlist_kinds.back() == "plain" ? check::NetlistKind::plain
                                                                        : check::NetlistKind::extracted};
    p.x1 = d.transition_s / tu;
    p.x2 = d.load_F / cu;
    p.ours = tab->interpolate(p.x1, p.x2);
    p.direct = d.value_s / tu;
    out.push_back(p);
  }
  return out;
}

std::map<std::string, std::map<std::string, double>> writtenStateLeakage(const liberty::Library &written) {
  const double lu = unitSi(written.leakage_power_unit, "leakage_power_unit", written);
  std::map<std::string, std::map<std::string, double>> out;
  for (const auto &c : written.cells)
    for (const auto &lp : c.leakage_powers) {
      if (!lp.when) throw Error("cell(" + c.name + "): a leakage_power group has no when");
      out[c.name][*lp.when] += lp.value * lu;
    }
  return out;
}

std::map<std::string, std::map<std::string, std::map<std::string, double>>> writtenPgCurrents(
    const liberty::Library &written) {
  if (!written.current_unit) throw Error("library " + written.name + " has no current_unit");
  const double iu = written.current_unit->si();
  std::map<std::string, std::map<std::string, std::map<std::string, double>>> out;
  for (const auto &c : written.cells)
    for (const auto &n : c.extras.nodes) {
      if (!n.isGroup() || n.name != "leakage_current") continue;
      const std::string where = n.loc.str() + ", cell(" + c.name + ")/leakage_current";
      std::string when;
      bool has_when = false;
      for (const auto &ch : n.children)
        if (!ch.isGroup() && ch.name == "when" && !ch.values.empty()) {
          when = ch.values[0].text;
          has_when = true;
        }
      if (!has_when) throw Error("in " + where + ": no when");
      for (const auto &ch : n.children) {
        if (!ch.isGroup() || ch.name != "pg_current") continue;
        if (ch.values.empty()) throw Error("in " + where + ": pg_current without a pin name");
        bool found = false;
        for (const auto &v : ch.children)
          if (!v.isGroup() && v.name == "value" && !v.values.empty()) {
            try {
              out[c.name][when][ch.values[0].text] = std::stod(v.values[0].text) * iu;
            } catch (const std::exception &) {
              throw Error("in " + v.loc.str() + ": pg_current value '" + v.values[0].text + "' is not a number");
            }
            found = true;
          }
        if (!found) throw Error("in " + where + "/pg_current(" + ch.values[0].text + "): no value");
      }
    }
  return out;
}

namespace {

// An independent run's entry with its `when` string replaced by the written library's string for
// the same state (the independent runs write their own, in the cell's input order; the library's
// follow the function's): "leakage(W)...", "leakage_current(W)..." with W matched by value. An
// entry of no written state, or of no state at all, is returned as it is.
std::string writtenEntry(const liberty::Library &written, const std::string &cell, const std::string &entry) {
  static const std::regex re(R"(^(leakage|leakage_current)\(([^)]*)\)(.*)$)");
  std::smatch sm;
  if (!std::regex_match(entry, sm, re)) return entry;
  const liberty::Cell *c = written.findCell(cell);
  if (!c) return entry;
  for (const auto &lp : c->leakage_powers)
    if (lp.when && ch::sameWhen(*lp.when, sm[2], "cell " + cell))
      return std::string(sm[1]) + "(" + *lp.when + ")" + std::string(sm[3]);
  return entry;
}

// Whether a state that the written cell lacks was left out after a miss on the list. The builder
// then writes no cell_leakage_power (the mean over every state), so a missing state of a cell that
// has cell_leakage_power is an error of the file, thrown naming `what`.
bool stateLeftOut(const liberty::Cell &c, const std::map<std::string, std::map<std::string, double>> &written_states,
                  const std::string &when, const std::string &what) {
  auto it = written_states.find(c.name);
  if (it != written_states.end() && it->second.count(when)) return false;
  if (c.cell_leakage_power)
    throw Error(what + ": state \"" + when + "\" is not in the written library, which has cell_leakage_power");
  return true;
}

}  // namespace

double pgPinVoltage(const liberty::Library &lib, const liberty::Cell &c, const std::string &pin) {
  const liberty::PgPin *p = c.findPgPin(pin);
  if (!p || !p->voltage_name) throw Error("cell(" + c.name + "): pg_pin " + pin + " has no voltage_name");
  auto v = lib.voltageOf(*p->voltage_name);
  if (!v) throw Error("library " + lib.name + " has no voltage_map entry " + *p->voltage_name);
  return *v;
}

void leakageGateEntries(const liberty::Library &written, const liberty::Library &kit, const Measurements &m,
                        std::vector<check::LeakageGate::PgPinEntry> &pg_pins,
                        std::vector<check::LeakageGate::StateEntry> &states) {
  const double klu = unitSi(kit.leakage_power_unit, "leakage_power_unit", kit);
  const double nW = 1e-9;
  std::map<std::string, double> indep;   // "cell|entry" -> W
  for (const auto &v : m.independent)
    if (v.kind == "leakage_pg_pin") indep[v.cell + "|" + writtenEntry(written, v.cell, v.entry)] = v.value;
  const auto currents = writtenPgCurrents(written);
  const auto totals = writtenStateLeakage(written);
  for (const auto &c : written.cells) {
    const liberty::Cell *kc = kit.findCell(c.name);
    if (!kc) throw Error("kit library has no cell " + c.name);
    auto cc = currents.find(c.name);
    if (cc == currents.end()) {
      // Every state left out after misses on the list: no state and no cell_leakage_power written.
      if (c.leakage_powers.empty() && !c.cell_leakage_power) continue;
      throw Error("cell(" + c.name + "): no leakage_current groups written");
    }
    for (const auto &[when, pins] : cc->second)
      for (const auto &[pin, i] : pins) {
        const double v = pgPinVoltage(written, c, pin);
        if (v == 0.0) continue;  // a pin at 0 V delivers no power
        const std::string key = c.name + "|leakage(" + when + ")/" + pin;
        auto it = indep.find(key);
        if (it == indep.end()) throw Error("no independent leakage run for " + key);
        pg_pins.push_back({c.name, when, pin, v * i / nW, it->second / nW});
      }
    for (const auto &[when, w] : totals.at(c.name)) {
      const liberty::LeakagePower *kl = nullptr;
      for (const auto &k : kc->leakage_powers)
        if (k.when && !k.related_pg_pin && ch::sameWhen(*k.when, when, "cell " + c.name)) kl = &k;
      if (!kl) throw Error("kit cell " + c.name + " has no leakage_power for state " + when);
      states.push_back({c.name, when, w / nW, kl->value * klu / nW});
    }
  }
}

std::vector<check::SelfCheckGate::Entry> selfCheckEntries(const liberty::Library &written, const Measurements &m) {
  using Q = check::SelfCheckGate::Quantity;
  const double tu = unitSi(written.time_unit, "time_unit", written);
  const double cu = unitSi(written.capacitive_load_unit, "capacitive_load_unit", written);
  const double lu = unitSi(written.leakage_power_unit, "leakage_power_unit", written);
  std::vector<check::SelfCheckGate::Entry> out;
  const auto leak = writtenStateLeakage(written);
  const auto currents = writtenPgCurrents(written);
  static const std::regex current_re(R"(leakage_current\((.*)\)/(\w+))");
  std::map<std::string, std::vector<double>> indep_state_totals;
  std::set<std::string> cells_with_states_left_out;
  // cell -> pin -> the independent rise and fall capacitance, for the pin's capacitance entry.
  std::map<std::string, std::map<std::string, std::map<std::string, double>>> indep_caps;
  static const std::regex table_re(R"(pin\((\w+)\)/timing\((\w+)\)/(\w+)\[(\d+)\]\[(\d+)\])");
  static const std::regex pg_re(R"(leakage\((.*)\)/(\w+))");
  static const std::regex state_re(R"(leakage\((.*)\))");
  static const std::regex cap_re(R"(pin\((\w+)\)/(rise_capacitance|fall_capacitance))");
  for (const auto &v0 : m.independent) {
    const liberty::Cell *c = written.findCell(v0.cell);
    if (!c) continue;  // the cell is not in the written library (it stands on the unmet list)
    IndependentValue v = v0;
    v.entry = writtenEntry(written, v.cell, v.entry);
    std::smatch sm;
    check::SelfCheckGate::Entry e;
    e.name = "cell(" + v.cell + ")/" + v.entry;
    // A timing entry's miss leaves its arc out, a leakage entry's its state; any other entry's miss
    // the whole cell.
    e.subject = check::UnmetSubject{v.cell, "", ""};
    auto leftOut = [&](const std::string &when) {
      if (!stateLeftOut(*c, leak, when, e.name)) return false;
      cells_with_states_left_out.insert(v.cell);
      return true;
    };
    if (v.kind == "table" && std::regex_match(v.entry, sm, table_re)) {
      e.subject = check::UnmetSubject{v.cell, sm[2], sm[1]};
      const liberty::Timing *t = findTiming(written, v.cell, sm[1], sm[2]);
      if (!t) continue;  // arc left out
      auto k = check::tableKindFromString(sm[3]);
      const auto &tab = tableOf(*t, *k);
      if (!tab) throw Error("written library lacks " + std::string(sm[3]) + " of " + v.cell);
      // The independent run's point (a kit breakpoint, named by its kit indices) must be a
      // breakpoint of the written table, which may hold more: it is found by value, and the entry
      // is named by its place in the written table.
      auto i = breakpointIndex(tab->index_1, v.transition_s / tu);
      auto j = breakpointIndex(tab->index_2, v.load_F / cu);
      if (!i || !j)
        throw Error(e.name + ": the independent run's point (" + number(v.transition_s / tu) + ", " +
                    number(v.load_F / cu) + ") is not a breakpoint of the written table");
      e.name = "cell(" + v.cell + ")/pin(" + std::string(sm[1]) + ")/timing(" + std::string(sm[2]) + ")/" +
               std::string(sm[3]) + "[" + std::to_string(*i) + "][" + std::to_string(*j) + "]";
      e.quantity = Q::time;
      e.written = tab->at(*i, *j) * tu;
      e.rerun = v.value;
    } else if (v.kind == "leakage_pg_pin" && std::regex_match(v.entry, sm, pg_re)) {
      const std::string when = sm[1], pg = sm[2];
      if (leftOut(when)) continue;
      e.subject = check::UnmetSubject{v.cell, "", "", when};
      const double volts = pgPinVoltage(written, *c, pg);
      if (volts == 0.0) continue;  // a pin at 0 V: its power is 0 by definition; its current is checked
      auto it = currents.find(v.cell);
      if (it == currents.end() || !it->second.count(when) || !it->second.at(when).count(pg))
        throw Error(e.name + ": no pg_current written for it");
      e.quantity = Q::power;
      e.written = volts * it->second.at(when).at(pg);
      e.rerun = v.value;
    } else if (v.kind == "leakage_pg_current" && std::regex_match(v.entry, sm, current_re)) {
      const std::string when = sm[1], pg = sm[2];
      if (leftOut(when)) continue;
      e.subject = check::UnmetSubject{v.cell, "", "", when};
      auto it = currents.find(v.cell);
      if (it == currents.end() || !it->second.count(when) || !it->second.at(when).count(pg))
        throw Error(e.name + ": no pg_current written for it");
      e.quantity = Q::current;
      e.written = it->second.at(when).at(pg);
      e.rerun = v.value;
    } else if (v.kind == "leakage" && std::regex_match(v.entry, sm, state_re)) {
      if (leftOut(sm[1])) continue;
      e.subject = check::UnmetSubject{v.cell, "", "", sm[1]};
      e.quantity = Q::power;
      auto it = leak.find(v.cell);
      if (it == leak.end() || !it->second.count(sm[1])) throw Error(e.name + ": no such state in the written library");
      e.written = it->second.at(sm[1]);
      e.rerun = v.value;
      indep_state_totals[v.cell].push_back(v.value);
    } else if (v.kind == "capacitance" && std::regex_match(v.entry, sm, cap_re)) {
      const liberty::Pin *p = c->findPin(sm[1]);
      if (!p) throw Error(e.name + ": no such pin in the written library");
      const auto &val = sm[2] == "rise_capacitance" ? p->rise_capacitance : p->fall_capacitance;
      if (!val) throw Error(e.name + ": not written");
      e.quantity = Q::capacitance;
      e.written = *val * cu;
      e.rerun = v.value;
      indep_caps[v.cell][sm[1]][sm[2]] = v.value;
    } else if (v.kind == "timing_sense" && std::regex_match(v.entry, sm, std::regex(R"(pin\((\w+)\)/timing\((\w+)\)/timing_sense)"))) {
      const liberty::Timing *t = findTiming(written, v.cell, sm[1], sm[2]);
      if (!t) continue;
      e.subject = check::UnmetSubject{v.cell, sm[2], sm[1]};
      e.quantity = Q::timing_sense;
      e.written_sense = t->timing_sense ? liberty::toString(*t->timing_sense) : "(none)";
      e.rerun_sense = v.text;
    } else {
      throw Error("independent value '" + v.entry + "' of kind '" + v.kind + "' is not understood");
    }
    out.push_back(e);
  }
  // Every written pin capacitance has its independent runs, and capacitance (the mean of rise and
  // fall, the kit Liberty's convention) is judged against the mean of the two independent edges.
  for (const auto &c : written.cells) {
    bool checked = false;
    for (const auto &v : m.independent) checked = checked || v.cell == c.name;
    if (!checked) continue;  // no independent run of this cell at all: the gate has nothing of it to judge
    for (const auto &p : c.pins) {
      if (!p.capacitance && !p.rise_capacitance && !p.fall_capacitance) continue;
      const std::string name = "cell(" + c.name + ")/pin(" + p.name + ")/capacitance";
      const auto &runs = indep_caps[c.name][p.name];
      for (const char *k : {"rise_capacitance", "fall_capacitance"})
        if (!runs.count(k)) throw Error("cell(" + c.name + ")/pin(" + p.name + ")/" + k + ": no independent run");
      if (!p.capacitance) throw Error(name + ": not written");
      check::SelfCheckGate::Entry e;
      e.name = name;
      e.subject = check::UnmetSubject{c.name, "", ""};
      e.quantity = Q::capacitance;
      e.written = *p.capacitance * cu;
      e.rerun = 0.5 * (runs.at("rise_capacitance") + runs.at("fall_capacitance"));
      out.push_back(e);
    }
  }
  // cell_leakage_power against the mean of the independent state totals.
  for (const auto &[cell, totals] : indep_state_totals) {
    const liberty::Cell *c = written.findCell(cell);
    if (!c->cell_leakage_power) {
      // Not written because a state was left out (its row is on the list); with every state written
      // it must be there.
      if (!cells_with_states_left_out.count(cell)) throw Error("cell(" + cell + "): cell_leakage_power not written");
      continue;
    }
    check::SelfCheckGate::Entry e;
    e.name = "cell(" + cell + ")/cell_leakage_power";
    e.subject = check::UnmetSubject{cell, "", ""};
    e.quantity = Q::power;
    e.written = *c->cell_leakage_power * lu;
    double s = 0.0;
    for (double x : totals) s += x;
    e.rerun = s / totals.size();
    out.push_back(e);
  }
  return out;
}

std::vector<StaLeakageRow> staLeakageRows(const liberty::Library &written, const std::string &lib_path,
                                          const Measurements &m, const std::string &run_dir) {
  if (m.netlist_kinds.empty()) throw Error("measurements name no netlist kind");
  const auto totals = writtenStateLeakage(written);
  std::vector<StaLeakageRow> rows;
  for (const auto &c : written.cells) {
    const auto &cm = m.char_results.at(m.model_set).at(m.netlist_kinds.back()).at(c.name);
    for (const auto &st : cm.leakage) {
      if (stateLeftOut(c, totals, st.when, "cell(" + c.name + ")")) continue;
      sta::StaLeakageQuery q;
      q.liberty = lib_path;
      q.cell = c.name;
      for (const auto &[p, v] : st.inputs) q.state.emplace_back(p, v);
      q.run_dir = run_dir + "/" + c.name + "_" + st.when;
      rows.push_back({c.name, st.when, sta::StaLeakage::run(q), totals.at(c.name).at(st.when)});
    }
  }
  if (rows.empty()) throw Error("no leakage state to give to OpenSTA");
  return rows;
}

RunGates judgeRun(const Spec &spec, const liberty::Library &kit, const liberty::Library &written,
                  const Measurements &m, const std::vector<std::string> &netlist_kinds, const std::string &which) {
  RunGates g;
  const double tu = unitSi(written.time_unit, "time_unit", written);
  auto want = [&](const char *name) { return which.empty() || which == name; };
  if (want("kit-median"))
    g.kit_median = check::KitMedianGate::run(kitMedianPairs(kit, m, netlist_kinds),
                                             check::KitMedianGate::Limits::fromSpec(spec), tu);
  if (want("unseen"))
    g.unseen = check::UnseenPointsGate::run(unseenGatePoints(written, m),
                                            check::UnseenPointsGate::Limits::fromSpec(spec), tu);
  if (want("leakage")) {
    std::vector<check::LeakageGate::PgPinEntry> pg;
    std::vector<check::LeakageGate::StateEntry> st;
    leakageGateEntries(written, kit, m, pg, st);
    g.leakage = check::LeakageGate::run(pg, st, check::LeakageGate::boundFromSpec(spec));
  }
  if (!want("self-check")) return g;
  const auto tol = check::SelfCheckGate::Tolerances::fromSpec(spec);
  g.self_check = check::SelfCheckGate::run(selfCheckEntries(written, m), tol);
  return g;
}

}  // namespace wulk::flow
