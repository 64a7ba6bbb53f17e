#include "char/IndependentCheck.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

#include "char/BoolFunction.h"
#include "spice/DeckTemplate.h"
#include "spice/NgspiceRunner.h"
#include "spice/PrintedValues.h"
#include "util/Error.h"
#include "util/Process.h"

namespace wulk::characterisation {

namespace {

// Time before the input edge starts: the run begins from the operating point of the initial state.
constexpr double kStartS = 0.1e-9;
// Settling time after the ramp: a floor, plus four time constants of the load behind a 12.5 kOhm
// drive (50 ns per pF). The weaker of the two cells, clkbufkapwr_1, shows about 8.6 kOhm (its
// independent rise transition of 1.57 ns at 0.131 pF, its largest load, / (ln 4 * load)), so the
// window holds more than seven of its time constants there; a weaker cell that has not settled is
// caught by the deck's own check, never passed.
constexpr double kSettleFloorS = 2e-9;
constexpr double kSettlePerF = 50e-9 / 1e-12;
// Largest time step: 1/100 of the ramp and 1/4000 of the settling time. With 1/50 and 1/2000 the
// clkinvkapwr_1 runs at transitions 0.01-3 ns and loads 0.5-191 fF stood within 0.012 ps (delay)
// and 0.046 ps (transition) of runs with a ten times smaller step; the halved steps keep that well
// below the 0.1 ps floor of gate g, and slow edges are not cut into steps far finer than their own
// time scale.
constexpr double kStepsPerRamp = 100.0;
constexpr double kStepsPerSettle = 4000.0;
// An output counts as settled within this share of its swing from its rail.
constexpr double kSettleShare = 0.02;

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

std::string node(const std::string &port) { return lower("n_" + port); }

// For file names: short, no sign or exponent surprises.
std::string label(double x) {
  char b[40];
  std::snprintf(b, sizeof b, "%.6g", x);
  return b;
}

std::string supplies(const IndependentSetup &s) {
  std::string out;
  for (const auto &p : s.pg_pins) out += "VS_" + p + " " + node(p) + " 0 " + indepNumber(s.supply_V.at(p)) + "\n";
  return out;
}

std::string ports(const CellNetlist &cell) {
  std::string out;
  for (const auto &p : cell.ports) out += (out.empty() ? "" : " ") + node(p);
  return out;
}

bool outputRises(const IndependentSetup &s, const std::string &related_pin, spice::Edge input_edge) {
  BoolFunction f(s.function, "cell " + s.cell + " pin " + s.output);
  std::string sense = f.unateness(related_pin, s.inputs);
  if (sense == "non_unate")
    throw Error("independent run of " + s.cell + ": function \"" + s.function + "\" is non_unate in " + related_pin);
  return (sense == "positive_unate") == (input_edge == spice::Edge::rise);
}

struct EdgeDeck {
  std::string circuit_name;
  IndependentWindow w;
};

// The single-edge circuit of the timing and pin capacitance checks.
EdgeDeck edgeCircuit(const IndependentSetup &s, const CellNetlist &cell, const std::string &related_pin,
                     spice::Edge input_edge, double transition_s, double load_F, const std::string &title,
                     const std::string &run_dir) {
  BoolFunction f(s.function, "cell " + s.cell + " pin " + s.output);
  std::string sides;
  for (const auto &kv : f.sensitize(related_pin, s.inputs))
    sides += "VSIDE_" + kv.first + " " + node(kv.first) + " 0 " + indepNumber(kv.second ? s.high(kv.first) : s.low(kv.first)) + "\n";
  if (sides.empty()) sides = "* (none)\n";
  EdgeDeck d;
  d.w = independentWindow(independentRamp(s.thresholds, input_edge, transition_s), load_F, s.sim.settle_scale);
  double lo = s.low(related_pin), hi = s.high(related_pin);
  bool rise = input_edge == spice::Edge::rise;
  std::string netlist = cell.extractTo(run_dir + "/" + s.cell + ".subckt.spice");
  d.circuit_name = title + ".cir";
  writeFile(run_dir + "/" + d.circuit_name,
            spice::DeckTemplate::named("indep_edge.cir.sp")
                .fill({{"TITLE", title},
                       {"MODEL_LIB", s.sim.model_lib},
                       {"MODEL_SECTION", s.sim.model_section},
                       {"CELL_NETLIST", netlist},
                       {"TEMP_C", indepNumber(s.temperature_C)},
                       {"TEMP_FROM", s.temperature_from},
                       {"GMIN", indepNumber(s.sim.gmin_S)},
                       {"ABSTOL", indepNumber(s.sim.tran_abstol_A)},
                       {"SUPPLIES", supplies(s)},
                       {"SIDE_INPUTS", sides},
                       {"IN_NODE", node(related_pin)},
                       {"PWL", independentPwl(d.w.start_s, d.w.ramp_s, rise ? lo : hi, rise ? hi : lo)},
                       {"PORTS", ports(cell)},
                       {"SUBCKT", cell.subckt},
                       {"OUT_NODE", node(s.output)},
                       {"LOAD", indepNumber(load_F)}}));
  return d;
}

std::map<std::string, double> need(const std::string &path, std::initializer_list<const char *> names) {
  auto v = spice::readPrinted(path);
  for (const char *k : names)
    if (!v.count(k)) throw Error("in " + path + ": no value of " + k);
  return v;
}

// The deck quits 1 on either; this repeats the checks on the printed values, so that a deck edited
// to skip them still cannot pass.
void checkRun(const std::map<std::string, double> &v, double rail, double swing, double temp_C, const std::string &deck,
              bool has_output) {
  if (has_output && std::fabs(v.at("v_end") - rail) > kSettleShare * swing)
    throw Error(deck + ": output did not settle: " + indepNumber(v.at("v_end")) + " V at the end, rail " +
                indepNumber(rail) + " V");
  if (std::fabs(v.at("temp_used") - temp_C) > 1e-9)
    throw Error(deck + ": ngspice ran at " + indepNumber(v.at("temp_used")) + " degC, not at the library's " +
                indepNumber(temp_C) + " degC");
}

}  // namespace

std::string indepNumber(double x) {
  char b[40];
  std::snprintf(b, sizeof b, "%.12g", x);
  return b;
}

double independentRamp(const IndependentThresholds &th, spice::Edge input_edge, double transition_s) {
  if (!(transition_s > 0.0)) throw Error("independent ramp: transition " + indepNumber(transition_s) + " s is not positive");
  bool rise = input_edge == spice::Edge::rise;
  double span_pct = rise ? th.slew_upper_rise_pct - th.slew_lower_rise_pct : th.slew_upper_fall_pct - th.slew_lower_fall_pct;
  if (!(span_pct > 0.0) || !(th.slew_derate > 0.0))
    throw Error("independent ramp: slew thresholds or slew_derate not usable");
  return transition_s * th.slew_derate / (span_pct / 100.0);
}

std::string independentPwl(double start_s, double ramp_s, double from_V, double to_V) {
  return "0 " + indepNumber(from_V) + " " + indepNumber(start_s) + " " + indepNumber(from_V) + " " +
         indepNumber(start_s + ramp_s) + " " + indepNumber(to_V);
}

IndependentWindow independentWindow(double ramp_s, double load_F, double settle_scale) {
  if (!(settle_scale >= 1.0))
    throw Error("independent window: settle scale " + indepNumber(settle_scale) + " is below 1");
  if (!(ramp_s > 0.0)) throw Error("independent window: ramp " + indepNumber(ramp_s) + " s is not positive");
  if (!(load_F >= 0.0)) throw Error("independent window: load " + indepNumber(load_F) + " F is negative");
  IndependentWindow w;
  w.start_s = kStartS;
  w.ramp_s = ramp_s;
  double settle = settle_scale * (kSettleFloorS + kSettlePerF * load_F);
  w.stop_s = w.start_s + ramp_s + settle;
  w.max_step_s = std::min(ramp_s / kStepsPerRamp, settle / kStepsPerSettle);
  return w;
}

CellNetlist independentNetlist(const IndependentSetup &s, const std::string &spice_path) {
  return CellNetlist::fromSpice(spice_path, s.cell, s.inputs, s.output, s.function, s.pg_pins);
}


IndependentTiming independentTiming(const IndependentSetup &s, const std::string &netlist_path,
                                    const std::string &related_pin, spice::Edge input_edge, double transition_s,
                                    double load_F) {
  CellNetlist cell = independentNetlist(s, netlist_path);
  spice::NgspiceRunner runner(s.sim.ngspice, s.run_dir, s.sim.spinit);
  std::string title = "indep_timing_" + s.cell + "_" + related_pin + "-" + s.output + "_in" + toString(input_edge) +
                      "_t" + label(transition_s * 1e12) + "ps_c" + label(load_F * 1e15) + "fF";
  auto d = edgeCircuit(s, cell, related_pin, input_edge, transition_s, load_F, title, runner.runDir());
  IndependentTiming r;
  r.input_edge = input_edge;
  bool in_rise = input_edge == spice::Edge::rise, out_rise = outputRises(s, related_pin, input_edge);
  r.output_edge = out_rise ? spice::Edge::rise : spice::Edge::fall;
  const auto &th = s.thresholds;
  double in_lo = s.low(related_pin), in_sw = s.high(related_pin) - in_lo;
  double out_lo = s.low(s.output), out_sw = s.high(s.output) - out_lo;
  double in_level = in_lo + in_sw * (in_rise ? th.input_rise_pct : th.input_fall_pct) / 100.0;
  double out_level = out_lo + out_sw * (out_rise ? th.output_rise_pct : th.output_fall_pct) / 100.0;
  double lower = out_lo + out_sw * (out_rise ? th.slew_lower_rise_pct : th.slew_lower_fall_pct) / 100.0;
  double upper = out_lo + out_sw * (out_rise ? th.slew_upper_rise_pct : th.slew_upper_fall_pct) / 100.0;
  double rail = out_rise ? s.high(s.output) : out_lo;
  std::string out = title + ".txt";
  std::string ctl = spice::DeckTemplate::named("indep_timing.control.sp")
                        .fill({{"TITLE", title},
                               {"CIRCUIT", d.circuit_name},
                               {"TSTEP", indepNumber(d.w.max_step_s)},
                               {"TSTOP", indepNumber(d.w.stop_s)},
                               {"TMAX", indepNumber(d.w.max_step_s)},
                               {"T_CHECK", indepNumber(d.w.stop_s - d.w.max_step_s)},
                               {"IN_NODE", node(related_pin)},
                               {"OUT_NODE", node(s.output)},
                               {"IN_LEVEL", indepNumber(in_level)},
                               {"IN_EDGE", in_rise ? "rise" : "fall"},
                               {"OUT_LEVEL", indepNumber(out_level)},
                               {"OUT_EDGE", out_rise ? "rise" : "fall"},
                               {"FIRST_LEVEL", indepNumber(out_rise ? lower : upper)},
                               {"SECOND_LEVEL", indepNumber(out_rise ? upper : lower)},
                               {"DERATE", indepNumber(th.slew_derate)},
                               {"RAIL", indepNumber(rail)},
                               {"SETTLE_TOL", indepNumber(kSettleShare * out_sw)},
                               {"TEMP_C", indepNumber(s.temperature_C)},
                               {"OUTFILE", out}});
  auto run = runner.run(title + ".sp", ctl, {out}, 4);
  r.deck_path = run.deck_path;
  auto v = need(runner.runDir() + "/" + out, {"delay", "transition", "v_end", "temp_used"});
  checkRun(v, rail, out_sw, s.temperature_C, run.deck_path, true);
  r.delay_s = v["delay"];
  r.transition_s = v["transition"];
  r.temperature_C = v["temp_used"];
  return r;
}

IndependentPinCap independentPinCap(const IndependentSetup &s, const std::string &netlist_path, const std::string &pin,
                                    spice::Edge input_edge, double transition_s, double load_F) {
  CellNetlist cell = independentNetlist(s, netlist_path);
  spice::NgspiceRunner runner(s.sim.ngspice, s.run_dir, s.sim.spinit);
  std::string title = "indep_pincap_" + s.cell + "_" + pin + "-" + s.output + "_in" + toString(input_edge) + "_t" +
                      label(transition_s * 1e12) + "ps_c" + label(load_F * 1e15) + "fF";
  auto d = edgeCircuit(s, cell, pin, input_edge, transition_s, load_F, title, runner.runDir());
  double out_sw = s.high(s.output) - s.low(s.output);
  double rail = outputRises(s, pin, input_edge) ? s.high(s.output) : s.low(s.output);
  // The window's ends from this setup's own thresholds: a rising input crosses slew_lower first, a
  // falling one slew_upper.
  const auto &th = s.thresholds;
  const bool rise = input_edge == spice::Edge::rise;
  const double in_lo = s.low(pin), in_sw = s.high(pin) - in_lo;
  const double lower = in_lo + in_sw * (rise ? th.slew_lower_rise_pct : th.slew_lower_fall_pct) / 100.0;
  const double upper = in_lo + in_sw * (rise ? th.slew_upper_rise_pct : th.slew_upper_fall_pct) / 100.0;
  IndependentPinCap r;
  r.input_edge = input_edge;
  r.from_V = rise ? lower : upper;
  r.to_V = rise ? upper : lower;
  std::string out = title + ".txt";
  std::string ctl = spice::DeckTemplate::named("indep_pincap.control.sp")
                        .fill({{"TITLE", title},
                               {"CIRCUIT", d.circuit_name},
                               {"TSTEP", indepNumber(d.w.max_step_s)},
                               {"TSTOP", indepNumber(d.w.stop_s)},
                               {"TMAX", indepNumber(d.w.max_step_s)},
                               {"IN_NODE", node(pin)},
                               {"IN_EDGE", rise ? "rise" : "fall"},
                               {"FROM_LEVEL", indepNumber(r.from_V)},
                               {"TO_LEVEL", indepNumber(r.to_V)},
                               {"T_CHECK", indepNumber(d.w.stop_s - d.w.max_step_s)},
                               {"OUT_NODE", node(s.output)},
                               {"RAIL", indepNumber(rail)},
                               {"SETTLE_TOL", indepNumber(kSettleShare * out_sw)},
                               {"TEMP_C", indepNumber(s.temperature_C)},
                               {"OUTFILE", out}});
  auto run = runner.run(title + ".sp", ctl, {out}, 5);
  auto v = need(runner.runDir() + "/" + out, {"t_from", "t_to", "q_in", "v_end", "temp_used"});
  checkRun(v, rail, out_sw, s.temperature_C, run.deck_path, true);
  r.deck_path = run.deck_path;
  r.temperature_C = v["temp_used"];
  r.from_s = v["t_from"];
  r.to_s = v["t_to"];
  // The deck quits 1 on a window that does not run forward; repeated here on the printed values.
  if (!(r.to_s > r.from_s))
    throw Error(run.deck_path + ": the input's slew window does not run forward: from " + indepNumber(r.from_s) +
                " s to " + indepNumber(r.to_s) + " s");
  // i(vin) < 0 while the source pushes charge into the pin (ngspice's branch current sign); on a
  // fall both the charge into the pin and to_V - from_V are negative.
  r.charge_C = -v["q_in"];
  r.capacitance_F = r.charge_C / (r.to_V - r.from_V);
  if (!(r.capacitance_F > 0.0))
    throw Error(run.deck_path + ": pin charge of the wrong sign (q_in " + indepNumber(v["q_in"]) + " C over " +
                indepNumber(r.from_V) + " V to " + indepNumber(r.to_V) + " V)");
  return r;
}

IndependentLeakage independentLeakage(const IndependentSetup &s, const std::string &netlist_path,
                                      const std::map<std::string, int> &inputs) {
  CellNetlist cell = independentNetlist(s, netlist_path);
  spice::NgspiceRunner runner(s.sim.ngspice, s.run_dir, s.sim.spinit);
  IndependentLeakage r;
  // The when string written here from the input values, in the cell's input order.
  std::string tag;
  for (const auto &p : s.inputs) {
    auto it = inputs.find(p);
    if (it == inputs.end()) throw Error("independent leakage of " + s.cell + ": no value for input " + p);
    r.when += (r.when.empty() ? "" : "&") + std::string(it->second ? "" : "!") + p;
    tag += (tag.empty() ? "" : "_") + std::string(it->second ? "" : "n") + p;
  }
  std::string title = "indep_leakage_" + s.cell + "_" + tag;
  std::string sources = supplies(s);
  for (const auto &p : s.inputs)
    sources += "VIN_" + p + " " + node(p) + " 0 " + indepNumber(inputs.at(p) ? s.high(p) : s.low(p)) + "\n";
  std::string netlist = cell.extractTo(runner.runDir() + "/" + s.cell + ".subckt.spice");
  writeFile(runner.runDir() + "/" + title + ".cir",
            spice::DeckTemplate::named("indep_leakage.cir.sp")
                .fill({{"TITLE", title},
                       {"MODEL_LIB", s.sim.model_lib},
                       {"MODEL_SECTION", s.sim.model_section},
                       {"CELL_NETLIST", netlist},
                       {"TEMP_C", indepNumber(s.temperature_C)},
                       {"TEMP_FROM", s.temperature_from},
                       {"GMIN", indepNumber(s.sim.gmin_S)},
                       {"ABSTOL", indepNumber(s.sim.op_abstol_A)},
                       {"SOURCES", sources},
                       {"PORTS", ports(cell)},
                       {"SUBCKT", cell.subckt}}));
  std::string out = title + ".txt", prints;
  for (const auto &p : s.pg_pins) prints += "print i(vs_" + lower(p) + ") >> " + out + "\n";
  std::string ctl = spice::DeckTemplate::named("indep_leakage.control.sp")
                        .fill({{"TITLE", title},
                               {"CIRCUIT", title + ".cir"},
                               {"TEMP_C", indepNumber(s.temperature_C)},
                               {"OUTFILE", out},
                               {"PRINTS", prints}});
  auto run = runner.run(title + ".sp", ctl, {out}, s.pg_pins.size() + 1);
  r.deck_path = run.deck_path;
  auto v = need(runner.runDir() + "/" + out, {"temp_used"});
  checkRun(v, 0.0, 0.0, s.temperature_C, run.deck_path, false);
  r.temperature_C = v["temp_used"];
  for (const auto &p : s.pg_pins) {
    std::string k = "i(vs_" + lower(p) + ")";
    if (!v.count(k)) throw Error("in " + runner.runDir() + "/" + out + ": no value of " + k);
    r.current_A[p] = v[k];
    r.power_W[p] = -s.supply_V.at(p) * v[k];
    r.total_W += r.power_W[p];
  }
  return r;
}

}  // namespace wulk::characterisation
