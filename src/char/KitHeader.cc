#include "char/KitHeader.h"

#include "util/Error.h"

namespace wulk::characterisation {

const KitCell &KitHeader::cell(const std::string &name) const {
  for (const auto &c : cells)
    if (c.name == name) return c;
  throw Error("kit header of library " + library + ": no cell " + name);
}

namespace {

template <class T>
T need(const std::optional<T> &v, const std::string &what, const liberty::Library &lib) {
  if (!v) throw Error("in " + lib.loc.str() + ", inside library(" + lib.name + "): missing " + what);
  return *v;
}

std::vector<double> scaled(const std::vector<double> &v, double s) {
  std::vector<double> o;
  for (double x : v) o.push_back(x * s);
  return o;
}

}  // namespace

KitHeader readKitHeader(const liberty::Library &kit, const std::vector<std::string> &cells) {
  KitHeader h;
  h.library = kit.name;
  h.time_unit_s = need(kit.time_unit, "time_unit", kit).si();
  h.capacitive_load_unit_F = need(kit.capacitive_load_unit, "capacitive_load_unit", kit).si();
  h.leakage_power_unit_W = need(kit.leakage_power_unit, "leakage_power_unit", kit).si();
  h.voltage_unit_V = need(kit.voltage_unit, "voltage_unit", kit).si();
  auto &th = h.thresholds;
  th.input_rise = need(kit.input_threshold_pct_rise, "input_threshold_pct_rise", kit) / 100.0;
  th.input_fall = need(kit.input_threshold_pct_fall, "input_threshold_pct_fall", kit) / 100.0;
  th.output_rise = need(kit.output_threshold_pct_rise, "output_threshold_pct_rise", kit) / 100.0;
  th.output_fall = need(kit.output_threshold_pct_fall, "output_threshold_pct_fall", kit) / 100.0;
  th.slew_lower_rise = need(kit.slew_lower_threshold_pct_rise, "slew_lower_threshold_pct_rise", kit) / 100.0;
  th.slew_upper_rise = need(kit.slew_upper_threshold_pct_rise, "slew_upper_threshold_pct_rise", kit) / 100.0;
  th.slew_lower_fall = need(kit.slew_lower_threshold_pct_fall, "slew_lower_threshold_pct_fall", kit) / 100.0;
  th.slew_upper_fall = need(kit.slew_upper_threshold_pct_fall, "slew_upper_threshold_pct_fall", kit) / 100.0;
  // Liberty: a missing slew_derate_from_library means 1.0.
  th.slew_derate = kit.slew_derate_from_library.value_or(1.0);

  h.operating_conditions = need(kit.default_operating_conditions, "default_operating_conditions", kit);
  const liberty::OperatingConditions *oc = nullptr;
  for (const auto &o : kit.operating_conditions)
    if (o.name == h.operating_conditions) oc = &o;
  if (!oc)
    throw Error("in " + kit.loc.str() + ", inside library(" + kit.name + "): default_operating_conditions \"" +
                h.operating_conditions + "\" has no operating_conditions group");
  if (!oc->voltage || !oc->temperature || !oc->process)
    throw Error("in " + oc->loc.str() + ", inside library(" + kit.name + ")/operating_conditions(" + oc->name +
                "): missing voltage, temperature or process");
  h.voltage_V = *oc->voltage * h.voltage_unit_V;
  h.temperature_C = *oc->temperature;
  h.process = *oc->process;
  h.voltage_map = kit.voltage_map;
  for (auto &v : h.voltage_map) v.second *= h.voltage_unit_V;

  if (kit.normalized_driver_waveforms.empty())
    throw Error("in " + kit.loc.str() + ", inside library(" + kit.name + "): no normalized_driver_waveform");
  // One waveform: it is the library's. Several: the one without driver_waveform_name is the
  // library default.
  const liberty::NormalizedDriverWaveform *dw = &kit.normalized_driver_waveforms.front();
  if (kit.normalized_driver_waveforms.size() > 1) {
    dw = nullptr;
    for (const auto &w : kit.normalized_driver_waveforms)
      if (!w.driver_waveform_name) dw = &w;
    if (!dw)
      throw Error("in " + kit.loc.str() + ", inside library(" + kit.name +
                  "): several normalized_driver_waveform groups and none without driver_waveform_name");
  }
  h.driver_waveform_name = dw->driver_waveform_name.value_or("");
  h.driver.transitions_s = scaled(dw->table.index_1, h.time_unit_s);
  h.driver.voltages = dw->table.index_2;
  h.driver.times_s = scaled(dw->table.values, h.time_unit_s);

  for (const auto &name : cells) {
    const liberty::Cell *c = kit.findCell(name);
    if (!c) throw Error("in " + kit.loc.str() + ", inside library(" + kit.name + "): no cell " + name);
    std::string cw = "in " + c->loc.str() + ", inside library(" + kit.name + ")/cell(" + name + ")";
    KitCell kc;
    kc.name = name;
    for (const auto &pg : c->pg_pins) {
      KitPgPin p;
      p.name = pg.name;
      p.pg_type = pg.pg_type.value_or("");
      if (!pg.voltage_name) throw Error(cw + "/pg_pin(" + pg.name + "): no voltage_name");
      p.voltage_name = *pg.voltage_name;
      auto v = kit.voltageOf(p.voltage_name);
      if (!v) throw Error(cw + "/pg_pin(" + pg.name + "): voltage_name " + p.voltage_name + " not in voltage_map");
      p.voltage_V = *v * h.voltage_unit_V;
      kc.pg_pins.push_back(p);
    }
    for (const auto &lp : c->leakage_powers)
      if (lp.when) kc.leakage_when.push_back(*lp.when);
    for (const auto &pin : c->pins) {
      std::string dir = pin.direction.value_or("");
      if (dir == "input") kc.inputs.push_back(pin.name);
      if (dir != "output") continue;
      if (!kc.output.empty()) throw Error(cw + ": more than one output pin (" + kc.output + ", " + pin.name + ")");
      kc.output = pin.name;
      std::string pw = cw + "/pin(" + pin.name + ")";
      if (!pin.function) throw Error(pw + ": no function");
      kc.function = *pin.function;
      kc.related_power_pin = pin.related_power_pin.value_or("");
      kc.related_ground_pin = pin.related_ground_pin.value_or("");
      for (const auto &t : pin.timings) {
        std::string tw = "in " + t.loc.str() + ", inside library(" + kit.name + ")/cell(" + name + ")/pin(" +
                         pin.name + ")/timing";
        KitArc a;
        a.related_pin = t.related_pin;
        a.pin = pin.name;
        a.timing_type = t.timing_type.value_or("combinational");
        a.timing_sense = t.timing_sense ? liberty::toString(*t.timing_sense) : "";
        const liberty::Table *ref = nullptr;
        for (const auto *tab : {&t.cell_rise, &t.cell_fall, &t.rise_transition, &t.fall_transition}) {
          if (!*tab) throw Error(tw + ": missing one of cell_rise, cell_fall, rise_transition, fall_transition");
          if (!ref) {
            ref = &**tab;
          } else if ((*tab)->index_1 != ref->index_1 || (*tab)->index_2 != ref->index_2) {
            throw Error("in " + (*tab)->loc.str() + ", inside library(" + kit.name + ")/cell(" + name + ")/pin(" +
                        pin.name + ")/timing: tables of the arc differ in breakpoints");
          }
        }
        if (ref->index_1.empty() || ref->index_2.empty()) throw Error(tw + ": table without index_1 or index_2");
        a.index_1_s = scaled(ref->index_1, h.time_unit_s);
        a.index_2_F = scaled(ref->index_2, h.capacitive_load_unit_F);
        kc.arcs.push_back(a);
      }
    }
    if (kc.output.empty()) throw Error(cw + ": no output pin");
    if (kc.arcs.empty()) throw Error(cw + ": output pin " + kc.output + " has no timing group");
    h.cells.push_back(kc);
  }
  return h;
}

}  // namespace wulk::characterisation
