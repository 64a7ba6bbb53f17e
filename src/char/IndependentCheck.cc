#include "char/IndependentCheck.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "char/ArcSweep.h"
#include "char/BoolFunction.h"
#include "spice/DeckTemplate.h"
#include "spice/NgspiceRunner.h"
#include "util/Error.h"
#include "util/Process.h"

namespace wulk::characterisation {

namespace {

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

std::string node(const std::string &port) { return lower("n_" + port); }

std::string ps(double s) { return deckNumber(s * 1e12) + "ps"; }

std::string supplies(const CharSetup &setup, const CellNetlist &cell) {
  std::string out;
  for (const auto &p : cell.pg_pins) {
    auto it = setup.supply_V.find(p);
    if (it == setup.supply_V.end()) throw Error("independent check of " + cell.subckt + ": no supply voltage for pg_pin " + p);
    out += "VS_" + p + " " + node(p) + " 0 " + deckNumber(it->second) + "\n";
  }
  return out;
}

std::string ports(const CellNetlist &cell) {
  std::string out;
  for (const auto &p : cell.ports) out += (out.empty() ? "" : " ") + node(p);
  return out;
}

struct EdgeDeck {
  std::string circuit_name;
  double ramp = 0.0, start = 0.0, stop = 0.0, tmax = 0.0;
};

// The single-edge circuit shared by the timing and pin capacitance checks.
EdgeDeck edgeCircuit(const CharSetup &setup, const CellNetlist &cell, const std::string &related_pin,
                     const std::string &pin, spice::Edge input_edge, double transition_s, double load_F,
                     const std::string &label, const std::string &run_dir) {
  BoolFunction f(cell.function, "cell " + cell.subckt + " pin " + pin);
  std::string sides;
  for (const auto &kv : f.sensitize(related_pin, cell.inputs))
    sides += "VSIDE_" + kv.first + " " + node(kv.first) + " 0 " +
             deckNumber(kv.second ? setup.logic_high_V : setup.logic_low_V) + "\n";
  if (sides.empty()) sides = "* (none)\n";
  EdgeDeck d;
  auto ramp = setup.driver.ramp(transition_s);
  d.ramp = ramp.back().first;
  d.start = setup.start_s;
  d.stop = d.start + d.ramp + setup.settle_s;
  d.tmax = std::min(setup.max_step_s, d.ramp / 20.0);
  double lo = setup.logic_low_V, hi = setup.logic_high_V;
  bool rise = input_edge == spice::Edge::rise;
  std::string pwl = "0 " + deckNumber(rise ? lo : hi);
  for (const auto &p : ramp)
    pwl += " " + deckNumber(d.start + p.first) + " " + deckNumber(rise ? lo + p.second * (hi - lo) : hi - p.second * (hi - lo));
  std::string netlist = cell.extractTo(run_dir + "/" + cell.subckt + ".subckt.spice");
  d.circuit_name = label + ".cir";
  writeFile(run_dir + "/" + d.circuit_name,
            spice::DeckTemplate::named("indep_edge.cir.sp")
                .fill({{"TITLE", label},
                       {"MODEL_LIB", setup.model_lib},
                       {"MODEL_SECTION", setup.model_section},
                       {"CELL_NETLIST", netlist},
                       {"TEMP_C", deckNumber(setup.temperature_C)},
                       {"GMIN", deckNumber(setup.gmin_S)},
                       {"ABSTOL", deckNumber(setup.tran_abstol_A)},
                       {"SUPPLIES", supplies(setup, cell)},
                       {"SIDE_INPUTS", sides},
                       {"IN_NODE", node(related_pin)},
                       {"PWL", pwl},
                       {"PORTS", ports(cell)},
                       {"SUBCKT", cell.subckt},
                       {"OUT_NODE", node(pin)},
                       {"LOAD", deckNumber(load_F)}}));
  return d;
}

void checkRail(double v_end, double rail, double swing, const std::string &what) {
  if (std::fabs(v_end - rail) > 0.02 * swing)
    throw Error(what + ": output did not settle: " + deckNumber(v_end) + " V at the end, rail " + deckNumber(rail) + " V");
}

}  // namespace

std::map<std::string, double> readPrinted(const std::string &path) {
  std::istringstream in(readFile(path));
  std::string line;
  std::map<std::string, double> out;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    auto eq = line.find(" = ");
    if (eq == std::string::npos) continue;
    std::string name = line.substr(0, eq);
    name.erase(0, name.find_first_not_of(' '));
    name.erase(name.find_last_not_of(' ') + 1);
    std::string val = line.substr(eq + 3);
    char *end = nullptr;
    double v = std::strtod(val.c_str(), &end);
    if (end == val.c_str() || !std::isfinite(v))
      throw Error("in " + path + ", line " + std::to_string(n) + ": '" + val + "' is not a finite number");
    out[name] = v;
  }
  if (out.empty()) throw Error("in " + path + ": no printed values");
  return out;
}

IndependentTiming independentTiming(const CharSetup &setup, const CellNetlist &cell, const std::string &related_pin,
                                    const std::string &pin, spice::Edge input_edge, double transition_s,
                                    double load_F) {
  spice::NgspiceRunner runner(setup.ngspice, setup.run_dir, setup.spinit);
  std::string label = "indep_timing_" + cell.subckt + "_" + related_pin + "-" + pin + "_in" + toString(input_edge) +
                      "_t" + ps(transition_s) + "_c" + deckNumber(load_F * 1e15) + "fF";
  auto d = edgeCircuit(setup, cell, related_pin, pin, input_edge, transition_s, load_F, label, runner.runDir());
  BoolFunction f(cell.function, "cell " + cell.subckt + " pin " + pin);
  std::string sense = f.unateness(related_pin, cell.inputs);
  if (sense == "non_unate") throw Error("independent timing of " + cell.subckt + ": function \"" + cell.function + "\" is non_unate in " + related_pin);
  IndependentTiming r;
  r.input_edge = input_edge;
  r.output_edge = sense == "positive_unate" ? input_edge : (input_edge == spice::Edge::rise ? spice::Edge::fall : spice::Edge::rise);
  const auto &th = setup.thresholds;
  double lo = setup.logic_low_V, sw = setup.logic_high_V - setup.logic_low_V;
  bool in_rise = input_edge == spice::Edge::rise, out_rise = r.output_edge == spice::Edge::rise;
  double in_level = lo + sw * (in_rise ? th.input_rise : th.input_fall);
  double out_level = lo + sw * (out_rise ? th.output_rise : th.output_fall);
  double lower = lo + sw * (out_rise ? th.slew_lower_rise : th.slew_lower_fall);
  double upper = lo + sw * (out_rise ? th.slew_upper_rise : th.slew_upper_fall);
  std::string out = label + ".txt";
  std::string ctl = spice::DeckTemplate::named("indep_timing.control.sp")
                        .fill({{"TITLE", label},
                               {"CIRCUIT", d.circuit_name},
                               {"TSTEP", deckNumber(d.tmax)},
                               {"TSTOP", deckNumber(d.stop)},
                               {"TMAX", deckNumber(d.tmax)},
                               {"T_CHECK", deckNumber(d.stop - d.tmax)},
                               {"IN_NODE", node(related_pin)},
                               {"OUT_NODE", node(pin)},
                               {"IN_LEVEL", deckNumber(in_level)},
                               {"IN_EDGE", in_rise ? "rise" : "fall"},
                               {"OUT_LEVEL", deckNumber(out_level)},
                               {"OUT_EDGE", out_rise ? "rise" : "fall"},
                               {"FIRST_LEVEL", deckNumber(out_rise ? lower : upper)},
                               {"SECOND_LEVEL", deckNumber(out_rise ? upper : lower)},
                               {"DERATE", deckNumber(th.slew_derate)},
                               {"OUTFILE", out}});
  auto run = runner.run(label + ".sp", ctl, {out}, 3);
  r.deck_path = run.deck_path;
  auto v = readPrinted(runner.runDir() + "/" + out);
  for (const char *k : {"delay", "transition", "v_end"})
    if (!v.count(k)) throw Error("in " + runner.runDir() + "/" + out + ": no value of " + k);
  checkRail(v["v_end"], out_rise ? setup.logic_high_V : setup.logic_low_V, sw, run.deck_path);
  r.delay_s = v["delay"];
  r.transition_s = v["transition"];
  return r;
}

IndependentPinCap independentPinCap(const CharSetup &setup, const CellNetlist &cell, const std::string &pin,
                                    const std::string &out_pin, spice::Edge input_edge, double transition_s,
                                    double load_F) {
  spice::NgspiceRunner runner(setup.ngspice, setup.run_dir, setup.spinit);
  std::string label = "indep_pincap_" + cell.subckt + "_" + pin + "-" + out_pin + "_in" + toString(input_edge) + "_t" +
                      ps(transition_s) + "_c" + deckNumber(load_F * 1e15) + "fF";
  auto d = edgeCircuit(setup, cell, pin, out_pin, input_edge, transition_s, load_F, label, runner.runDir());
  std::string out = label + ".txt";
  std::string ctl = spice::DeckTemplate::named("indep_pincap.control.sp")
                        .fill({{"CIRCUIT", d.circuit_name},
                               {"TSTEP", deckNumber(d.tmax)},
                               {"TSTOP", deckNumber(d.stop)},
                               {"TMAX", deckNumber(d.tmax)},
                               {"FROM", deckNumber(d.start)},
                               {"T_CHECK", deckNumber(d.stop - d.tmax)},
                               {"OUT_NODE", node(out_pin)},
                               {"OUTFILE", out}});
  auto run = runner.run(label + ".sp", ctl, {out}, 2);
  auto v = readPrinted(runner.runDir() + "/" + out);
  for (const char *k : {"q_in", "v_end"})
    if (!v.count(k)) throw Error("in " + runner.runDir() + "/" + out + ": no value of " + k);
  IndependentPinCap r;
  r.input_edge = input_edge;
  r.deck_path = run.deck_path;
  double sw = setup.logic_high_V - setup.logic_low_V;
  BoolFunction f(cell.function, "cell " + cell.subckt + " pin " + out_pin);
  bool out_high = (f.unateness(pin, cell.inputs) == "positive_unate") == (input_edge == spice::Edge::rise);
  checkRail(v["v_end"], out_high ? setup.logic_high_V : setup.logic_low_V, sw, run.deck_path);
  // i(vin) < 0 while the source pushes charge into the pin (ngspice's branch current sign).
  r.capacitance_F = (input_edge == spice::Edge::rise ? -v["q_in"] : v["q_in"]) / sw;
  if (!(r.capacitance_F > 0.0))
    throw Error(run.deck_path + ": pin charge of the wrong sign (q_in " + deckNumber(v["q_in"]) + " C)");
  return r;
}

IndependentLeakage independentLeakage(const CharSetup &setup, const CellNetlist &cell,
                                      const std::map<std::string, int> &inputs) {
  spice::NgspiceRunner runner(setup.ngspice, setup.run_dir, setup.spinit);
  IndependentLeakage r;
  r.when = whenString(cell.inputs, inputs);
  std::string tag = r.when;
  std::replace(tag.begin(), tag.end(), '!', 'n');
  std::replace(tag.begin(), tag.end(), '&', '_');
  std::string label = "indep_leakage_" + cell.subckt + "_" + tag;
  std::string sources = supplies(setup, cell);
  for (const auto &p : cell.inputs) {
    auto it = inputs.find(p);
    if (it == inputs.end()) throw Error("independent leakage of " + cell.subckt + ": no value for input " + p);
    sources += "VIN_" + p + " " + node(p) + " 0 " + deckNumber(it->second ? setup.logic_high_V : setup.logic_low_V) + "\n";
  }
  std::string netlist = cell.extractTo(runner.runDir() + "/" + cell.subckt + ".subckt.spice");
  writeFile(runner.runDir() + "/" + label + ".cir",
            spice::DeckTemplate::named("indep_leakage.cir.sp")
                .fill({{"TITLE", label},
                       {"MODEL_LIB", setup.model_lib},
                       {"MODEL_SECTION", setup.model_section},
                       {"CELL_NETLIST", netlist},
                       {"TEMP_C", deckNumber(setup.temperature_C)},
                       {"GMIN", deckNumber(setup.gmin_S)},
                       {"ABSTOL", deckNumber(setup.abstol_A)},
                       {"SOURCES", sources},
                       {"PORTS", ports(cell)},
                       {"SUBCKT", cell.subckt}}));
  std::string out = label + ".txt", prints;
  for (const auto &p : cell.pg_pins)
    prints += "print i(vs_" + lower(p) + ") " + (prints.empty() ? ">" : ">>") + " " + out + "\n";
  std::string ctl = spice::DeckTemplate::named("indep_leakage.control.sp")
                        .fill({{"CIRCUIT", label + ".cir"}, {"PRINTS", prints}});
  auto run = runner.run(label + ".sp", ctl, {out}, cell.pg_pins.size());
  r.deck_path = run.deck_path;
  auto v = readPrinted(runner.runDir() + "/" + out);
  for (const auto &p : cell.pg_pins) {
    std::string k = "i(vs_" + lower(p) + ")";
    if (!v.count(k)) throw Error("in " + runner.runDir() + "/" + out + ": no value of " + k);
    r.current_A[p] = v[k];
    r.power_W[p] = -setup.supply_V.at(p) * v[k];
    r.total_W += r.power_W[p];
  }
  return r;
}

}  // namespace wulk::characterisation
