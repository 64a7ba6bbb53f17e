#include "sta/ChainSpiceDeck.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <optional>
#include <set>
#include <sstream>

#include "liberty/Model.h"
#include "spice/DeckTemplate.h"
#include "util/Error.h"
#include "util/Process.h"

namespace wulk::sta {

namespace {

std::string num(double v) {
  char b[64];
  std::snprintf(b, sizeof b, "%.9g", v);
  return b;
}

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

// The half period of the input is its ramp plus this settling time: long enough for a chain of
// these one-input cells to settle after each edge; the deck checks that every node settled.
constexpr double kSettleS = 5e-9;
constexpr double kFirstEdgeS = 0.1e-9;
// Largest time step: 1 ps, or 1/50 of the ramp when that is shorter.
constexpr double kMaxStepS = 1e-12;
constexpr double kStepsPerRamp = 50.0;
// A node counts as settled within this share of the swing from its rail.
constexpr double kSettleShare = 0.02;

double pct(const std::optional<double> &v, const liberty::Library &lib, const char *name) {
  if (!v) throw Error("library " + lib.name + ": " + name + " is missing");
  return *v / 100.0;
}

// Whether each stage inverts, from the timing_sense of its output pin's arc from its input pin.
std::vector<bool> stageInverts(const ChainDesign &design, const liberty::Library &lib) {
  std::vector<bool> inverts;
  for (const auto &st : design.stages()) {
    const liberty::Pin *out = lib.findCell(st.cell)->findPin(st.out_pin);
    std::optional<liberty::TimingSense> sense;
    for (const auto &t : out->timings)
      if (t.related_pin == st.in_pin && t.timing_sense) sense = t.timing_sense;
    if (!sense || *sense == liberty::TimingSense::non_unate)
      throw Error("inside library(" + lib.name + ")/cell(" + st.cell + ")/pin(" + st.out_pin +
                  ")/timing: no positive_unate or negative_unate arc from pin " + st.in_pin);
    inverts.push_back(*sense == liberty::TimingSense::negative_unate);
  }
  return inverts;
}

}  // namespace

std::vector<std::string> ChainSpiceDeck::subcktPorts(const std::string &text, const std::string &subckt) {
  // Join "+" continuation lines, then look for ".subckt NAME ports...".
  std::istringstream in(text);
  std::string line, joined;
  std::vector<std::string> logical;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!line.empty() && line[0] == '+') {
      joined += " " + line.substr(1);
      continue;
    }
    if (!joined.empty()) logical.push_back(joined);
    joined = line;
  }
  if (!joined.empty()) logical.push_back(joined);
  for (const auto &l : logical) {
    std::istringstream w(l);
    std::string kw, name;
    w >> kw >> name;
    if (lower(kw) != ".subckt" || lower(name) != lower(subckt)) continue;
    std::vector<std::string> ports;
    std::string p;
    while (w >> p) {
      if (p.find('=') != std::string::npos) break;   // parameters follow the ports
      ports.push_back(p);
    }
    return ports;
  }
  return {};
}

std::string ChainSpiceDeck::arrivalName(const std::string &edge, const std::string &node) {
  return "a_" + edge + "_" + node;
}

ChainSpiceDeck ChainSpiceDeck::build(const ChainDesign &design, const liberty::Library &lib,
                                     const ChainSpiceInputs &in, const std::string &circuit_file,
                                     const std::string &out_file) {
  ChainSpiceDeck d;
  const TimedPathSetup &setup = design.setup();
  if (in.cell_netlists.empty()) throw Error("timed path deck: no cell netlist given");
  std::string netlist, includes, netlist_names;
  for (const auto &f : in.cell_netlists) {
    netlist += readFile(f) + "\n";
    includes += ".include " + f + "\n";
    netlist_names += (netlist_names.empty() ? "" : ", ") + f;
  }

  // Supplies: one source per pg_pin name of the chain's cells, at its voltage_map voltage.
  std::map<std::string, double> supplies;
  for (const auto &st : design.stages()) {
    const liberty::Cell *cell = lib.findCell(st.cell);
    for (const auto &pg : cell->pg_pins) {
      std::string vname = pg.voltage_name.value_or(pg.name);
      auto v = lib.voltageOf(vname);
      if (!v) throw Error("inside library(" + lib.name + ")/cell(" + st.cell + ")/pg_pin(" + pg.name +
                          "): voltage_name " + vname + " has no voltage_map entry");
      supplies[pg.name] = *v;
    }
  }
  std::string supply_lines;
  for (const auto &[pg, v] : supplies) supply_lines += "V" + pg + " " + lower(pg) + " 0 " + num(v) + "\n";

  // The swing of the chain's signals: the voltage of the first input pin's related_power_pin.
  const ChainStage &first = design.stages().front();
  const liberty::Pin *pin = lib.findCell(first.cell)->findPin(first.in_pin);
  std::string rpp = pin && pin->related_power_pin ? *pin->related_power_pin : "";
  if (rpp.empty() || !supplies.count(rpp))
    throw Error("inside library(" + lib.name + ")/cell(" + first.cell + ")/pin(" + first.in_pin +
                "): no related_power_pin with a voltage");
  d.vdd = supplies[rpp];

  // Liberty thresholds: the ramp crosses slew_lower..slew_upper in transition * slew_derate.
  if (!lib.slew_lower_threshold_pct_rise || !lib.slew_upper_threshold_pct_rise)
    throw Error("library " + lib.name + ": slew_lower/upper_threshold_pct_rise missing");
  double lower_pct = *lib.slew_lower_threshold_pct_rise;
  double upper_pct = *lib.slew_upper_threshold_pct_rise;
  if (lib.slew_lower_threshold_pct_fall != lib.slew_lower_threshold_pct_rise ||
      lib.slew_upper_threshold_pct_fall != lib.slew_upper_threshold_pct_rise)
    throw Error("library " + lib.name + ": rise and fall slew thresholds differ; the chain's one ramp "
                "shape cannot meet both");
  double derate = lib.slew_derate_from_library.value_or(1.0);
  d.ramp_s = setup.input_transition_ns * 1e-9 * derate / ((upper_pct - lower_pct) / 100.0);
  d.rise_start_s = kFirstEdgeS;
  d.fall_start_s = kFirstEdgeS + d.ramp_s + kSettleS;
  d.stop_s = d.fall_start_s + d.ramp_s + kSettleS;
  d.max_step_s = std::min(kMaxStepS, d.ramp_s / kStepsPerRamp);
  std::string pwl = "0 0 " + num(d.rise_start_s) + " 0 " + num(d.rise_start_s + d.ramp_s) + " " + num(d.vdd) +
                    " " + num(d.fall_start_s) + " " + num(d.vdd) + " " + num(d.fall_start_s + d.ramp_s) + " 0";

  // Stages and ladders. Node names: in, <net>_0 (driver end) .. <net>_<segments> (load end), out.
  std::string stage_lines;
  auto nets = design.nets();
  std::map<std::string, const RcNet *> by_name;
  for (const auto &n : nets) by_name[n.name] = &n;
  auto driverNode = [&](const std::string &net) { return by_name.count(net) ? lower(net) + "_0" : lower(net); };
  auto loadNode = [&](const std::string &net) {
    return by_name.count(net) ? lower(net) + "_" + std::to_string(by_name[net]->res_ohm.size()) : lower(net);
  };
  d.pin_node[ChainDesign::kInPort] = "in";
  d.pin_node[ChainDesign::kOutPort] = "out";
  std::string tie_lines;
  for (const auto &st : design.stages()) {
    auto ports = subcktPorts(netlist, st.cell);
    if (ports.empty())
      throw Error("in " + netlist_names + ": no .subckt " + st.cell + " (needed by stage " + st.instance + ")");
    const liberty::Cell *cell = lib.findCell(st.cell);
    const std::string where = "inside library(" + lib.name + ")/cell(" + st.cell + ")";
    std::map<std::string, std::string> tie_node;
    for (const auto &t : st.ties) {
      // A side input is held by a DC source at the voltage of its related_power_pin (value 1) or
      // related_ground_pin (value 0), the rails its cell's input stage swings between.
      const liberty::Pin *pin = cell->findPin(t.pin);
      const auto &rail = t.value ? pin->related_power_pin : pin->related_ground_pin;
      const char *attr = t.value ? "related_power_pin" : "related_ground_pin";
      if (!rail || !supplies.count(*rail))
        throw Error(where + "/pin(" + t.pin + "): no " + attr + " with a voltage, so side input " + t.pin +
                    " of stage " + st.instance + " cannot be held at " + std::to_string(t.value));
      tie_node[t.pin] = lower(t.port);
      tie_lines += "V" + t.port + " " + lower(t.port) + " 0 " + num(supplies.at(*rail)) + "\n";
    }
    std::string line = "X" + st.instance;
    std::set<std::string> seen;
    for (const auto &p : ports) {
      std::string node;
      if (p == st.in_pin) node = loadNode(st.in_net);
      else if (p == st.out_pin) node = driverNode(st.out_net);
      else if (tie_node.count(p)) node = tie_node.at(p);
      else if (cell->findPgPin(p)) node = lower(p);
      else
        throw Error("in " + netlist_names + ": .subckt " + st.cell + " has port " + p +
                    ", which is neither a pin of the path, a side input nor a pg_pin of the cell in library " +
                    lib.name);
      seen.insert(p);
      line += " " + node;
    }
    if (!seen.count(st.in_pin) || !seen.count(st.out_pin))
      throw Error("in " + netlist_names + ": .subckt " + st.cell + " lacks port " + st.in_pin + " or " +
                  st.out_pin);
    for (const auto &t : st.ties)
      if (!seen.count(t.pin))
        throw Error("in " + netlist_names + ": .subckt " + st.cell + " lacks port " + t.pin + " (side input of stage " +
                    st.instance + ")");
    stage_lines += line + " " + st.cell + "\n";
    d.pin_node[st.instance + "/" + st.in_pin] = loadNode(st.in_net);
    d.pin_node[st.instance + "/" + st.out_pin] = driverNode(st.out_net);
  }
  for (const auto &n : nets) {
    std::string base = lower(n.name);
    stage_lines += "* net " + n.name + ": " + std::to_string(n.res_ohm.size()) + " segments\n";
    for (std::size_t k = 0; k < n.res_ohm.size(); ++k)
      stage_lines += "R" + base + "_" + std::to_string(k) + " " + base + "_" + std::to_string(k) + " " + base +
                     "_" + std::to_string(k + 1) + " " + num(n.res_ohm[k]) + "\n";
    for (std::size_t k = 0; k < n.cap_pf.size(); ++k)
      stage_lines += "C" + base + "_" + std::to_string(k) + " " + base + "_" + std::to_string(k) + " 0 " +
                     num(n.cap_pf[k] * 1e-12) + "\n";
  }

  std::string title = std::to_string(design.stages().size()) + " stages, input transition " +
                      num(setup.input_transition_ns) + " ns, load " + num(setup.output_load_pf) + " pF";
  d.circuit = spice::DeckTemplate::named("chain.cir.sp")
                  .fill({{"TITLE", title},
                         {"MODEL_LIB", in.model_lib},
                         {"MODEL_SECTION", in.model_section},
                         {"NETLIST_KIND", in.netlist_kind},
                         {"INCLUDES", includes},
                         {"TEMP_C", num(in.temp_c)},
                         {"GMIN", num(in.gmin_s)},
                         {"SUPPLIES", supply_lines},
                         {"TIES", tie_lines.empty() ? "* (no side inputs)\n" : tie_lines},
                         {"IN_NODE", "in"},
                         {"PWL", pwl},
                         {"STAGES", stage_lines},
                         {"OUT_NODE", "out"},
                         {"LOAD", num(setup.output_load_pf * 1e-12)}});
  // The edge each node shows when the input rises: the input's, flipped by every inverting stage
  // passed on the way.
  std::vector<bool> inverts = stageInverts(design, lib);
  bool high = true;
  d.node_rises[d.in_node] = true;
  for (std::size_t k = 0; k < design.stages().size(); ++k) {
    const ChainStage &st = design.stages()[k];
    d.node_rises[d.pin_node.at(st.instance + "/" + st.in_pin)] = high;
    if (inverts[k]) high = !high;
    d.node_rises[d.pin_node.at(st.instance + "/" + st.out_pin)] = high;
  }
  d.node_rises[d.out_node] = high;

  // Thresholds of the library under test (the timed path judges that library).
  double in_rise = pct(lib.input_threshold_pct_rise, lib, "input_threshold_pct_rise");
  double in_fall = pct(lib.input_threshold_pct_fall, lib, "input_threshold_pct_fall");
  double out_rise = pct(lib.output_threshold_pct_rise, lib, "output_threshold_pct_rise");
  double out_fall = pct(lib.output_threshold_pct_fall, lib, "output_threshold_pct_fall");
  std::string measures, prints, checks;
  for (std::string edge : {"rise", "fall"}) {
    bool rise = edge == "rise";
    double from = rise ? 0.0 : d.fall_start_s, to = rise ? d.fall_start_s : d.stop_s;
    std::string window = " from=" + num(from) + " to=" + num(to);
    std::string tin = "tin_" + edge;
    measures += "* Input " + edge + ", window " + num(from) + " .. " + num(to) + " s\n";
    measures += "meas tran " + tin + " when v(" + d.in_node + ")=" + num(d.vdd * (rise ? in_rise : in_fall)) + " " + edge +
                "=LAST" + window + "\n";
    for (const auto &[node, rises] : d.node_rises) {
      if (node == d.in_node) continue;
      bool node_rise = rises == rise;
      std::string t = "t_" + edge + "_" + node, v = "vend_" + edge + "_" + node, a = arrivalName(edge, node);
      double rail = node_rise ? d.vdd : 0.0;
      measures += "meas tran " + t + " when v(" + node + ")=" + num(d.vdd * (node_rise ? out_rise : out_fall)) + " " +
                  (node_rise ? "rise" : "fall") + "=LAST" + window + "\n";
      measures += "meas tran " + v + " find v(" + node + ") at=" + num(to - d.max_step_s) + "\n";
      measures += "let " + a + " = " + t + " - " + tin + "\n";
      prints += "print " + a + (prints.empty() ? " > " : " >> ") + out_file + "\n";
      prints += "print " + v + " >> " + out_file + "\n";
      checks += "if abs(" + v + " - " + num(rail) + ") > " + num(kSettleShare * d.vdd) + "\n" + "  echo \"error: node " +
                node + " did not settle after the input " + edge + ": $&" + v + " V, rail " + num(rail) + " V\"\n" +
                "  quit 1\nend\n";
    }
  }
  d.control = spice::DeckTemplate::named("chain.control.sp")
                  .fill({{"TITLE", title},
                         {"CIRCUIT", circuit_file},
                         {"TSTEP", num(d.max_step_s)},
                         {"TSTOP", num(d.stop_s)},
                         {"TMAX", num(d.max_step_s)},
                         {"MEASURES", measures},
                         {"PRINTS", prints},
                         {"CHECKS", checks}});
  return d;
}

}  // namespace wulk::sta
