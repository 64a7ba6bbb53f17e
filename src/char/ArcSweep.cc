#include "char/ArcSweep.h"

#include <algorithm>
#include <cctype>
#include <cstdio>

#include "char/BoolFunction.h"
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

// Input waveform of one run: low until `rise_at`, the driver ramp up, high until `fall_at`, the
// driver ramp down, then low until the end.
std::string pwl(const CharSetup &s, double transition, double rise_at, double fall_at) {
  auto ramp = s.driver.ramp(transition);
  double lo = s.logic_low_V, hi = s.logic_high_V;
  std::string out = "0 " + deckNumber(lo);
  for (const auto &p : ramp) out += " " + deckNumber(rise_at + p.first) + " " + deckNumber(lo + p.second * (hi - lo));
  for (const auto &p : ramp) out += " " + deckNumber(fall_at + p.first) + " " + deckNumber(hi - p.second * (hi - lo));
  return out;
}

}  // namespace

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

  struct Timing {
    double ramp, rise_at, fall_at, stop, tmax;
  };
  std::vector<Timing> timing;
  for (const auto &pt : points) {
    Timing t;
    t.ramp = setup.driver.duration(pt.transition_s);
    t.rise_at = setup.start_s;
    t.fall_at = t.rise_at + t.ramp + setup.settle_s;
    t.stop = t.fall_at + t.ramp + setup.settle_s;
    t.tmax = std::min(setup.max_step_s, t.ramp / 20.0);
    timing.push_back(t);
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
                        {"PWL", pwl(setup, points[0].transition_s, timing[0].rise_at, timing[0].fall_at)},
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
                        {"RAMP", deckNumber(t.ramp)},
                        {"LOAD", deckNumber(points[k].load_F)},
                        {"PWL", pwl(setup, points[k].transition_s, t.rise_at, t.fall_at)},
                        {"TSTEP", deckNumber(t.tmax)},
                        {"TSTOP", deckNumber(t.stop)},
                        {"TMAX", deckNumber(t.tmax)},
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
    r.wave_path = runner.runDir() + "/" + outputs[k];
    auto w = spice::Waveforms::readWrdata(r.wave_path);
    const auto &time = w.scale();
    const auto &vin = w.column("v(" + node(related_pin) + ")");
    const auto &vout = w.column("v(" + node(pin) + ")");
    const auto &iin = w.column("i(vin)");
    std::string what = label + " point " + std::to_string(k) + " (transition " + deckNumber(points[k].transition_s) +
                       " s, load " + deckNumber(points[k].load_F) + " F, " + r.wave_path + ")";
    r.input_rise.edge = spice::measureEdge(time, vin, vout, spice::Edge::rise, t.rise_at, t.fall_at,
                                           setup.logic_low_V, setup.logic_high_V, setup.thresholds, std::nullopt,
                                           what + ", input rise");
    r.input_fall.edge = spice::measureEdge(time, vin, vout, spice::Edge::fall, t.fall_at, t.stop,
                                           setup.logic_low_V, setup.logic_high_V, setup.thresholds, std::nullopt,
                                           what + ", input fall");
    // ngspice's branch current of VIN flows from its + node through the source: a source pushing
    // charge into the pin has a negative current, so the charge into the pin is -integral(i).
    r.input_rise.input_charge_C = -spice::integrate(time, iin, t.rise_at, t.fall_at);
    r.input_fall.input_charge_C = -spice::integrate(time, iin, t.fall_at, t.stop);
    res.points.push_back(r);
  }
  return res;
}

}  // namespace wulk::characterisation
