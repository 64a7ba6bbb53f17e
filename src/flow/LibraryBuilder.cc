#include "flow/LibraryBuilder.h"

#include <cmath>
#include <cstdio>
#include <map>
#include <numeric>

#include "util/Error.h"

namespace wulk::flow {

using liberty::Library;

std::string stateKey(const std::string &cell, const std::string &when) { return cell + "|" + when; }

std::string arcKey(const std::string &cell, const std::string &related_pin, const std::string &pin) {
  return cell + "/" + related_pin + "/" + pin;
}

namespace {

double unitSi(const std::optional<liberty::Unit> &u, const char *what, const Library &kit) {
  if (!u) throw Error("kit library " + kit.name + " has no " + what);
  return u->si();
}

liberty::ast::Node simpleString(const std::string &name, const std::string &value) {
  liberty::ast::Node n;
  n.kind = liberty::ast::Node::Kind::simple_attribute;
  n.name = name;
  liberty::ast::Value v;
  v.kind = liberty::ast::Value::Kind::string;
  v.text = value;
  n.values.push_back(v);
  return n;
}

liberty::ast::Node simpleNumber(const std::string &name, double x) {
  liberty::ast::Node n;
  n.kind = liberty::ast::Node::Kind::simple_attribute;
  n.name = name;
  liberty::ast::Value v;
  v.kind = liberty::ast::Value::Kind::number;
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.10g", x == 0.0 ? 0.0 : x);  // no "-0"
  v.text = buf;
  n.values.push_back(v);
  return n;
}

// Attributes that describe what a cell or pin is, not how it performs: taken from the kit as they
// stand (Liberty's names; Liberty Reference Manual, cell and pin group attributes).
const char *const kCellStructure[] = {"is_isolation_cell", "is_level_shifter", "always_on", "switch_cell_type",
                                      "retention_cell"};
const char *const kPinStructure[] = {"isolation_cell_data_pin", "isolation_cell_enable_pin", "level_shifter_data_pin",
                                     "level_shifter_enable_pin", "always_on", "switch_pin", "retention_pin"};

template <std::size_t N>
void copyStructure(const liberty::Extras &from, const char *const (&names)[N], liberty::Extras &to,
                   const std::string &where) {
  for (const char *name : names)
    for (const auto &n : from.nodes)
      if (n.name == name) {
        if (n.kind != liberty::ast::Node::Kind::simple_attribute || n.values.size() != 1)
          throw Error(where + ": the kit's " + name + " is not a simple attribute with one value (" + n.loc.str() + ")");
        liberty::ast::Node c = n;
        c.children.clear();
        to.nodes.push_back(c);
      }
}

const CellMeasurement &measured(const Measurements &m, const BuildChoice &c, const std::string &cell) {
  auto ms = m.char_results.find(c.model_set);
  if (ms == m.char_results.end()) throw Error("measurements hold no results for model set " + c.model_set);
  auto nk = ms->second.find(c.netlist_kind);
  if (nk == ms->second.end())
    throw Error("measurements hold no " + c.netlist_kind + " results for model set " + c.model_set);
  auto ce = nk->second.find(cell);
  if (ce == nk->second.end())
    throw Error("measurements hold no " + c.netlist_kind + "/" + c.model_set + " results for cell " + cell);
  return ce->second;
}

/// Kit table of the arc's cell_rise, for its template name; the breakpoints come from the measurement.
const liberty::Timing *kitTiming(const liberty::Cell &kc, const std::string &pin, const std::string &related) {
  const liberty::Pin *p = kc.findPin(pin);
  if (!p) return nullptr;
  for (const auto &t : p->timings)
    if (t.related_pin == related) return &t;
  return nullptr;
}

// Each table is written with its own index_1 and index_2 (the arc's grid: the kit's breakpoints and
// those the characterisation added), which Liberty lets a table give in place of its template's. So
// the template must still say what the axes are.
void checkTemplateAxes(const Library &kit, const std::string &template_name, const std::string &where) {
  const liberty::LuTableTemplate *tpl = kit.findTemplate(template_name);
  if (!tpl) throw Error(where + ": the kit has no lu_table_template " + template_name);
  if (tpl->variable_1 != "input_net_transition" || tpl->variable_2 != "total_output_net_capacitance")
    throw Error(where + ": lu_table_template " + template_name + " has variable_1 '" + tpl->variable_1 +
                "' and variable_2 '" + tpl->variable_2 +
                "'; the measured tables are input_net_transition by total_output_net_capacitance");
}

void checkIncreasing(const std::vector<double> &x, const std::string &what) {
  if (x.empty()) throw Error(what + " is empty");
  for (std::size_t i = 1; i < x.size(); ++i)
    if (!(x[i] > x[i - 1])) throw Error(what + " does not increase at entry " + std::to_string(i));
}

liberty::Table makeTable(const std::string &template_name, const NldmArc &arc, const std::string &kind,
                         double time_unit_s, double cap_unit_F, const std::string &where) {
  auto it = arc.tables_s.find(kind);
  if (it == arc.tables_s.end()) throw Error(where + ": measurements hold no " + kind + " table");
  const auto &v = it->second;
  if (v.size() != arc.index_1_s.size() * arc.index_2_F.size())
    throw Error(where + ": " + kind + " has " + std::to_string(v.size()) + " values for a " +
                std::to_string(arc.index_1_s.size()) + "x" + std::to_string(arc.index_2_F.size()) + " grid");
  checkIncreasing(arc.index_1_s, where + ": index_1 of " + kind);
  checkIncreasing(arc.index_2_F, where + ": index_2 of " + kind);
  liberty::Table t;
  t.template_name = template_name;
  for (double x : arc.index_1_s) t.index_1.push_back(x / time_unit_s);
  for (double x : arc.index_2_F) t.index_2.push_back(x / cap_unit_F);
  for (double x : v) {
    if (!std::isfinite(x)) throw Error(where + ": " + kind + " holds a value that is not a finite number");
    t.values.push_back(x / time_unit_s);
  }
  return t;
}

}  // namespace

Library buildLibrary(const Library &kit, const Measurements &m, const BuildChoice &choice) {
  const double time_unit_s = unitSi(kit.time_unit, "time_unit", kit);
  const double cap_unit_F = unitSi(kit.capacitive_load_unit, "capacitive_load_unit", kit);
  const double leak_unit_W = unitSi(kit.leakage_power_unit, "leakage_power_unit", kit);

  Library lib;
  lib.name = choice.library_name;
  lib.delay_model = "table_lookup";
  lib.time_unit = kit.time_unit;
  lib.voltage_unit = kit.voltage_unit;
  lib.current_unit = kit.current_unit;
  lib.leakage_power_unit = kit.leakage_power_unit;
  lib.pulling_resistance_unit = kit.pulling_resistance_unit;
  lib.capacitive_load_unit = kit.capacitive_load_unit;
  lib.input_threshold_pct_rise = kit.input_threshold_pct_rise;
  lib.input_threshold_pct_fall = kit.input_threshold_pct_fall;
  lib.output_threshold_pct_rise = kit.output_threshold_pct_rise;
  lib.output_threshold_pct_fall = kit.output_threshold_pct_fall;
  lib.slew_lower_threshold_pct_rise = kit.slew_lower_threshold_pct_rise;
  lib.slew_lower_threshold_pct_fall = kit.slew_lower_threshold_pct_fall;
  lib.slew_upper_threshold_pct_rise = kit.slew_upper_threshold_pct_rise;
  lib.slew_upper_threshold_pct_fall = kit.slew_upper_threshold_pct_fall;
  lib.slew_derate_from_library = kit.slew_derate_from_library;
  lib.nom_process = kit.nom_process;
  lib.nom_temperature = kit.nom_temperature;
  lib.nom_voltage = kit.nom_voltage;
  lib.default_operating_conditions = kit.default_operating_conditions;
  if (!kit.default_operating_conditions)
    throw Error("kit library " + kit.name + " has no default_operating_conditions");
  for (const auto &oc : kit.operating_conditions)
    if (oc.name == *kit.default_operating_conditions) {
      liberty::OperatingConditions o = oc;
      o.extras = {};
      lib.operating_conditions.push_back(o);
    }
  if (lib.operating_conditions.empty())
    throw Error("kit library " + kit.name + " has no operating_conditions(" + *kit.default_operating_conditions + ")");
  for (const auto &w : kit.normalized_driver_waveforms) {
    liberty::NormalizedDriverWaveform d = w;
    d.extras = {};
    lib.normalized_driver_waveforms.push_back(d);
  }

  std::set<std::string> voltage_names, templates;
  for (const auto &w : lib.normalized_driver_waveforms) templates.insert(w.template_name);

  for (const auto &cell_name : choice.cells) {
    const liberty::Cell *kc = kit.findCell(cell_name);
    if (!kc) throw Error("kit library " + kit.name + " has no cell " + cell_name);
    const CellMeasurement &cm = measured(m, choice, cell_name);
    auto lay = m.layout.find(cell_name);
    if (lay == m.layout.end()) throw Error("measurements hold no layout facts for cell " + cell_name);

    liberty::Cell c;
    c.name = cell_name;
    c.area = lay->second.area_um2;
    for (const auto &pg : kc->pg_pins) {
      liberty::PgPin p = pg;
      p.extras = {};
      c.pg_pins.push_back(p);
      if (p.voltage_name) voltage_names.insert(*p.voltage_name);
    }
    for (const char *attr : {"driver_waveform_rise", "driver_waveform_fall"})
      for (const auto &n : kc->extras.nodes)
        if (n.name == attr && !n.values.empty()) c.extras.nodes.push_back(simpleString(attr, n.values[0].text));
    copyStructure(kc->extras, kCellStructure, c.extras, "cell(" + cell_name + ")");

    for (const auto &kp : kc->pins) {
      liberty::Pin p;
      p.name = kp.name;
      p.direction = kp.direction;
      p.related_power_pin = kp.related_power_pin;
      p.related_ground_pin = kp.related_ground_pin;
      const std::string where = "cell(" + cell_name + ")/pin(" + kp.name + ")";
      copyStructure(kp.extras, kPinStructure, p.extras, where);
      if (kp.direction && *kp.direction == "input") {
        auto pc = cm.pin_caps.find(kp.name);
        if (pc == cm.pin_caps.end()) throw Error(where + ": measurements hold no pin capacitance");
        // rise_ and fall_capacitance per input edge (slew-window charge over the window's swing);
        // capacitance is their mean, as in the kit's Liberty (docs/SPEC.md, section 2).
        p.rise_capacitance = pc->second.rise_F / cap_unit_F;
        p.fall_capacitance = pc->second.fall_F / cap_unit_F;
        p.capacitance = pc->second.capacitance_F() / cap_unit_F;
      } else {
        p.function = kp.function;
        p.power_down_function = kp.power_down_function;
        for (const auto &arc : cm.arcs) {
          if (arc.pin != kp.name) continue;
          if (choice.left_out_arcs.count(arcKey(cell_name, arc.related_pin, arc.pin))) continue;
          const liberty::Timing *kt = kitTiming(*kc, arc.pin, arc.related_pin);
          if (!kt || !kt->cell_rise) throw Error(where + ": the kit has no timing group for related_pin " + arc.related_pin);
          const std::string tw = where + "/timing(related_pin " + arc.related_pin + ")";
          checkTemplateAxes(kit, kt->cell_rise->template_name, tw);
          liberty::Timing t;
          t.related_pin = arc.related_pin;
          t.timing_type = "combinational";
          t.timing_sense = liberty::timingSenseFromString(arc.timing_sense);
          if (!t.timing_sense) throw Error(tw + ": measured timing_sense '" + arc.timing_sense + "' is not Liberty's");
          const std::string tpl = kt->cell_rise->template_name;
          templates.insert(tpl);
          t.cell_rise = makeTable(tpl, arc, "cell_rise", time_unit_s, cap_unit_F, tw);
          t.cell_fall = makeTable(tpl, arc, "cell_fall", time_unit_s, cap_unit_F, tw);
          t.rise_transition = makeTable(tpl, arc, "rise_transition", time_unit_s, cap_unit_F, tw);
          t.fall_transition = makeTable(tpl, arc, "fall_transition", time_unit_s, cap_unit_F, tw);
          // The largest load the tables were measured at is the pin's limit; beyond it they extrapolate.
          p.max_capacitance = arc.index_2_F.back() / cap_unit_F;
          p.timings.push_back(t);
        }
      }
      c.pins.push_back(p);
    }

    if (cm.leakage.empty()) throw Error("cell(" + cell_name + "): measurements hold no leakage states");
    const double current_unit_A = unitSi(kit.current_unit, "current_unit", kit);
    double sum_W = 0.0;
    bool all_states = true;
    for (const auto &st : cm.leakage) {
      sum_W += st.total_W;
      if (choice.left_out_states.count(stateKey(cell_name, st.when))) {
        all_states = false;
        continue;
      }
      // Per state, the total in one leakage_power group without related_pg_pin, and the split per
      // pg_pin as Liberty's leakage_current group with one pg_current per pin. OpenSTA 3.1 counts
      // only leakage_power groups without related_pg_pin or with a primary_power pin, so a split
      // into leakage_power groups per pin would lose the backup_power (KAPWR) and nwell (VPB)
      // shares there; leakage_current is read without a warning and left out of its total.
      liberty::LeakagePower lp;
      lp.when = st.when;
      lp.value = st.total_W / leak_unit_W;
      c.leakage_powers.push_back(lp);
      liberty::ast::Node lc;
      lc.kind = liberty::ast::Node::Kind::group;
      lc.name = "leakage_current";
      lc.children.push_back(simpleString("when", st.when));
      for (const auto &kpg : kc->pg_pins) {
        auto it = st.pg_pin_current_A.find(kpg.name);
        if (it == st.pg_pin_current_A.end())
          throw Error("cell(" + cell_name + ") state " + st.when + ": no current measured for pg_pin " + kpg.name);
        liberty::ast::Node pc;
        pc.kind = liberty::ast::Node::Kind::group;
        pc.name = "pg_current";
        liberty::ast::Value pin;
        pin.kind = liberty::ast::Value::Kind::string;
        pin.text = kpg.name;
        pc.values.push_back(pin);
        pc.children.push_back(simpleNumber("value", it->second / current_unit_A));
        lc.children.push_back(pc);
      }
      c.extras.nodes.push_back(lc);
    }
    // Equal probability of every state: "A Comparative Analysis of Gate Leakage and Performance of
    // High-K Nanoscale CMOS Logic Gates", Section 4.1, Eq. 3.
    // The mean over every state, so only when every state is written.
    if (all_states) c.cell_leakage_power = sum_W / cm.leakage.size() / leak_unit_W;
    lib.cells.push_back(c);
  }

  for (const auto &[name, v] : kit.voltage_map)
    if (voltage_names.count(name)) lib.voltage_map.emplace_back(name, v);
  // A table whose grid has breakpoints added no longer has its kit template's size; ABC's Liberty
  // reader (Yosys abc -liberty) stops on such a table, and the Liberty Reference Manual makes a
  // table's size that of its template. Each such shape gets a template of its own, named after the
  // kit's with the shape appended (del_1_7_7_8x7), with the kit template's variables and the
  // first such table's breakpoints; every table still gives its own index_1 and index_2.
  std::map<std::string, liberty::LuTableTemplate> derived;
  for (auto &c : lib.cells)
    for (auto &p : c.pins)
      for (auto &t : p.timings)
        for (auto *tab : {&t.cell_rise, &t.cell_fall, &t.rise_transition, &t.fall_transition}) {
          if (!*tab) continue;
          const liberty::LuTableTemplate *kt = kit.findTemplate((*tab)->template_name);
          if (!kt) throw Error("kit library " + kit.name + " has no lu_table_template " + (*tab)->template_name);
          if (kt->index_1.size() == (*tab)->index_1.size() && kt->index_2.size() == (*tab)->index_2.size()) continue;
          const std::string name = kt->name + "_" + std::to_string((*tab)->index_1.size()) + "x" +
                                   std::to_string((*tab)->index_2.size());
          if (kit.findTemplate(name)) throw Error("kit library " + kit.name + " already has a template named " + name);
          if (!derived.count(name)) {
            liberty::LuTableTemplate d = *kt;
            d.extras = {};
            d.name = name;
            d.index_1 = (*tab)->index_1;
            d.index_2 = (*tab)->index_2;
            derived[name] = d;
          }
          (*tab)->template_name = name;
        }
  std::set<std::string> used;
  for (const auto &w : lib.normalized_driver_waveforms) used.insert(w.template_name);
  for (const auto &c : lib.cells)
    for (const auto &p : c.pins)
      for (const auto &t : p.timings)
        for (const auto *tab : {&t.cell_rise, &t.cell_fall, &t.rise_transition, &t.fall_transition})
          if (*tab) used.insert((*tab)->template_name);
  for (const auto &t : kit.lu_table_templates)
    if (templates.count(t.name) && used.count(t.name)) {
      liberty::LuTableTemplate tt = t;
      tt.extras = {};
      lib.lu_table_templates.push_back(tt);
    }
  for (const auto &[name, d] : derived) lib.lu_table_templates.push_back(d);
  return lib;
}

}  // namespace wulk::flow
