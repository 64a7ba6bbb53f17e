#include "char/ArcSweep.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <tuple>

#include "char/BoolFunction.h"
#include "char/PinCap.h"
#include "spice/DeckTemplate.h"
#include "spice/NgspiceRunner.h"
#include "spice/Waveforms.h"
#include "util/Error.h"
#include "util/Process.h"

namespace wulk::characterisation {

std::string deckNumber(double x) {
  char b[40];
  std::snprintf(b, sizeof b, "%.10g", x);
  return b;
}

namespace {

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

std::string node(const std::string &port) { return lower("n_" + port); }

// A time as the deck holds it: the value ngspice reads back from deckNumber's text.
double asWritten(double x) { return std::strtod(deckNumber(x).c_str(), nullptr); }

// Input waveform of one run as (time, volts): low until `rise_at`, the driver ramp up, high until
// `fall_at`, the driver ramp down, then low until the end. Times as the deck holds them.
std::vector<std::pair<double, double>> pwlPoints(const CharSetup &s, double transition, double rise_at,
                                                 double fall_at) {
  auto ramp = s.driver.ramp(transition);
  double lo = s.logic_low_V, hi = s.logic_high_V;
  std::vector<std::pair<double, double>> out{{0.0, lo}};
  for (const auto &p : ramp) out.push_back({asWritten(rise_at + p.first), lo + p.second * (hi - lo)});
  for (const auto &p : ramp) out.push_back({asWritten(fall_at + p.first), hi - p.second * (hi - lo)});
  return out;
}

std::string pwl(const CharSetup &s, double transition, double rise_at, double fall_at) {
  std::string out;
  for (const auto &p : pwlPoints(s, transition, rise_at, fall_at))
    out += (out.empty() ? "" : " ") + deckNumber(p.first) + " " + deckNumber(p.second);
  return out;
}

// Fixed steps must end at least this far (in units of TMAX) from every breakpoint. The steps that
// aborted ended 1.26e-22 s (1.3e-10 TMAX) short of a corner; a last step of 1 % of TMAX (10 fs at
// 1 ps) is far from that and rare enough on the kit grid that no point of it needs a lower TMAX.
constexpr double kMinClearance = 0.01;

}  // namespace

std::vector<double> fixedStepClearance(const std::vector<double> &breakpoints_s, double tstep_s, double tmax_s) {
  const auto &bp = breakpoints_s;
  if (bp.size() < 2 || bp.front() != 0.0) throw Error("fixed-step clearance: breakpoints must start at 0 and end at TSTOP");
  if (!(tstep_s > 0.0) || !(tmax_s > 0.0)) throw Error("fixed-step clearance: TSTEP and TMAX must be positive");
  for (std::size_t i = 1; i < bp.size(); ++i)
    if (!(bp[i] > bp[i - 1]))
      throw Error("fixed-step clearance: breakpoint " + deckNumber(bp[i]) + " s does not follow " + deckNumber(bp[i - 1]) + " s");
  const double tstop = bp.back();
  std::vector<double> out;
  double before = tmax_s, last = tmax_s;   // the step a forced last step replaced; that last step
  for (std::size_t i = 1; i < bp.size(); ++i) {
    const double g = bp[i] - bp[i - 1];
    double d, t = 0.0;
    bool repeat_first = false;
    if (i == 1) {
      d = std::min(std::min(tstop / 100.0, tstep_s) / 10.0, 0.1 * std::min(tstop / 50.0, g)) / 10.0;
      repeat_first = true;   // the first time point is not checked, so its step is taken again
    } else {
      // The truncation-error rule lets a step at most double, from the forced last step.
      d = std::min({2.0 * last, tmax_s, 0.1 * std::min(before, g)});
    }
    // Growing steps, then fixed steps of TMAX (counted, not summed).
    while (t + d < g && d < tmax_s) {
      t += d;
      if (repeat_first)
        repeat_first = false;
      else
        d = std::min(2.0 * d, tmax_s);
    }
    if (t + d < g) {
      double n = std::floor((g - t) / d);
      if (t + n * d >= g) n -= 1.0;   // at least one step must pass or reach g
      t += n * d;
    }
    out.push_back(std::min(g - t, t + d - g) / tmax_s);
    before = d;
    last = g - t;
  }
  return out;
}

SweepTiming sweepTiming(const CharSetup &setup, double transition_s, double load_F) {
  SweepTiming t;
  t.ramp_s = setup.driver.duration(transition_s);
  t.settle_s = std::max(setup.settle_s, setup.settle_per_load_s_per_F * load_F);
  t.rise_at_s = setup.start_s;
  t.fall_at_s = t.rise_at_s + t.ramp_s + t.settle_s;
  t.tail_s = std::max(setup.tail_s, setup.settle_per_load_s_per_F * load_F);
  t.stop_s = t.fall_at_s + t.ramp_s + t.tail_s;
  // ngspice sums its steps in floating point: where fixed steps of TMAX would end exactly on a
  // corner of the input (e.g. a 1.5625 ns half ramp after 1.5 ps of growing steps, at 1 ps), the
  // sum ends a few 1e-22 s short of it, ngspice then takes a step that short, fails to converge in
  // it and aborts with "Timestep too small". A slightly lower TMAX moves the grid off the corner.
  const double tmax0 = std::min(setup.max_step_s, t.ramp_s / 20.0);
  std::vector<double> bp = sweepCorners(setup, transition_s, t);
  bp.push_back(asWritten(t.stop_s));
  std::string tried;
  for (int k = 0; k <= 100; ++k) {
    double tmax = asWritten(tmax0 * (1.0 - 1e-3 * k));
    auto c = fixedStepClearance(bp, tmax, tmax);
    double worst = *std::min_element(c.begin(), c.end());
    if (worst >= kMinClearance) {
      t.tmax_s = tmax;
      return t;
    }
    if (k == 0) tried = "TMAX " + deckNumber(tmax) + " s ends " + deckNumber(worst) + " TMAX from a corner";
  }
  throw Error("transition " + deckNumber(transition_s) + " s, load " + deckNumber(load_F) + " F: " + tried +
              ", and so do 100 values down to 90 % of it");
}

std::vector<double> sweepCorners(const CharSetup &setup, double transition_s, const SweepTiming &timing) {
  std::vector<double> out;
  for (const auto &p : pwlPoints(setup, transition_s, timing.rise_at_s, timing.fall_at_s))
    if (out.empty() || p.first != out.back()) out.push_back(p.first);
  return out;
}

ArcSweepResult runArcSweep(const CharSetup &setup, const CellNetlist &cell, const std::string &related_pin,
                           const std::string &pin, const std::vector<SweepPoint> &points, const std::string &label) {
  if (points.empty()) throw Error("arc sweep " + label + ": no points");
  if (pin != cell.output) throw Error("arc sweep " + label + ": pin " + pin + " is not the output of " + cell.subckt);
  if (std::find(cell.inputs.begin(), cell.inputs.end(), related_pin) == cell.inputs.end())
    throw Error("arc sweep " + label + ": related_pin " + related_pin + " is not an input of " + cell.subckt);
  ArcSweepResult res;
  res.related_pin = related_pin;
  res.pin = pin;
  BoolFunction f(cell.function, "cell " + cell.subckt + " pin " + pin);
  res.side_inputs = f.sensitize(related_pin, cell.inputs);

  spice::NgspiceRunner runner(setup.ngspice, setup.run_dir, setup.spinit);
  std::string netlist = cell.extractTo(runner.runDir() + "/" + cell.subckt + ".subckt.spice");

  std::string supplies, sides, ports;
  for (const auto &p : cell.pg_pins) {
    auto it = setup.supply_V.find(p);
    if (it == setup.supply_V.end()) throw Error("arc sweep " + label + ": no supply voltage for pg_pin " + p);
    supplies += "VS_" + p + " " + node(p) + " 0 " + deckNumber(it->second) + "\n";
  }
  for (const auto &kv : res.side_inputs)
    sides += "VSIDE_" + kv.first + " " + node(kv.first) + " 0 " +
             deckNumber(kv.second ? setup.logic_high_V : setup.logic_low_V) + "\n";
  if (sides.empty()) sides = "* (none)\n";
  for (const auto &p : cell.ports) ports += (ports.empty() ? "" : " ") + node(p);

  std::vector<SweepTiming> timing;
  for (std::size_t k = 0; k < points.size(); ++k) {
    try {
      timing.push_back(sweepTiming(setup, points[k].transition_s, points[k].load_F));
    } catch (const Error &e) {
      throw Error("arc sweep " + label + " point " + std::to_string(k) + ": " + e.what());
    }
  }

  std::string circuit_name = label + ".cir", control_name = label + ".sp";
  auto cir = spice::DeckTemplate::named("arc_sweep.cir.sp")
                 .fill({{"TITLE", label},
                        {"MODEL_LIB", setup.model_lib},
                        {"MODEL_SECTION", setup.model_section},
                        {"CELL_NETLIST", netlist},
                        {"TEMP_C", deckNumber(setup.temperature_C)},
                        {"GMIN", deckNumber(setup.gmin_S)},
                        {"ABSTOL", deckNumber(setup.tran_abstol_A)},
                        {"SUPPLIES", supplies},
                        {"SIDE_INPUTS", sides},
                        {"IN_NODE", node(related_pin)},
                        {"PWL", pwl(setup, points[0].transition_s, timing[0].rise_at_s, timing[0].fall_at_s)},
                        {"PORTS", ports},
                        {"SUBCKT", cell.subckt},
                        {"OUT_NODE", node(pin)},
                        {"LOAD", deckNumber(points[0].load_F)}});
  auto run_t = spice::DeckTemplate::named("arc_sweep.run.sp");
  std::string runs;
  std::vector<std::string> outputs;
  for (std::size_t k = 0; k < points.size(); ++k) {
    std::string out = label + "_r" + std::to_string(k) + ".txt";
    outputs.push_back(out);
    const auto &t = timing[k];
    runs += run_t.fill({{"INDEX", std::to_string(k)},
                        {"TRANSITION", deckNumber(points[k].transition_s)},
                        {"RAMP", deckNumber(t.ramp_s)},
                        {"SETTLE", deckNumber(t.settle_s)},
                        {"TAIL", deckNumber(t.tail_s)},
                        {"LOAD", deckNumber(points[k].load_F)},
                        {"PWL", pwl(setup, points[k].transition_s, t.rise_at_s, t.fall_at_s)},
                        {"TSTEP", deckNumber(t.tmax_s)},
                        {"TSTOP", deckNumber(t.stop_s)},
                        {"TMAX", deckNumber(t.tmax_s)},
                        {"OUTFILE", out},
                        {"IN_NODE", node(related_pin)},
                        {"OUT_NODE", node(pin)}});
  }
  auto ctl = spice::DeckTemplate::named("arc_sweep.control.sp")
                 .fill({{"TITLE", label}, {"CIRCUIT", circuit_name}, {"RUNS", runs}});
  res.circuit_path = runner.runDir() + "/" + circuit_name;
  writeFile(res.circuit_path, cir);
  auto run = runner.run(control_name, ctl, outputs, 10);
  res.control_path = run.deck_path;

  for (std::size_t k = 0; k < points.size(); ++k) {
    const auto &t = timing[k];
    SweepResult r;
    r.point = points[k];
    r.timing = t;
    r.wave_path = runner.runDir() + "/" + outputs[k];
    auto w = spice::Waveforms::readWrdata(r.wave_path);
    const auto &time = w.scale();
    const auto &vin = w.column("v(" + node(related_pin) + ")");
    const auto &vout = w.column("v(" + node(pin) + ")");
    const auto &iin = w.column("i(vin)");
    std::string what = label + " point " + std::to_string(k) + " (transition " + deckNumber(points[k].transition_s) +
                       " s, load " + deckNumber(points[k].load_F) + " F, " + r.wave_path + ")";
    r.input_rise.edge = spice::measureEdge(time, vin, vout, spice::Edge::rise, t.rise_at_s, t.fall_at_s,
                                           setup.logic_low_V, setup.logic_high_V, setup.thresholds, std::nullopt,
                                           what + ", input rise");
    r.input_fall.edge = spice::measureEdge(time, vin, vout, spice::Edge::fall, t.fall_at_s, t.stop_s,
                                           setup.logic_low_V, setup.logic_high_V, setup.thresholds, std::nullopt,
                                           what + ", input fall");
    // ngspice's branch current of VIN flows from its + node through the source: a source pushing
    // charge into the pin has a negative current, so the current into the pin is -i(vin).
    std::vector<double> into_pin(iin.size());
    std::transform(iin.begin(), iin.end(), into_pin.begin(), [](double i) { return -i; });
    // Only the input's slew window counts. Over a whole edge and its settling the charge into the
    // pin is the difference of the gate charge between the two settled states, the same on both
    // edges (charge conservation), so it cannot tell rise from fall; inside the window it is the
    // charge the driver delivers while it makes the slew, which depends on how far the output has
    // moved (gate-drain coupling) and so differs between the edges.
    for (auto [e, from, to, out] : {std::tuple{spice::Edge::rise, t.rise_at_s, t.fall_at_s, &r.input_rise},
                                    std::tuple{spice::Edge::fall, t.fall_at_s, t.stop_s, &r.input_fall}}) {
      auto w = slewWindowCharge(time, vin, into_pin, e, from, to, setup.logic_low_V, setup.logic_high_V,
                                setup.thresholds, what + ", input " + spice::toString(e) + " slew window");
      out->input_window_from_s = w.from_s;
      out->input_window_to_s = w.to_s;
      out->input_window_dV = w.to_V - w.from_V;
      out->input_charge_C = w.charge_C;
    }
    res.points.push_back(r);
  }
  return res;
}

}  // namespace wulk::characterisation
