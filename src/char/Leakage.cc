#include "char/Leakage.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>

#include "char/ArcSweep.h"
#include "char/BoolFunction.h"
#include "spice/DeckTemplate.h"
#include "spice/NgspiceRunner.h"
#include "spice/Waveforms.h"
#include "util/Error.h"
#include "util/Process.h"

namespace wulk::characterisation {

namespace {
std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

std::string watts(double w) {
  char b[32];
  std::snprintf(b, sizeof b, "%.4g", w);
  return b;
}
}  // namespace

void checkStateTotal(const std::string &cell, const LeakageState &s, const std::optional<double> &floor_W,
                     const std::string &origin) {
  const std::string where = "in " + origin + ": leakage of " + cell + " when \"" + s.when + "\": ";
  if (floor_W && (!std::isfinite(*floor_W) || *floor_W < 0.0))
    throw Error(where + "the leakage floor " + watts(*floor_W) + " W is not a finite number >= 0");
  if (!std::isfinite(s.total_W)) throw Error(where + "the total is not a finite number");
  if (!floor_W) {
    if (s.total_W < 0.0)
      throw Error(where + "total " + watts(s.total_W) + " W is below zero and no leakage floor is set to judge it");
    return;
  }
  if (s.total_W < -*floor_W)
    throw Error(where + "total " + watts(s.total_W) + " W is below zero by more than the solver floor " +
                watts(*floor_W) + " W (limits.self_check_floor_power_W): a leakage power below zero is no measurement");
}

std::vector<std::map<std::string, int>> inputStates(const std::vector<std::string> &inputs) {
  std::vector<std::map<std::string, int>> out;
  std::size_t n = inputs.size();
  for (unsigned m = 0; m < (1u << n); ++m) {
    std::map<std::string, int> v;
    for (std::size_t k = 0; k < n; ++k) v[inputs[k]] = (m >> (n - 1 - k)) & 1;
    out.push_back(v);
  }
  return out;
}

LeakageResult characteriseLeakage(const CharSetup &setup, const CellNetlist &cell) {
  LeakageResult res;
  res.cell = cell.subckt;
  res.gmin_S = setup.gmin_S;
  res.abstol_A = setup.abstol_A;
  res.temperature_C = setup.temperature_C;
  spice::NgspiceRunner runner(setup.ngspice, setup.run_dir, setup.spinit);
  std::string netlist = cell.extractTo(runner.runDir() + "/" + cell.subckt + ".subckt.spice");
  std::string label = "leakage_" + cell.subckt + "_states" + std::to_string(1u << cell.inputs.size()) + "_gmin" +
                      deckNumber(setup.gmin_S) + "_abstol" + deckNumber(setup.abstol_A);
  // States counted over the inputs in .subckt order; their when strings name the pins in the
  // function's order, as the kit's Liberty does ("!SLEEP&A" for "(!SLEEP&A)").
  auto states = inputStates(cell.inputs);
  const auto when_pins = whenPinOrder(cell.function, cell.inputs, "cell " + cell.subckt);
  auto copy_t = spice::DeckTemplate::named("leakage.copy.sp");
  std::string copies, vectors;
  auto src = [](const std::string &p, std::size_t k) { return lower("v_" + p + "_" + std::to_string(k)); };
  auto nd = [](const std::string &p, std::size_t k) { return lower("n_" + p + "_" + std::to_string(k)); };
  for (std::size_t k = 0; k < states.size(); ++k) {
    std::string sources, ports;
    for (const auto &p : cell.pg_pins) {
      auto it = setup.supply_V.find(p);
      if (it == setup.supply_V.end()) throw Error("leakage of " + cell.subckt + ": no supply voltage for pg_pin " + p);
      sources += src(p, k) + " " + nd(p, k) + " 0 " + deckNumber(it->second) + "\n";
      vectors += " i(" + src(p, k) + ")";
    }
    for (const auto &p : cell.inputs) {
      double v = states[k].at(p) ? setup.logic_high_V : setup.logic_low_V;
      sources += src(p, k) + " " + nd(p, k) + " 0 " + deckNumber(v) + "\n";
      vectors += " i(" + src(p, k) + ")";
    }
    for (const auto &p : cell.ports) ports += (ports.empty() ? "" : " ") + nd(p, k);
    copies += copy_t.fill({{"INDEX", std::to_string(k)},
                           {"WHEN", whenString(when_pins, states[k])},
                           {"SOURCES", sources},
                           {"PORTS", ports},
                           {"SUBCKT", cell.subckt}});
  }
  std::string cir = spice::DeckTemplate::named("leakage.cir.sp")
                        .fill({{"TITLE", label},
                               {"MODEL_LIB", setup.model_lib},
                               {"MODEL_SECTION", setup.model_section},
                               {"CELL_NETLIST", netlist},
                               {"TEMP_C", deckNumber(setup.temperature_C)},
                               {"GMIN", deckNumber(setup.gmin_S)},
                               {"ABSTOL", deckNumber(setup.abstol_A)},
                               {"COPIES", copies}});
  std::string out = label + ".txt";
  std::string ctl = spice::DeckTemplate::named("leakage.control.sp")
                        .fill({{"TITLE", label}, {"CIRCUIT", label + ".cir"}, {"OUTFILE", out}, {"VECTORS", vectors}});
  res.circuit_path = runner.runDir() + "/" + label + ".cir";
  writeFile(res.circuit_path, cir);
  auto run = runner.run(label + ".sp", ctl, {out}, 2);
  res.control_path = run.deck_path;
  res.output_path = runner.runDir() + "/" + out;
  auto w = spice::Waveforms::readWrdata(res.output_path);
  if (w.rows() != 1) throw Error("in " + res.output_path + ": expected one row of op results, found " + std::to_string(w.rows()));
  for (std::size_t k = 0; k < states.size(); ++k) {
    LeakageState s;
    s.inputs = states[k];
    s.when = whenString(when_pins, states[k]);
    for (const auto &p : cell.pg_pins) {
      double i = w.column("i(" + src(p, k) + ")").front();
      double v = setup.supply_V.at(p);
      s.pg_pin_current_A[p] = i;
      s.pg_pin_power_W[p] = -v * i;
      s.total_W += -v * i;
      s.kcl_sum_A += i;
      s.kcl_largest_A = std::max(s.kcl_largest_A, std::fabs(i));
    }
    for (const auto &p : cell.inputs) {
      double i = w.column("i(" + src(p, k) + ")").front();
      double v = states[k].at(p) ? setup.logic_high_V : setup.logic_low_V;
      s.input_current_A[p] = i;
      s.input_power_W += -v * i;
      s.kcl_sum_A += i;
      s.kcl_largest_A = std::max(s.kcl_largest_A, std::fabs(i));
    }
    checkStateTotal(cell.subckt, s, setup.leakage_floor_W, res.output_path);
    res.states.push_back(s);
  }
  return res;
}

}  // namespace wulk::characterisation
