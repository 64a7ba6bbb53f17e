#include "flow/VddSweep.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <mutex>
#include <set>

#include "char/CellNetlist.h"
#include "char/CharSetup.h"
#include "char/IndependentCheck.h"
#include "char/IndependentSetup.h"
#include "char/KitHeader.h"
#include "char/KitSetup.h"
#include "char/Leakage.h"
#include "char/Nldm.h"
#include "char/PinCap.h"
#include "check/Spec.h"
#include "fit/VddFit.h"
#include "flow/CharRun.h"
#include "layout/CellExtractor.h"
#include "layout/LvsRunner.h"
#include "liberty/LibertyIO.h"
#include "liberty/Parser.h"
#include "spice/RunStats.h"
#include "util/Error.h"
#include "util/Kit.h"
#include "util/ParallelRunner.h"

namespace wulk::flow {

namespace ch = wulk::characterisation;

namespace {

const char *kKind = "extracted";   // the sweep characterises the extracted netlists only

std::string volts(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.4g V", v);
  return b;
}

VddVoltage voltageEntry(const nlohmann::json &e, const std::string &key, const Spec &spec, bool sample) {
  if (!e.is_object()) throw Error("in " + spec.path() + ": each entry of '" + key + "' must be an object");
  VddVoltage v;
  auto num = [&](const char *name, bool needed, double dflt) {
    if (!e.contains(name)) {
      if (needed) throw Error("in " + spec.path() + ": an entry of '" + key + "' has no '" + name + "'");
      return dflt;
    }
    if (!e.at(name).is_number()) throw Error("in " + spec.path() + ": '" + key + "." + name + "' is not a number");
    return e.at(name).get<double>();
  };
  v.voltage_V = num("voltage_V", true, 0.0);
  v.settle_scale = num("settle_scale", true, 1.0);
  v.max_step_s = num("max_step_s", false, 0.0);
  if (!(v.voltage_V > 0.0)) throw Error("in " + spec.path() + ": '" + key + "' has a voltage that is not positive");
  if (!(v.settle_scale >= 1.0)) throw Error("in " + spec.path() + ": '" + key + "' has a settle_scale below 1");
  if (!(v.max_step_s >= 0.0)) throw Error("in " + spec.path() + ": '" + key + "' has a negative max_step_s");
  if (sample) {
    if (!e.contains("liberty") || !e.at("liberty").is_string())
      throw Error("in " + spec.path() + ": an entry of '" + key + "' has no 'liberty' file");
    v.liberty = e.at("liberty").get<std::string>();
  }
  return v;
}

// The kit's structure at another voltage: every supply that is not at 0 V moves to `v` (the
// corner family's libraries hold every power rail at the corner's VDD), and the operating
// conditions take the new corner's name and voltage.
ch::KitHeader headerAtVoltage(const ch::KitHeader &h, double v, const std::string &corner) {
  ch::KitHeader out = h;
  out.operating_conditions = corner;
  out.voltage_V = v;
  for (auto &[name, volt] : out.voltage_map)
    if (volt != 0.0) volt = v;
  for (auto &c : out.cells)
    for (auto &p : c.pg_pins)
      if (p.voltage_V != 0.0) p.voltage_V = v;
  return out;
}

// Two sample corners must agree in everything the fit takes as the same: units, thresholds, the
// driver waveform, and per cell its pins, function and arcs.
void checkCongruent(const ch::KitHeader &a, const ch::KitHeader &b) {
  auto differ = [&](const std::string &what) {
    throw Error("kit Liberty files of the VDD sweep differ in " + what + ": " + a.library + " (" +
                a.operating_conditions + ") and " + b.library + " (" + b.operating_conditions + ")");
  };
  if (a.time_unit_s != b.time_unit_s || a.capacitive_load_unit_F != b.capacitive_load_unit_F ||
      a.leakage_power_unit_W != b.leakage_power_unit_W || a.voltage_unit_V != b.voltage_unit_V)
    differ("units");
  const auto &x = a.thresholds, &y = b.thresholds;
  if (x.input_rise != y.input_rise || x.input_fall != y.input_fall ||
      x.output_rise != y.output_rise || x.output_fall != y.output_fall ||
      x.slew_lower_rise != y.slew_lower_rise || x.slew_upper_rise != y.slew_upper_rise ||
      x.slew_lower_fall != y.slew_lower_fall || x.slew_upper_fall != y.slew_upper_fall ||
      x.slew_derate != y.slew_derate)
    differ("thresholds or slew derate");
  if (a.temperature_C != b.temperature_C) differ("temperature");
  if (a.driver_waveform_name != b.driver_waveform_name) differ("normalized_driver_waveform");
  if (a.cells.size() != b.cells.size()) differ("cells");
  for (std::size_t i = 0; i < a.cells.size(); ++i) {
    const auto &c = a.cells[i], &d = b.cells[i];
    if (c.name != d.name || c.inputs != d.inputs || c.output != d.output || c.function != d.function ||
        c.arcs.size() != d.arcs.size())
      differ("cell " + c.name + " (pins, function or arcs)");
    for (std::size_t k = 0; k < c.arcs.size(); ++k)
      if (c.arcs[k].related_pin != d.arcs[k].related_pin || c.arcs[k].pin != d.arcs[k].pin)
        differ("cell " + c.name + " arc " + std::to_string(k));
    if (c.pg_pins.size() != d.pg_pins.size()) differ("cell " + c.name + " pg_pins");
    for (std::size_t k = 0; k < c.pg_pins.size(); ++k)
      if (c.pg_pins[k].name != d.pg_pins[k].name || c.pg_pins[k].pg_type != d.pg_pins[k].pg_type)
        differ("cell " + c.name + " pg_pin " + c.pg_pins[k].name);
  }
}

Measurements emptyMeasurements(const std::string &corner, const std::string &model_set,
                               const std::map<std::string, LayoutFacts> &layout) {
  Measurements m;
  m.corner = corner;
  m.model_set = model_set;
  m.netlist_kinds = {kKind};
  m.layout = layout;
  return m;
}


}  // namespace

std::string vddCornerName(const std::string &family, double voltage_V) {
  char b[32];
  std::snprintf(b, sizeof b, "%.2f", voltage_V);
  std::string v = b;
  std::replace(v.begin(), v.end(), '.', 'v');
  return family + "_" + v;
}

VddFitSpec VddFitSpec::fromSpec(const Spec &spec) {
  VddFitSpec f;
  f.corner_family = spec.string("vdd_fit.corner_family");
  f.model_section = spec.string("vdd_fit.model_section");
  f.temperature_C = spec.number("vdd_fit.temperature_C");
  for (const auto &e : spec.at("vdd_fit.samples")) {
    VddVoltage v = voltageEntry(e, "vdd_fit.samples", spec, true);
    v.corner = vddCornerName(f.corner_family, v.voltage_V);
    f.samples.push_back(v);
  }
  if (f.samples.empty()) throw Error("in " + spec.path() + ": 'vdd_fit.samples' is empty");
  for (std::size_t i = 1; i < f.samples.size(); ++i)
    if (!(f.samples[i].voltage_V > f.samples[i - 1].voltage_V))
      throw Error("in " + spec.path() + ": 'vdd_fit.samples' must list distinct voltages in rising order (" +
                  volts(f.samples[i - 1].voltage_V) + " then " + volts(f.samples[i].voltage_V) + ")");
  f.forms = spec.strings("vdd_fit.forms");
  if (f.forms.empty()) throw Error("in " + spec.path() + ": 'vdd_fit.forms' is empty");
  for (const auto &name : f.forms) {
    const int n = fit::parameterCount(fit::formFromString(name));
    if (static_cast<int>(f.samples.size()) < n)
      throw Error("in " + spec.path() + ": 'vdd_fit.samples' holds " + std::to_string(f.samples.size()) +
                  " voltages (" + volts(f.samples.front().voltage_V) + " - " + volts(f.samples.back().voltage_V) +
                  "), fewer than the " + std::to_string(n) + " parameters of the " + name +
                  " form; nothing is fitted or written");
  }
  f.grid_sample_V = spec.number("vdd_fit.grid_sample_V");
  f.gridSample();
  for (const auto &x : spec.at("vdd_fit.refine_at_V")) {
    if (!x.is_number()) throw Error("in " + spec.path() + ": 'vdd_fit.refine_at_V' holds a value that is not a number");
    bool sample = false;
    for (const auto &s : f.samples) sample = sample || std::fabs(s.voltage_V - x.get<double>()) < 1e-9;
    if (!sample)
      throw Error("in " + spec.path() + ": 'vdd_fit.refine_at_V' names " + volts(x.get<double>()) +
                  ", which is none of the sample voltages");
    f.refine_at_V.push_back(x.get<double>());
  }
  f.target = voltageEntry(spec.at("vdd_fit.target"), "vdd_fit.target", spec, false);
  f.target.corner = vddCornerName(f.corner_family, f.target.voltage_V);
  f.library_name = spec.string("vdd_fit.library_name");
  for (const auto &e : spec.at("vdd_fit.unseen_voltages")) {
    VddVoltage v = voltageEntry(e, "vdd_fit.unseen_voltages", spec, false);
    v.corner = vddCornerName(f.corner_family, v.voltage_V);
    f.unseen.push_back(v);
  }
  if (f.unseen.empty()) throw Error("in " + spec.path() + ": 'vdd_fit.unseen_voltages' is empty");
  f.timed_path = spec.string("vdd_fit.timed_path");
  const double lo = f.samples.front().voltage_V, hi = f.samples.back().voltage_V;
  std::vector<VddVoltage> inside = f.unseen;
  inside.push_back(f.target);
  for (const auto &v : inside) {
    // No extrapolation: every voltage the fit is evaluated at lies strictly inside the samples'.
    if (!(v.voltage_V > lo && v.voltage_V < hi))
      throw Error("in " + spec.path() + ": " + volts(v.voltage_V) + " lies outside the fitted range " + volts(lo) +
                  " - " + volts(hi) + " of 'vdd_fit.samples'; the fit does not extrapolate");
    for (const auto &s : f.samples)
      if (std::fabs(s.voltage_V - v.voltage_V) < 1e-9)
        throw Error("in " + spec.path() + ": " + volts(v.voltage_V) + " is a sample voltage, so no unseen one");
  }
  return f;
}

const VddVoltage &VddFitSpec::gridSample() const {
  for (const auto &s : samples)
    if (std::fabs(s.voltage_V - grid_sample_V) < 1e-9) return s;
  throw Error("vdd_fit.grid_sample_V " + volts(grid_sample_V) + " is none of the sample voltages");
}

Spec specAtVoltage(const Spec &spec, const VddFitSpec &f, const VddVoltage &v) {
  nlohmann::json j = spec.json();
  j["corner"] = {{"name", v.corner},
                 {"model_section", f.model_section},
                 {"temperature_C", f.temperature_C},
                 {"voltage_V", v.voltage_V}};
  if (!v.liberty.empty()) j["kit"]["liberty"] = v.liberty;
  return Spec::fromJson(j, spec.path() + " (vdd_fit at " + v.corner + ")");
}

void VddMeasurements::save(const std::string &path) const {
  nlohmann::json j;
  // The layout facts travel in each Measurements (emptyMeasurements copies them); `target`'s are read back.
  j["kit_grid"] = kit_grid;
  j["common"] = common;
  j["target"] = target;
  j["unseen"] = unseen;
  j["ngspice_runs"] = ngspice_runs;
  j["ngspice_cpu_s"] = ngspice_cpu_s;
  j["ngspice_load_cpu_s"] = ngspice_load_cpu_s;
  j["wall_s"] = wall_s;
  j["ngspice_by_kind"] = ngspice_by_kind;
  writeFile(path, j.dump(1) + "\n");
}

VddMeasurements VddMeasurements::load(const std::string &path) {
  const std::string text = readFile(path);
  try {
    const auto j = nlohmann::json::parse(text);
    VddMeasurements m;
    j.at("kit_grid").get_to(m.kit_grid);
    j.at("common").get_to(m.common);
    j.at("target").get_to(m.target);
    j.at("unseen").get_to(m.unseen);
    j.at("ngspice_runs").get_to(m.ngspice_runs);
    j.at("ngspice_cpu_s").get_to(m.ngspice_cpu_s);
    j.at("ngspice_load_cpu_s").get_to(m.ngspice_load_cpu_s);
    j.at("wall_s").get_to(m.wall_s);
    j.at("ngspice_by_kind").get_to(m.ngspice_by_kind);
    m.layout = m.target.layout;
    return m;
  } catch (const nlohmann::json::exception &e) {
    throw Error("in " + path + ": not a complete VDD-sweep measurements file: " + e.what());
  } catch (const Error &e) {
    throw Error("in " + path + ": " + e.what());
  }
}

VddMeasurements measureVdd(const Spec &spec, const Kit &kit, const std::vector<std::string> &cells,
                           const std::string &run_dir, int workers) {
  auto t0 = std::chrono::steady_clock::now();
  auto stats0 = spice::RunStats::current();
  const VddFitSpec f = VddFitSpec::fromSpec(spec);
  const std::string ms = spec.string("model_set");
  const VddVoltage &grid = f.gridSample();

  // Each sample's kit Liberty, read for its structure and grid.
  std::map<std::string, ch::KitHeader> header;   // corner -> structure
  std::map<std::string, Spec> spec_at;
  for (const auto &s : f.samples) {
    const std::string path = kit.file(s.liberty);
    std::printf("reading kit Liberty %s\n", path.c_str());
    std::fflush(stdout);
    header[s.corner] = ch::readKitHeader(liberty::readLibertyFile(path), cells);
    if (std::fabs(header[s.corner].voltage_V - s.voltage_V) > 1e-9)
      throw Error(path + ": operating conditions " + header[s.corner].operating_conditions + " are at " +
                  volts(header[s.corner].voltage_V) + ", not the sample's " + volts(s.voltage_V));
    spec_at.emplace(s.corner, specAtVoltage(spec, f, s));
  }
  for (const auto &s : f.samples) checkCongruent(header.at(grid.corner), header.at(s.corner));
  header[f.target.corner] = headerAtVoltage(header.at(grid.corner), f.target.voltage_V, f.target.corner);
  spec_at.emplace(f.target.corner, specAtVoltage(spec, f, f.target));
  for (const auto &v : f.unseen) {
    header[v.corner] = headerAtVoltage(header.at(grid.corner), v.voltage_V, v.corner);
    spec_at.emplace(v.corner, specAtVoltage(spec, f, v));
  }

  VddMeasurements vm;
  std::mutex mu;
  // Layout: extraction with parasitics and LVS, once; the netlists serve every voltage.
  {
    std::vector<Job> jobs;
    for (const auto &cell : cells)
      jobs.push_back({"layout " + cell, [&, cell]() {
                        LayoutFacts lf = measureLayout(kit, spec, cell, run_dir + "/layout/" + cell);
                        std::lock_guard<std::mutex> lock(mu);
                        vm.layout[cell] = lf;
                      }});
    runJobs(jobs, workers, "layout");
  }
  for (const auto &cell : cells)
    if (!vm.layout.at(cell).lvs_pass)
      throw Error("extracted netlist of " + cell + " failed LVS: " + vm.layout.at(cell).lvs_verdict);

  // One model deck for the family's section, holding what the extracted netlists use.
  std::string deck;
  {
    std::vector<std::string> netlists;
    for (const auto &cell : cells)
      netlists.push_back(ch::netlistForCell(header.at(grid.corner).cell(cell), vm.layout.at(cell).pex_netlist)
                             .extractTo(run_dir + "/models/netlists/" + cell + ".spice"));
    deck = writeModelDecks(spec_at.at(grid.corner), kit, netlists, {ms}, run_dir + "/models").at(ms).path;
  }
  auto setupAt = [&](const VddVoltage &v, const std::string &cell, const std::string &dir) {
    const ch::KitHeader &h = header.at(v.corner);
    ch::CharSetup s = ch::setupForCell(h, h.cell(cell), kit, spec_at.at(v.corner), ms, dir);
    s.model_lib = deck;
    s.settle_s *= v.settle_scale;
    s.settle_per_load_s_per_F *= v.settle_scale;
    if (v.max_step_s > 0.0) s.max_step_s = v.max_step_s;
    s.keep_waveforms = false;
    return s;
  };
  auto netOf = [&](const std::string &cell) {
    return ch::netlistForCell(header.at(grid.corner).cell(cell), vm.layout.at(cell).pex_netlist);
  };
  for (const auto &s : f.samples) {
    vm.kit_grid[s.corner] = emptyMeasurements(s.corner, ms, vm.layout);
    vm.common[s.corner] = emptyMeasurements(s.corner, ms, vm.layout);
    for (const auto &cell : cells) {
      CellMeasurement cm;
      cm.cell = cell;
      cm.netlist_path = vm.layout.at(cell).pex_netlist;
      cm.arcs.resize(header.at(s.corner).cell(cell).arcs.size());
      vm.kit_grid[s.corner].char_results[ms][kKind][cell] = cm;
      vm.common[s.corner].char_results[ms][kKind][cell] = cm;
    }
  }
  vm.target = emptyMeasurements(f.target.corner, ms, vm.layout);

  // Independent setups at the target and the unseen voltages: read from the grid sample's kit
  // Liberty by the independent path's own code, every supply above 0 V moved to the voltage.
  const liberty::ast::File grid_ast = liberty::Parser::parseFile(kit.file(grid.liberty));
  auto indepAt = [&](const VddVoltage &v, const std::string &cell, const std::string &dir) {
    const ch::CharSetup main = setupAt(v, cell, run_dir);
    ch::IndependentSetup s = ch::readIndependentSetup(grid_ast, cell);
    for (auto &[pg, volt] : s.supply_V)
      if (volt != 0.0) volt = v.voltage_V;
    useSimulatorOf(s, main);
    s.sim.settle_scale = v.settle_scale;
    s.run_dir = dir;
    return s;
  };

  // Stage 1: every sample's kit grid (gate c), one job per voltage, cell and arc. The common grid
  // starts from the grid sample's kit grid; at each voltage of refine_at_V that grid is run and
  // refined (the breakpoints interpolation needs there); the union of what every refinement added
  // makes the common grid. The target's leakage and pin capacitance run beside them.
  auto refines = [&](const VddVoltage &s) {
    for (double v : f.refine_at_V)
      if (std::fabs(v - s.voltage_V) < 1e-9) return true;
    return false;
  };
  // corner -> cell -> arc index -> what that voltage holds on (a superset of) the common grid's base
  std::map<std::string, std::map<std::string, std::vector<std::optional<ch::NldmResult>>>> have;
  for (const auto &s : f.samples)
    for (const auto &cell : cells) have[s.corner][cell].resize(header.at(s.corner).cell(cell).arcs.size());
  const ch::BreakpointRefiner::Limits refine_limits = refinementLimits(spec);
  std::vector<Job> jobs;
  for (const auto &s : f.samples)
    for (const auto &cell : cells) {
      const auto &arcs = header.at(s.corner).cell(cell).arcs;
      for (std::size_t k = 0; k < arcs.size(); ++k)
        jobs.push_back({"kit grid " + s.corner + " " + cell + " " + arcs[k].related_pin + "->" + arcs[k].pin,
                        [&, s, cell, k]() {
                          const ch::KitArc &arc = header.at(s.corner).cell(cell).arcs[k];
                          const ch::KitArc &base = header.at(grid.corner).cell(cell).arcs[k];
                          const std::string dir = run_dir + "/char/" + s.corner + "/" + cell;
                          ch::CharSetup setup = setupAt(s, cell, dir);
                          ch::CellNetlist net = netOf(cell);
                          auto r = ch::characteriseNldm(setup, net, arc.related_pin, arc.pin, arc.index_1_s, arc.index_2_F);
                          NldmArc kit_arc = toNldmArc(r);
                          std::optional<ch::NldmResult> h;
                          if (s.corner == grid.corner) h = r;
                          if (refines(s)) {
                            if (!h) {
                              ch::CharSetup bs = setupAt(s, cell, dir + "/common");
                              h = ch::characteriseNldm(bs, net, base.related_pin, base.pin, base.index_1_s, base.index_2_F);
                            }
                            h = ch::refineNldm(setup, net, *h, refine_limits);
                          }
                          std::lock_guard<std::mutex> lock(mu);
                          vm.kit_grid[s.corner].char_results[ms][kKind][cell].arcs[k] = kit_arc;
                          have[s.corner][cell][k] = h;
                        }});
    }
  const int pi = static_cast<int>(spec.number("pin_capacitance.index_1"));
  const int pj = static_cast<int>(spec.number("pin_capacitance.index_2"));
  for (const auto &cell : cells) {
    jobs.push_back({"target " + f.target.corner + " " + cell + " leakage and pin capacitance", [&, cell]() {
                      const std::string dir = run_dir + "/char/" + f.target.corner + "/" + cell;
                      const ch::KitCell &kc = header.at(f.target.corner).cell(cell);
                      ch::CharSetup setup = setupAt(f.target, cell, dir);
                      ch::CellNetlist net = netOf(cell);
                      CellMeasurement cm;
                      cm.cell = cell;
                      cm.netlist_path = vm.layout.at(cell).pex_netlist;
                      for (const auto &st : ch::characteriseLeakage(setup, net).states)
                        cm.leakage.push_back(toLeakageState(st));
                      // Pin capacitance at the spec's grid point of the common grid's first arc of each input.
                      for (const auto &in : kc.inputs)
                        for (const auto &arc : kc.arcs) {
                          if (arc.related_pin != in) continue;
                          auto pc = ch::characterisePinCap(setup, net, in, arc.pin, arc.index_1_s.at(pi), arc.index_2_F.at(pj));
                          cm.pin_caps[in] = PinCap{pc.rise_F, pc.fall_F};
                          break;
                        }
                      std::lock_guard<std::mutex> lock(mu);
                      vm.target.char_results[ms][kKind][cell] = cm;
                    }});
    // The independent runs of the target's leakage and pin capacitance entries (gate g there).
    const ch::KitCell &kc = header.at(f.target.corner).cell(cell);
    for (const auto &state : ch::inputStates(kc.inputs))
      jobs.push_back({"independent leakage " + f.target.corner + " " + cell, [&, cell, state]() {
                        std::string tag;
                        for (const auto &[p, v] : state) tag += p + std::to_string(v);
                        const std::string dir = run_dir + "/independent/" + f.target.corner + "/" + cell + "/leakage_" + tag;
                        auto r = ch::independentLeakage(indepAt(f.target, cell, dir), vm.layout.at(cell).pex_netlist, state);
                        std::vector<IndependentValue> vals = independentLeakageValues(cell, r);
                        std::lock_guard<std::mutex> lock(mu);
                        vm.target.independent.insert(vm.target.independent.end(), vals.begin(), vals.end());
                      }});
    for (const auto &in : kc.inputs)
      for (const auto &arc : kc.arcs) {
        if (arc.related_pin != in) continue;
        for (auto e : {spice::Edge::rise, spice::Edge::fall})
          jobs.push_back({"independent capacitance " + f.target.corner + " " + cell + " " + in, [&, cell, in, arc, e]() {
                            const std::string dir = run_dir + "/independent/" + f.target.corner + "/" + cell + "/pincap_" +
                                                    in + "_" + spice::toString(e);
                            auto r = ch::independentPinCap(indepAt(f.target, cell, dir), vm.layout.at(cell).pex_netlist, in,
                                                           e, arc.index_1_s.at(pi), arc.index_2_F.at(pj));
                            IndependentValue v{cell,
                                               "pin(" + in + ")/" +
                                                   (e == spice::Edge::rise ? "rise_capacitance" : "fall_capacitance"),
                                               "capacitance", r.capacitance_F, "", arc.index_1_s.at(pi), arc.index_2_F.at(pj)};
                            std::lock_guard<std::mutex> lock(mu);
                            vm.target.independent.push_back(v);
                          }});
        break;
      }
  }
  runJobs(jobs, workers, "vdd sweep: kit grids");

  // Stage 2: the common grid of each arc, the grid sample's kit grid with every breakpoint the
  // refinements added, at every sample voltage: only the points a voltage does not hold yet are run.
  jobs.clear();
  auto unionOf = [](std::vector<double> a, const std::vector<double> &b) {
    for (double x : b) {
      bool found = false;
      for (double y : a) found = found || std::fabs(x - y) <= 1e-9 * std::max(std::fabs(x), std::fabs(y));
      if (!found) a.push_back(x);
    }
    std::sort(a.begin(), a.end());
    return a;
  };
  for (const auto &s : f.samples)
    for (const auto &cell : cells) {
      const auto &arcs = header.at(grid.corner).cell(cell).arcs;
      for (std::size_t k = 0; k < arcs.size(); ++k)
        jobs.push_back({"common grid " + s.corner + " " + cell + " " + arcs[k].related_pin + "->" + arcs[k].pin,
                        [&, s, cell, k]() {
                          const ch::KitArc &base = header.at(grid.corner).cell(cell).arcs[k];
                          std::vector<double> i1 = base.index_1_s, i2 = base.index_2_F;
                          std::optional<ch::NldmResult> mine, first;
                          {
                            std::lock_guard<std::mutex> lock(mu);
                            for (const auto &v : f.samples) {
                              const auto &h = have.at(v.corner).at(cell).at(k);
                              if (!h) continue;
                              i1 = unionOf(i1, h->index_1_s);
                              i2 = unionOf(i2, h->index_2_F);
                              if (!first) first = h;
                            }
                            mine = have.at(s.corner).at(cell).at(k);
                          }
                          const std::string dir = run_dir + "/char/" + s.corner + "/" + cell + "/common";
                          ch::CharSetup setup = setupAt(s, cell, dir);
                          ch::CellNetlist net = netOf(cell);
                          ch::NldmResult r = mine ? ch::extendNldm(setup, net, *mine, i1, i2, "common")
                                                  : ch::characteriseNldm(setup, net, base.related_pin, base.pin, i1, i2);
                          NldmArc a = toNldmArc(r);
                          if (first && r.sweep.side_inputs != first->sweep.side_inputs)
                            throw Error(cell + " " + base.related_pin + "->" + base.pin + ": the worst side state at " +
                                        s.corner + " differs from the one at the other voltages; the fit needs one "
                                        "state per arc");
                          std::lock_guard<std::mutex> lock(mu);
                          vm.common[s.corner].char_results[ms][kKind][cell].arcs[k] = a;
                        }});
    }
  // Stage 3: the independent path's direct runs at the unseen voltages, at the unseen points of the
  // grid sample's kit grid (spec vdd_fit.unseen_intervals and unseen.fraction).
  std::vector<std::pair<int, int>> intervals;
  for (const auto &p : spec.at("vdd_fit.unseen_intervals")) {
    if (!p.is_array() || p.size() != 2 || !p[0].is_number_integer() || !p[1].is_number_integer())
      throw Error("in " + spec.path() + ": each entry of 'vdd_fit.unseen_intervals' must be a pair of whole numbers");
    intervals.emplace_back(p[0].get<int>(), p[1].get<int>());
  }
  if (intervals.empty()) throw Error("in " + spec.path() + ": 'vdd_fit.unseen_intervals' is empty");
  const double fraction = spec.number("unseen.fraction");
  for (const auto &v : f.unseen) {
    vm.unseen[v.corner] = emptyMeasurements(v.corner, ms, vm.layout);
    for (const auto &cell : cells)
      for (const auto &arc : header.at(grid.corner).cell(cell).arcs) {
        // The unseen points, and one breakpoint of the common grid (the pin-capacitance point,
        // a breakpoint of the kit's grid too), where the fit alone is judged, without interpolation.
        auto pts = unseenPoints(arc.index_1_s, arc.index_2_F, intervals, fraction);
        pts.emplace_back(arc.index_1_s.at(pi), arc.index_2_F.at(pj));
        for (const auto &pt : pts)
          for (auto e : {spice::Edge::rise, spice::Edge::fall}) {
            const double x1 = pt.first, x2 = pt.second;
            char b[96];
            std::snprintf(b, sizeof b, "t%.6gns_c%.6gpF_%s", x1 * 1e9, x2 * 1e12, spice::toString(e));
            const std::string tag = b;
            jobs.push_back({"unseen voltage " + v.corner + " " + cell + " " + arc.related_pin + "->" + arc.pin + " " + tag,
                            [&, v, cell, arc, x1, x2, e, tag]() {
                              const std::string dir = run_dir + "/unseen/" + v.corner + "/" + cell + "/" + arc.related_pin + "_" + tag;
                              auto r = ch::independentTiming(indepAt(v, cell, dir), vm.layout.at(cell).pex_netlist,
                                                             arc.related_pin, e, x1, x2);
                              std::vector<DirectPoint> pts;
                              for (bool tr : {false, true})
                                pts.push_back({cell, arc.related_pin, arc.pin, tableOfEdge(r.output_edge, tr), x1, x2,
                                               tr ? r.transition_s : r.delay_s});
                              std::lock_guard<std::mutex> lock(mu);
                              auto &u = vm.unseen[v.corner].unseen;
                              u.insert(u.end(), pts.begin(), pts.end());
                            }});
          }
      }
  }
  runJobs(jobs, workers, "vdd sweep: common grid and unseen voltages");

  const RunStatsDelta d = runStatsSince(stats0);
  vm.ngspice_runs = d.runs;
  vm.ngspice_cpu_s = d.cpu_s;
  vm.ngspice_load_cpu_s = d.load_cpu_s;
  vm.ngspice_by_kind = d.by_kind;
  vm.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return vm;
}

}  // namespace wulk::flow
