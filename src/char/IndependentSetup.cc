#include "char/IndependentSetup.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>

#include "util/Error.h"

namespace wulk::characterisation {

namespace {

using liberty::ast::Node;
using liberty::ast::Value;

// "in FILE, line N, inside PATH: " for a node of the kit Liberty.
std::string where(const liberty::ast::SourceLoc &loc, const std::string &path) {
  return "in " + loc.str() + ", inside " + path + ": ";
}

const Node *simple(const Node &group, const std::string &name) {
  const Node *found = nullptr;
  for (const auto &c : group.children)
    if (c.kind == Node::Kind::simple_attribute && c.name == name) found = &c;   // an attribute written twice: the last
  return found;
}

double number(const Value &v, const std::string &what, const std::string &path) {
  const char *b = v.text.c_str();
  char *e = nullptr;
  errno = 0;
  double x = std::strtod(b, &e);
  if (v.text.empty() || e != b + v.text.size() || errno == ERANGE || !std::isfinite(x))
    throw Error(where(v.loc, path) + what + ": '" + v.text + "' is not a number");
  return x;
}

std::string text(const Node &n, const std::string &path) {
  if (n.values.size() != 1) throw Error(where(n.loc, path) + n.name + " needs one value");
  return n.values[0].text;
}

double pct(const Node &lib, const std::string &name, const std::string &path) {
  const Node *n = simple(lib, name);
  if (!n) throw Error(where(lib.loc, path) + "no " + name);
  if (n->values.size() != 1) throw Error(where(n->loc, path) + name + " needs one value");
  double v = number(n->values[0], name, path);
  if (!(v > 0.0 && v < 100.0)) throw Error(where(n->loc, path) + name + " " + n->values[0].text + " is not within (0, 100)");
  return v;
}

// voltage_unit "1V", "100mV", "10mV", "1mV": volts per unit of voltage_map.
double voltageUnit(const Node &lib, const std::string &path) {
  const Node *n = simple(lib, "voltage_unit");
  if (!n) throw Error(where(lib.loc, path) + "no voltage_unit");
  std::string s = text(*n, path);
  const char *b = s.c_str();
  char *e = nullptr;
  double scale = std::strtod(b, &e);
  std::string suffix(e);
  if (e == b || !(scale > 0.0) || (suffix != "V" && suffix != "mV"))
    throw Error(where(n->loc, path) + "voltage_unit \"" + s + "\" is not a number followed by V or mV");
  return suffix == "V" ? scale : scale * 1e-3;
}

}  // namespace

double IndependentSetup::high(const std::string &pin) const {
  auto p = related_power.find(pin);
  if (p == related_power.end()) throw Error("cell " + cell + " of " + liberty_path + ": pin " + pin + " has no related_power_pin");
  auto v = supply_V.find(p->second);
  if (v == supply_V.end())
    throw Error("cell " + cell + " of " + liberty_path + ": related_power_pin " + p->second + " of pin " + pin + " is not a pg_pin");
  return v->second;
}

double IndependentSetup::low(const std::string &pin) const {
  auto p = related_ground.find(pin);
  if (p == related_ground.end()) throw Error("cell " + cell + " of " + liberty_path + ": pin " + pin + " has no related_ground_pin");
  auto v = supply_V.find(p->second);
  if (v == supply_V.end())
    throw Error("cell " + cell + " of " + liberty_path + ": related_ground_pin " + p->second + " of pin " + pin + " is not a pg_pin");
  return v->second;
}

IndependentSetup readIndependentSetup(const liberty::ast::File &kit, const std::string &cell) {
  const Node *lib = nullptr;
  for (const auto &n : kit.top)
    if (n.kind == Node::Kind::group && n.name == "library") lib = &n;
  if (!lib) throw Error("in " + kit.path + ": no library group");
  IndependentSetup s;
  s.liberty_path = kit.path;
  s.library = lib->values.empty() ? "" : lib->values[0].text;
  s.cell = cell;
  const std::string lp = "library(" + s.library + ")";

  // Temperature: the default operating_conditions' and nom_temperature; Liberty readers take the
  // former for the library's corner, so both, when written, must say the same.
  std::string oc_name;
  if (const Node *d = simple(*lib, "default_operating_conditions")) oc_name = text(*d, lp);
  bool have_oc = false, have_nom = false;
  double oc_t = 0.0, nom_t = 0.0;
  std::string oc_from, nom_from;
  if (!oc_name.empty()) {
    const Node *oc = nullptr;
    for (const auto &c : lib->children)
      if (c.kind == Node::Kind::group && c.name == "operating_conditions" && !c.values.empty() && c.values[0].text == oc_name)
        oc = &c;
    if (!oc) throw Error(where(lib->loc, lp) + "default_operating_conditions \"" + oc_name + "\" has no operating_conditions group");
    const std::string op = lp + "/operating_conditions(" + oc_name + ")";
    const Node *t = simple(*oc, "temperature");
    if (!t) throw Error(where(oc->loc, op) + "no temperature");
    oc_t = number(t->values.at(0), "temperature", op);
    oc_from = "operating_conditions(" + oc_name + ") temperature, " + t->loc.str();
    have_oc = true;
  }
  if (const Node *t = simple(*lib, "nom_temperature")) {
    nom_t = number(t->values.at(0), "nom_temperature", lp);
    nom_from = "nom_temperature, " + t->loc.str();
    have_nom = true;
  }
  if (!have_oc && !have_nom)
    throw Error(where(lib->loc, lp) + "no temperature: neither default_operating_conditions nor nom_temperature");
  if (have_oc && have_nom && oc_t != nom_t)
    throw Error(where(lib->loc, lp) + "the temperature of " + oc_from + " (" + std::to_string(oc_t) + ") differs from " +
                nom_from + " (" + std::to_string(nom_t) + ")");
  s.temperature_C = have_oc ? oc_t : nom_t;
  s.temperature_from = have_oc ? oc_from : nom_from;

  auto &th = s.thresholds;
  th.input_rise_pct = pct(*lib, "input_threshold_pct_rise", lp);
  th.input_fall_pct = pct(*lib, "input_threshold_pct_fall", lp);
  th.output_rise_pct = pct(*lib, "output_threshold_pct_rise", lp);
  th.output_fall_pct = pct(*lib, "output_threshold_pct_fall", lp);
  th.slew_lower_rise_pct = pct(*lib, "slew_lower_threshold_pct_rise", lp);
  th.slew_upper_rise_pct = pct(*lib, "slew_upper_threshold_pct_rise", lp);
  th.slew_lower_fall_pct = pct(*lib, "slew_lower_threshold_pct_fall", lp);
  th.slew_upper_fall_pct = pct(*lib, "slew_upper_threshold_pct_fall", lp);
  if (!(th.slew_lower_rise_pct < th.slew_upper_rise_pct) || !(th.slew_lower_fall_pct < th.slew_upper_fall_pct))
    throw Error(where(lib->loc, lp) + "a slew_lower_threshold_pct is not below its slew_upper_threshold_pct");
  th.slew_derate = 1.0;   // Liberty's value when slew_derate_from_library is not written
  if (const Node *d = simple(*lib, "slew_derate_from_library")) {
    th.slew_derate = number(d->values.at(0), "slew_derate_from_library", lp);
    if (!(th.slew_derate > 0.0)) throw Error(where(d->loc, lp) + "slew_derate_from_library is not positive");
  }

  const double unit_V = voltageUnit(*lib, lp);
  std::map<std::string, double> vmap;
  for (const auto &c : lib->children)
    if (c.kind == Node::Kind::complex_attribute && c.name == "voltage_map") {
      if (c.values.size() != 2) throw Error(where(c.loc, lp) + "voltage_map needs a name and a voltage");
      vmap[c.values[0].text] = number(c.values[1], "voltage_map(" + c.values[0].text + ")", lp) * unit_V;
    }

  const Node *cg = nullptr;
  for (const auto &c : lib->children)
    if (c.kind == Node::Kind::group && c.name == "cell" && !c.values.empty() && c.values[0].text == cell) cg = &c;
  if (!cg) throw Error(where(lib->loc, lp) + "no cell " + cell);
  const std::string cp = lp + "/cell(" + cell + ")";
  for (const auto &g : cg->children) {
    if (g.kind != Node::Kind::group || g.values.empty()) continue;
    if (g.name == "pg_pin") {
      const std::string name = g.values[0].text, pp = cp + "/pg_pin(" + name + ")";
      const Node *vn = simple(g, "voltage_name");
      if (!vn) throw Error(where(g.loc, pp) + "no voltage_name");
      auto v = vmap.find(text(*vn, pp));
      if (v == vmap.end()) throw Error(where(vn->loc, pp) + "voltage_name " + text(*vn, pp) + " is not in voltage_map");
      s.pg_pins.push_back(name);
      s.supply_V[name] = v->second;
    } else if (g.name == "pin") {
      for (const auto &pv : g.values) {
        const std::string name = pv.text, pp = cp + "/pin(" + name + ")";
        const Node *dir = simple(g, "direction");
        if (!dir) throw Error(where(g.loc, pp) + "no direction");
        const std::string d = text(*dir, pp);
        if (const Node *r = simple(g, "related_power_pin")) s.related_power[name] = text(*r, pp);
        if (const Node *r = simple(g, "related_ground_pin")) s.related_ground[name] = text(*r, pp);
        if (d == "input") {
          s.inputs.push_back(name);
        } else if (d == "output") {
          if (!s.output.empty()) throw Error(where(g.loc, pp) + "a second output pin (the first is " + s.output + ")");
          const Node *f = simple(g, "function");
          if (!f) throw Error(where(g.loc, pp) + "no function");
          s.output = name;
          s.function = text(*f, pp);
        } else {
          throw Error(where(dir->loc, pp) + "direction " + d + ": the independent runs know input and output pins only");
        }
      }
    }
  }
  if (s.output.empty()) throw Error(where(cg->loc, cp) + "no output pin");
  if (s.inputs.empty()) throw Error(where(cg->loc, cp) + "no input pin");
  if (s.pg_pins.empty()) throw Error(where(cg->loc, cp) + "no pg_pin");
  return s;
}

}  // namespace wulk::characterisation
