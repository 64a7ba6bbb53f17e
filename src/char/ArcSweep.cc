#include "char/ArcSweep.h"

#include <algorithm>
#include <filesystem>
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

// Input waveform of one edge's run as (time, volts): at its starting value until `start`, then the
// driver ramp to the other value, held to the end. Times as the deck holds them.
std::vector<std::pair<double, double>> pwlPoints(const CharSetup &s, double transition, double start,
                                                 spice::Edge edge) {
  auto ramp = s.driver.ramp(transition);
  double lo = s.logic_low_V, hi = s.logic_high_V;
  const bool rise = edge == spice::Edge::rise;
  std::vector<std::pair<double, double>> out{{0.0, rise ? lo : hi}};
  for (const auto &p : ramp)
    out.push_back({asWritten(start + p.first), rise ? lo + p.second * (hi - lo) : hi - p.second * (hi - lo)});
  return out;
}

std::string pwl(const CharSetup &s, double transition, double start, spice::Edge edge) {
  std::string out;
  for (const auto &p : pwlPoints(s, transition, start, edge))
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

SweepTiming sweepTiming(const CharSetup &setup, double transition_s, double load_F, double settle_factor) {
  if (!(settle_factor >= 1.0)) throw Error("settle factor " + deckNumber(settle_factor) + " is below 1");
  SweepTiming t;
  t.ramp_s = setup.driver.duration(transition_s);
  t.settle_factor = settle_factor;
  t.settle_s = settle_factor * std::max(setup.settle_s, setup.settle_per_load_s_per_F * load_F);
  t.start_s = setup.start_s;
  t.stop_s = t.start_s + t.ramp_s + t.settle_s;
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
  for (const auto &p : pwlPoints(setup, transition_s, timing.start_s, spice::Edge::rise))
    if (out.empty() || p.first != out.back()) out.push_back(p.first);
  return out;
}

namespace {

// Measures both edges of one point's run (r.wave_path, r.timing, r.point set) into r. Throws
// spice::NotSettledError when an output did not reach its rail in time, wulk::Error otherwise.
void measurePoint(const CharSetup &setup, SweepResult &r, const std::string &related_pin, const std::string &pin,
                  const std::string &label_point) {
  const auto &t = r.timing;
  for (auto [e, path, out] : {std::tuple{spice::Edge::rise, &r.wave_path, &r.input_rise},
                              std::tuple{spice::Edge::fall, &r.wave_path_fall, &r.input_fall}}) {
    auto w = spice::Waveforms::readWrdata(*path);
    const auto &time = w.scale();
    const auto &vin = w.column("v(" + node(related_pin) + ")");
    const auto &vout = w.column("v(" + node(pin) + ")");
    const auto &iin = w.column("i(vin)");
    std::string what = label_point + " (transition " + deckNumber(r.point.transition_s) + " s, load " +
                       deckNumber(r.point.load_F) + " F, " + *path + "), input " + spice::toString(e);
    out->edge = spice::measureEdge(time, vin, vout, e, 0.0, t.stop_s, setup.logic_low_V, setup.logic_high_V,
                                   setup.thresholds, std::nullopt, what);
    // ngspice's branch current of VIN flows from its + node through the source: a source pushing
    // charge into the pin has a negative current, so the current into the pin is -i(vin).
    std::vector<double> into_pin(iin.size());
    std::transform(iin.begin(), iin.end(), into_pin.begin(), [](double i) { return -i; });
    // Only the input's slew window counts. Over a whole edge and its settling the charge into the
    // pin is the difference of the gate charge between the two settled states, the same on both
    // edges (charge conservation), so it cannot tell rise from fall; inside the window it is the
    // charge the driver delivers while it makes the slew, which depends on how far the output has
    // moved (gate-drain coupling) and so differs between the edges.
    auto win = slewWindowCharge(time, vin, into_pin, e, 0.0, t.stop_s, setup.logic_low_V, setup.logic_high_V,
                                setup.thresholds, what + " slew window");
    out->input_window_from_s = win.from_s;
    out->input_window_to_s = win.to_s;
    out->input_window_dV = win.to_V - win.from_V;
    out->input_charge_C = win.charge_C;
  }
}

}  // namespace

ArcSweepResult runArcSweep(const CharSetup &setup, const CellNetlist &cell, const std::string &related_pin,
                           const std::string &pin, const std::vector<SweepPoint> &points, const std::string &label,
                           const std::optional<std::map<std::string, int>> &side_inputs) {
  if (points.empty()) throw Error("arc sweep " + label + ": no points");
  if (pin != cell.output) throw Error("arc sweep " + label + ": pin " + pin + " is not the output of " + cell.subckt);
  if (std::find(cell.inputs.begin(), cell.inputs.end(), related_pin) == cell.inputs.end())
    throw Error("arc sweep " + label + ": related_pin " + related_pin + " is not an input of " + cell.subckt);
  ArcSweepResult res;
  res.related_pin = related_pin;
  res.pin = pin;
  BoolFunction f(cell.function, "cell " + cell.subckt + " pin " + pin);
  if (side_inputs) {
    // Given side states must hold every other input and sensitise the arc.
    for (const auto &in : cell.inputs)
      if (in != related_pin && !side_inputs->count(in))
        throw Error("arc sweep " + label + ": the side state gives no value for input " + in);
    for (const auto &kv : *side_inputs)
      if (kv.first == related_pin || std::find(cell.inputs.begin(), cell.inputs.end(), kv.first) == cell.inputs.end())
        throw Error("arc sweep " + label + ": side state names " + kv.first + ", not another input of " + cell.subckt);
    auto states = f.sensitizingStates(related_pin, cell.inputs);
    if (std::find(states.begin(), states.end(), *side_inputs) == states.end())
      throw Error("arc sweep " + label + ": side state " + sideStateString(*side_inputs) +
                  " does not make " + pin + " follow " + related_pin + " in \"" + cell.function + "\"");
    res.side_inputs = *side_inputs;
  } else {
    res.side_inputs = f.sensitize(related_pin, cell.inputs);
  }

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

  res.points.resize(points.size());
  std::vector<std::size_t> todo(points.size());
  for (std::size_t k = 0; k < points.size(); ++k) todo[k] = k;
  double factor = 1.0;
  for (int attempt = 0;; ++attempt, factor *= 2.0) {
    std::vector<SweepTiming> timing;
    for (std::size_t k : todo) {
      try {
        timing.push_back(sweepTiming(setup, points[k].transition_s, points[k].load_F, factor));
      } catch (const Error &e) {
        throw Error("arc sweep " + label + " point " + std::to_string(k) + ": " + e.what());
      }
    }
    // A retry runs only the points that did not settle, in a session of its own.
    const std::string lab = attempt == 0 ? label : label + "_settle" + deckNumber(factor);
    std::string circuit_name = lab + ".cir", control_name = lab + ".sp";
    const SweepPoint &p0 = points[todo.front()];
    auto cir = spice::DeckTemplate::named("arc_sweep.cir.sp")
                   .fill({{"TITLE", lab},
                          {"MODEL_LIB", setup.model_lib},
                          {"MODEL_SECTION", setup.model_section},
                          {"CELL_NETLIST", netlist},
                          {"TEMP_C", deckNumber(setup.temperature_C)},
                          {"GMIN", deckNumber(setup.gmin_S)},
                          {"ABSTOL", deckNumber(setup.tran_abstol_A)},
                          {"SUPPLIES", supplies},
                          {"SIDE_INPUTS", sides},
                          {"IN_NODE", node(related_pin)},
                          {"PWL", pwl(setup, p0.transition_s, timing[0].start_s, spice::Edge::rise)},
                          {"PORTS", ports},
                          {"SUBCKT", cell.subckt},
                          {"OUT_NODE", node(pin)},
                          {"LOAD", deckNumber(p0.load_F)}});
    auto run_t = spice::DeckTemplate::named("arc_sweep.run.sp");
    std::string runs;
    std::vector<std::string> outputs;
    for (std::size_t j = 0; j < todo.size(); ++j) {
      std::size_t k = todo[j];
      const auto &t = timing[j];
      for (auto e : {spice::Edge::rise, spice::Edge::fall}) {
        std::string out = lab + "_r" + std::to_string(k) + "_" + spice::toString(e) + ".txt";
        outputs.push_back(out);
        runs += run_t.fill({{"INDEX", std::to_string(k)},
                            {"EDGE", spice::toString(e)},
                            {"TRANSITION", deckNumber(points[k].transition_s)},
                            {"RAMP", deckNumber(t.ramp_s)},
                            {"SETTLE", deckNumber(t.settle_s)},
                            {"LOAD", deckNumber(points[k].load_F)},
                            {"PWL", pwl(setup, points[k].transition_s, t.start_s, e)},
                            {"TSTEP", deckNumber(t.tmax_s)},
                            {"TSTOP", deckNumber(t.stop_s)},
                            {"TMAX", deckNumber(t.tmax_s)},
                            {"OUTFILE", out},
                            {"IN_NODE", node(related_pin)},
                            {"OUT_NODE", node(pin)}});
      }
    }
    auto ctl = spice::DeckTemplate::named("arc_sweep.control.sp")
                   .fill({{"TITLE", lab}, {"CIRCUIT", circuit_name}, {"RUNS", runs}});
    if (attempt == 0) res.circuit_path = runner.runDir() + "/" + circuit_name;
    writeFile(runner.runDir() + "/" + circuit_name, cir);
    auto run = runner.run(control_name, ctl, outputs, 10);
    if (attempt == 0) res.control_path = run.deck_path;

    std::vector<std::size_t> again;
    std::string last_unsettled;
    for (std::size_t j = 0; j < todo.size(); ++j) {
      std::size_t k = todo[j];
      const auto &t = timing[j];
      SweepResult r;
      r.point = points[k];
      r.timing = t;
      r.wave_path = runner.runDir() + "/" + outputs[2 * j];
      r.wave_path_fall = runner.runDir() + "/" + outputs[2 * j + 1];
      try {
        measurePoint(setup, r, related_pin, pin, label + " point " + std::to_string(k));
      } catch (const spice::NotSettledError &e) {
        again.push_back(k);
        if (last_unsettled.empty()) last_unsettled = e.what();
        continue;
      }
      if (!setup.keep_waveforms) {
        std::error_code ec;
        std::filesystem::remove(r.wave_path, ec);
        std::filesystem::remove(r.wave_path_fall, ec);
      }
      res.points[k] = r;
    }
    if (again.empty()) break;
    if (attempt >= kSettleRetries)
      throw Error(last_unsettled + " (" + std::to_string(again.size()) + " point(s) still unsettled after " +
                  std::to_string(kSettleRetries) + " retries with settle times " + deckNumber(factor) +
                  " times the rule's)");
    res.settle_retried_points += static_cast<int>(again.size());
    todo = again;
  }
  return res;
}

}  // namespace wulk::characterisation
