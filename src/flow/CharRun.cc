#include "flow/CharRun.h"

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

std::vector<std::pair<double, double>> unseenPoints(const std::vector<double> &index_1,
                                                    const std::vector<double> &index_2,
                                                    const std::vector<std::pair<int, int>> &intervals, double fraction) {
  if (!(fraction > 0.0 && fraction < 1.0) || fraction == 0.5)
    throw Error("unseen point fraction " + ch::deckNumber(fraction) +
                " must lie strictly between 0 and 1 and must not be 1/2 (the refinement runs the midpoints)");
  std::vector<std::pair<double, double>> out;
  for (auto [i, j] : intervals) {
    if (i < 0 || j < 0 || i + 1 >= static_cast<int>(index_1.size()) || j + 1 >= static_cast<int>(index_2.size()))
      throw Error("unseen point interval (" + std::to_string(i) + ", " + std::to_string(j) +
                  ") lies outside the " + std::to_string(index_1.size()) + "x" + std::to_string(index_2.size()) +
                  " grid");
    // A fixed fraction of each kit interval that the refinement never runs: it runs midpoints, then
    // midpoints of halves, so any fraction that is not k/2^n stays off its points.
    out.emplace_back(index_1[i] + fraction * (index_1[i + 1] - index_1[i]),
                     index_2[j] + fraction * (index_2[j + 1] - index_2[j]));
  }
  return out;
}

characterisation::BreakpointRefiner::Limits refinementLimits(const Spec &spec) {
  const double share = spec.number("refinement.miss_share_of_unseen_limit");
  const double count = spec.number("refinement.max_added_per_axis");
  if (!(share > 0.0 && share <= 1.0))
    throw Error("in " + spec.path() + ": refinement.miss_share_of_unseen_limit must lie in (0, 1]");
  if (!(count >= 0.0) || count != std::floor(count))
    throw Error("in " + spec.path() + ": refinement.max_added_per_axis must be a whole number, 0 or more");
  characterisation::BreakpointRefiner::Limits l;
  l.miss_rel = share * spec.number("limits.unseen_worst_pct") / 100.0;
  l.miss_abs = share * spec.number("limits.unseen_worst_ps") * 1e-12;
  l.max_added_per_axis = static_cast<int>(count);
  return l;
}

namespace {

std::vector<std::pair<int, int>> intPairs(const Spec &spec, const std::string &key) {
  std::vector<std::pair<int, int>> out;
  for (const auto &p : spec.at(key)) {
    if (!p.is_array() || p.size() != 2 || !p[0].is_number_integer() || !p[1].is_number_integer())
      throw Error("in " + spec.path() + ": each entry of '" + key + "' must be a pair of whole numbers");
    out.emplace_back(p[0].get<int>(), p[1].get<int>());
  }
  if (out.empty()) throw Error("in " + spec.path() + ": '" + key + "' is empty");
  return out;
}

}  // namespace

LayoutFacts measureLayout(const Kit &kit, const Spec &spec, const std::string &cell, const std::string &dir) {
  auto ex = layout::extractCell(kit, spec, cell, dir);
  auto lvs = layout::runLvs(kit, spec, cell, dir);
  LayoutFacts f;
  f.area_um2 = ex.area_um2;
  f.pex_netlist = ex.pex_netlist;
  f.parasitic_caps = static_cast<int>(ex.rc_capacitors);
  f.parasitic_resistors = static_cast<int>(ex.rc_resistors);
  f.conly_netlist = ex.conly_netlist;
  f.lvs_netlist = ex.lvs_netlist;
  f.lvs_pass = lvs.verdict.pass() && ex.cdl_verdict.pass();
  f.lvs_verdict = lvs.verdict.line() + "; CDL " + ex.cdl_verdict.line();
  return f;
}

LeakageState toLeakageState(const ch::LeakageState &s) {
  LeakageState ls;
  ls.when = s.when;
  ls.inputs = s.inputs;
  ls.pg_pin_power_W = s.pg_pin_power_W;
  // ngspice's branch current flows + to - through the source: a feeding supply has i < 0, so the
  // current into the cell's pin is -i.
  for (const auto &[pg, i] : s.pg_pin_current_A) ls.pg_pin_current_A[pg] = -i;
  ls.total_W = s.total_W;
  return ls;
}

std::vector<IndependentValue> independentLeakageValues(const std::string &cell, const ch::IndependentLeakage &r) {
  std::vector<IndependentValue> vals;
  for (const auto &[pg, w] : r.power_W) {
    IndependentValue v;
    v.cell = cell;
    v.kind = "leakage_pg_pin";
    v.entry = "leakage(" + r.when + ")/" + pg;
    v.value = w;
    vals.push_back(v);
  }
  for (const auto &[pg, i] : r.current_A) {
    IndependentValue v;
    v.cell = cell;
    v.kind = "leakage_pg_current";
    v.entry = "leakage_current(" + r.when + ")/" + pg;
    v.value = -i;  // into the cell's pin, as written in Liberty
    vals.push_back(v);
  }
  IndependentValue t;
  t.cell = cell;
  t.kind = "leakage";
  t.entry = "leakage(" + r.when + ")";
  t.value = r.total_W;
  vals.push_back(t);
  return vals;
}

void useSimulatorOf(ch::IndependentSetup &s, const ch::CharSetup &main) {
  s.sim.ngspice = main.ngspice;
  s.sim.model_lib = main.model_lib;
  s.sim.model_section = main.model_section;
  s.sim.spinit = main.spinit;
  s.sim.gmin_S = main.gmin_S;
  s.sim.op_abstol_A = main.abstol_A;
  s.sim.tran_abstol_A = main.tran_abstol_A;
}

RunStatsDelta runStatsSince(const spice::RunStats &stats0) {
  const auto stats = spice::RunStats::current();
  RunStatsDelta d;
  d.runs = stats.runs - stats0.runs;
  d.cpu_s = stats.cpu_s - stats0.cpu_s;
  d.load_cpu_s = stats.load_cpu_s - stats0.load_cpu_s;
  d.runs_with_load = stats.runs_with_load - stats0.runs_with_load;
  for (const auto &[kind, k] : stats.by_kind) {
    spice::RunKindStats k0;
    if (auto it = stats0.by_kind.find(kind); it != stats0.by_kind.end()) k0 = it->second;
    if (k.runs == k0.runs) continue;
    d.by_kind[kind] = {{"runs", k.runs - k0.runs}, {"cpu_s", k.cpu_s - k0.cpu_s}, {"load_cpu_s", k.load_cpu_s - k0.load_cpu_s}};
  }
  return d;
}

std::string tableOfEdge(spice::Edge out, bool transition) {
  if (transition) return out == spice::Edge::rise ? "rise_transition" : "fall_transition";
  return out == spice::Edge::rise ? "cell_rise" : "cell_fall";
}

NldmArc toNldmArc(const ch::NldmResult &r) {
  NldmArc a;
  a.related_pin = r.related_pin;
  a.pin = r.pin;
  a.timing_sense = r.timing_sense;
  a.index_1_s = r.index_1_s;
  a.index_2_F = r.index_2_F;
  for (const ch::NldmTable *t : {&r.cell_rise, &r.cell_fall, &r.rise_transition, &r.fall_transition})
    a.tables_s[t->name] = t->values_s;
  a.added_breakpoints = r.added;
  a.refinement_points = r.refinement_points;
  a.refinement_rounds = r.refinement_rounds;
  a.refinement_count_reached = r.refinement_count_reached;
  a.refinement_misses_not_added = r.refinement_misses_not_added;
  a.side_inputs = r.sweep.side_inputs;
  a.side_states = r.side_states;
  a.settle_retried_points = r.sweep.settle_retried_points;
  return a;
}

namespace {


}  // namespace

std::map<std::string, spice::ModelDeck> writeModelDecks(const Spec &spec, const Kit &kit,
                                                        const std::vector<std::string> &netlists,
                                                        const std::vector<std::string> &model_sets,
                                                        const std::string &dir) {
  std::map<std::string, spice::ModelDeck> decks;
  const std::string section = spec.string("corner.model_section");
  for (const auto &ms : model_sets) {
    spice::ModelDeckRequest r;
    r.lib_file = kit.file(spec.string("kit.models." + ms));
    r.section = section;
    r.netlists = netlists;
    r.out_path = dir + "/" + ms + "_" + section + ".lib.spice";
    decks[ms] = spice::ModelDeck::write(r);
    const auto &d = decks[ms];
    std::string devices;
    for (const auto &x : d.devices) devices += (devices.empty() ? "" : ", ") + x;
    std::printf("model deck %s: %s (devices %s; %zu kit files included whole, %zu copied from, %zu left out)\n",
                ms.c_str(), d.path.c_str(), devices.c_str(), d.files_included.size(), d.files_copied_from.size(),
                d.files_left_out.size());
  }
  std::fflush(stdout);
  return decks;
}

Measurements measure(const Spec &spec, const Kit &kit, const CharRunOptions &o) {
  auto t0 = std::chrono::steady_clock::now();
  auto stats0 = spice::RunStats::current();
  Measurements m;
  m.corner = spec.string("corner.name");
  m.model_set = spec.string("model_set");
  m.netlist_kinds = o.netlist_kinds;
  bool chosen_listed = false;
  for (const auto &ms : o.model_sets) chosen_listed |= (ms == m.model_set);
  if (!chosen_listed) throw Error("the spec's model_set '" + m.model_set + "' is not among the model sets measured");

  const std::string kit_lib_path = kit.file(spec.string("kit.liberty"));
  std::printf("reading kit Liberty %s\n", kit_lib_path.c_str());
  std::fflush(stdout);
  const liberty::Library kit_lib = liberty::readLibertyFile(kit_lib_path);
  const ch::KitHeader header = ch::readKitHeader(kit_lib, o.cells);
  const std::string kit_spice = kit.file(spec.string("kit.spice"));
  for (const auto &[cell, path] : o.plain_netlist)
    if (!std::filesystem::exists(path)) throw Error("plain netlist for " + cell + " not found: " + path);

  std::mutex mu;
  if (o.netlist_kinds.empty()) throw Error("no netlist kind to characterise");

  // Stage 1: layout (extraction with parasitics, device-only extraction, LVS) per cell. It runs for
  // plain-only runs too: the area comes from the layout.
  {
    std::vector<Job> jobs;
    for (const auto &cell : o.cells)
      jobs.push_back({"layout " + cell, [&, cell]() {
                        LayoutFacts f = measureLayout(kit, spec, cell, o.run_dir + "/layout/" + cell);
                        std::lock_guard<std::mutex> lock(mu);
                        m.layout[cell] = f;
                      }});
    runJobs(jobs, o.workers, "layout");
  }

  // Stage 2a: one model deck per model set, holding only the models the cells' netlists use (the
  // kit's whole section takes some 20 s to load in every ngspice session, the deck a fraction of a
  // second, with equal results: the ModelDeckKit tests).
  std::map<std::string, std::string> deck_of;
  {
    std::vector<std::string> netlists;
    for (const auto &cell : o.cells) {
      const ch::KitCell &kc = header.cell(cell);
      std::set<std::string> sources{kit_spice};
      auto pl = o.plain_netlist.find(cell);
      if (pl != o.plain_netlist.end()) sources.insert(pl->second);
      auto lay = m.layout.find(cell);
      if (lay != m.layout.end() && lay->second.lvs_pass) sources.insert(lay->second.pex_netlist);
      int k = 0;
      for (const auto &src : sources)
        netlists.push_back(ch::netlistForCell(kc, src).extractTo(o.run_dir + "/models/netlists/" + cell + "_" +
                                                                 std::to_string(k++) + ".spice"));
    }
    for (const auto &[ms, d] : writeModelDecks(spec, kit, netlists, o.model_sets, o.run_dir + "/models"))
      deck_of[ms] = d.path;
  }
  // The setup of one cell and model set, loading that set's model deck.
  auto setupFor = [&](const std::string &cell, const std::string &ms, const std::string &dir) {
    ch::CharSetup s = ch::setupForCell(header, header.cell(cell), kit, spec, ms, dir);
    s.model_lib = deck_of.at(ms);
    return s;
  };

  // Stage 2: characterisation, one job per (model set, netlist kind, cell), each in its own folder.
  // The tables the library writes (its model set, the last netlist kind) get the breakpoints that
  // interpolation needs besides the kit's; the others are only compared with the kit's tables, at the
  // kit's breakpoints, and are not refined.
  const std::string lib_kind = o.netlist_kinds.back();
  const ch::BreakpointRefiner::Limits refine_limits = refinementLimits(spec);
  std::vector<Job> jobs;
  for (const auto &ms : o.model_sets)
    for (const auto &kind : o.netlist_kinds)
      for (const auto &cell : o.cells) {
        jobs.push_back({"characterise " + ms + "/" + kind + "/" + cell, [&, ms, kind, cell]() {
                          const ch::KitCell &kc = header.cell(cell);
                          std::string netlist_path;
                          if (kind == "plain") {
                            auto it = o.plain_netlist.find(cell);
                            netlist_path = it != o.plain_netlist.end() ? it->second : kit_spice;
                          } else {
                            std::lock_guard<std::mutex> lock(mu);
                            auto it = m.layout.find(cell);
                            if (it == m.layout.end()) throw Error("no extraction of " + cell);
                            if (!it->second.lvs_pass)
                              throw Error("extracted netlist of " + cell + " failed LVS: " + it->second.lvs_verdict);
                            netlist_path = it->second.pex_netlist;
                          }
                          const std::string dir = o.run_dir + "/char/" + ms + "/" + kind + "/" + cell;
                          ch::CharSetup setup = setupFor(cell, ms, dir);
                          ch::CellNetlist net = ch::netlistForCell(kc, netlist_path);
                          CellMeasurement cm;
                          cm.cell = cell;
                          cm.netlist_path = netlist_path;
                          auto leak = ch::characteriseLeakage(setup, net);
                          for (const auto &s : leak.states) cm.leakage.push_back(toLeakageState(s));
                          for (const auto &arc : kc.arcs) {
                            auto r = ch::characteriseNldm(setup, net, arc.related_pin, arc.pin, arc.index_1_s,
                                                          arc.index_2_F);
                            if (o.refine && ms == m.model_set && kind == lib_kind)
                              r = ch::refineNldm(setup, net, r, refine_limits);
                            cm.arcs.push_back(toNldmArc(r));
                          }
                          // Pin capacitance at the spec's grid point of the first arc of each input.
                          const int pi = static_cast<int>(spec.number("pin_capacitance.index_1"));
                          const int pj = static_cast<int>(spec.number("pin_capacitance.index_2"));
                          for (const auto &in : kc.inputs) {
                            for (const auto &arc : kc.arcs) {
                              if (arc.related_pin != in) continue;
                              auto pc = ch::characterisePinCap(setup, net, in, arc.pin, arc.index_1_s.at(pi),
                                                               arc.index_2_F.at(pj));
                              cm.pin_caps[in] = PinCap{pc.rise_F, pc.fall_F};
                              break;
                            }
                          }
                          std::lock_guard<std::mutex> lock(mu);
                          m.char_results[ms][kind][cell] = cm;
                        }});
      }
  runJobs(jobs, o.workers, "characterise");

  // Stage 3: unseen points (gate d) and independent runs (gate g), with the model set and netlist
  // kind that the library uses. Both go through the independent path (char/IndependentCheck.h): a
  // setup read from the kit Liberty by its own code, its own ramp, decks and ngspice `meas`, so that
  // a bug in the characterisation's setup, ramp or edge measurement is not repeated in its judge.
  // The simulator, model file, section and solver options are the characterisation's own by design.
  jobs.clear();
  // Direct and independent runs read the kit's own netlist (or the extracted layout), never a
  // netlist given with --plain-netlist: they are the reference that a characterised copy is judged by.
  auto netPath = [&](const std::string &cell) {
    return lib_kind == "plain" ? kit_spice : m.layout.at(cell).pex_netlist;
  };
  std::map<std::string, ch::IndependentSetup> indep;
  if (o.unseen || o.independent) {
    const liberty::ast::File kit_ast = liberty::Parser::parseFile(kit_lib_path);
    for (const auto &cell : o.cells) {
      const ch::CharSetup main = setupFor(cell, m.model_set, o.run_dir);
      ch::IndependentSetup s = ch::readIndependentSetup(kit_ast, cell);
      useSimulatorOf(s, main);
      for (const auto &arc : header.cell(cell).arcs)
        if (arc.pin != s.output)
          throw Error("cell " + cell + ": arc " + arc.related_pin + "->" + arc.pin + " does not end at the output " +
                      s.output + " that the independent runs read from " + kit_lib_path);
      indep[cell] = s;
    }
  }
  auto indepFor = [&](const std::string &cell, const std::string &dir) {
    ch::IndependentSetup s = indep.at(cell);
    s.run_dir = dir;
    return s;
  };
  if (o.unseen) {
    const auto intervals = intPairs(spec, "unseen.intervals");
    const double fraction = spec.number("unseen.fraction");
    for (const auto &cell : o.cells)
      for (const auto &arc : header.cell(cell).arcs)
        for (const auto &pt : unseenPoints(arc.index_1_s, arc.index_2_F, intervals, fraction))
          for (auto e : {spice::Edge::rise, spice::Edge::fall}) {
            const double x1 = pt.first, x2 = pt.second;
            char b[96];
            std::snprintf(b, sizeof b, "t%.6gns_c%.6gpF_%s", x1 * 1e9, x2 * 1e12, spice::toString(e));
            const std::string tag = b;
            jobs.push_back({"unseen point " + cell + " " + arc.related_pin + "->" + arc.pin + " " + tag,
                            [&, cell, arc, x1, x2, e, tag]() {
                              const std::string dir = o.run_dir + "/unseen/" + cell + "/" + tag;
                              auto r = ch::independentTiming(indepFor(cell, dir), netPath(cell), arc.related_pin, e,
                                                             x1, x2);
                              std::vector<DirectPoint> pts;
                              for (bool tr : {false, true}) {
                                DirectPoint p;
                                p.cell = cell;
                                p.related_pin = arc.related_pin;
                                p.pin = arc.pin;
                                p.table = tableOfEdge(r.output_edge, tr);
                                p.transition_s = x1;
                                p.load_F = x2;
                                p.value_s = tr ? r.transition_s : r.delay_s;
                                pts.push_back(p);
                              }
                              std::lock_guard<std::mutex> lock(mu);
                              m.unseen.insert(m.unseen.end(), pts.begin(), pts.end());
                            }});
          }
  }
  if (o.independent) {
    const auto grid = intPairs(spec, "independent.grid_points");
    for (const auto &cell : o.cells) {
      const ch::KitCell &kc = header.cell(cell);
      for (const auto &arc : kc.arcs)
        for (auto [i, j] : grid)
          for (auto e : {spice::Edge::rise, spice::Edge::fall}) {
            const std::string name = "independent timing " + cell + " " + arc.related_pin + "->" + arc.pin + " [" +
                                     std::to_string(i) + "," + std::to_string(j) + "] input " + spice::toString(e);
            jobs.push_back({name, [&, cell, arc, i, j, e, grid]() {
                              const std::string dir = o.run_dir + "/independent/" + cell + "/timing_" +
                                                      std::to_string(i) + "_" + std::to_string(j) + "_" +
                                                      spice::toString(e);
                              auto r = ch::independentTiming(indepFor(cell, dir), netPath(cell), arc.related_pin, e,
                                                             arc.index_1_s.at(i), arc.index_2_F.at(j));
                              const std::string at = "[" + std::to_string(i) + "][" + std::to_string(j) + "]";
                              std::vector<IndependentValue> vals;
                              for (bool tr : {false, true}) {
                                IndependentValue v;
                                v.cell = cell;
                                v.kind = "table";
                                v.entry = "pin(" + arc.pin + ")/timing(" + arc.related_pin + ")/" +
                                          tableOfEdge(r.output_edge, tr) + at;
                                v.value = tr ? r.transition_s : r.delay_s;
                                v.transition_s = arc.index_1_s.at(i);
                                v.load_F = arc.index_2_F.at(j);
                                vals.push_back(v);
                              }
                              if (i == grid.front().first && j == grid.front().second && e == spice::Edge::rise) {
                                // The sense the independent run saw: its output settled on the rail of
                                // this edge (independentTiming checks v_end and throws otherwise).
                                IndependentValue s;
                                s.cell = cell;
                                s.kind = "timing_sense";
                                s.entry = "pin(" + arc.pin + ")/timing(" + arc.related_pin + ")/timing_sense";
                                s.text = r.output_edge == spice::Edge::rise ? "positive_unate" : "negative_unate";
                                vals.push_back(s);
                              }
                              std::lock_guard<std::mutex> lock(mu);
                              m.independent.insert(m.independent.end(), vals.begin(), vals.end());
                            }});
          }
      for (const auto &state : ch::inputStates(kc.inputs))
        jobs.push_back({"independent leakage " + cell, [&, cell, state]() {
                          std::string tag;
                          for (const auto &[p, v] : state) tag += p + std::to_string(v);
                          const std::string dir = o.run_dir + "/independent/" + cell + "/leakage_" + tag;
                          auto r = ch::independentLeakage(indepFor(cell, dir), netPath(cell), state);
                          std::vector<IndependentValue> vals = independentLeakageValues(cell, r);
                          std::lock_guard<std::mutex> lock(mu);
                          m.independent.insert(m.independent.end(), vals.begin(), vals.end());
                        }});
      const int pi = static_cast<int>(spec.number("pin_capacitance.index_1"));
      const int pj = static_cast<int>(spec.number("pin_capacitance.index_2"));
      for (const auto &in : kc.inputs)
        for (const auto &arc : kc.arcs) {
          if (arc.related_pin != in) continue;
          for (auto e : {spice::Edge::rise, spice::Edge::fall})
            jobs.push_back({"independent capacitance " + cell + " " + in + " " + spice::toString(e),
                            [&, cell, in, arc, e, pi, pj]() {
                              const std::string dir = o.run_dir + "/independent/" + cell + "/pincap_" + in + "_" +
                                                      spice::toString(e);
                              auto r = ch::independentPinCap(indepFor(cell, dir), netPath(cell), in, e,
                                                             arc.index_1_s.at(pi), arc.index_2_F.at(pj));
                              IndependentValue v;
                              v.cell = cell;
                              v.kind = "capacitance";
                              v.entry = "pin(" + in + ")/" + (e == spice::Edge::rise ? "rise_capacitance" : "fall_capacitance");
                              v.value = r.capacitance_F;
                              v.transition_s = arc.index_1_s.at(pi);
                              v.load_F = arc.index_2_F.at(pj);
                              std::lock_guard<std::mutex> lock(mu);
                              m.independent.push_back(v);
                            }});
          break;
        }
    }
  }
  if (!jobs.empty()) runJobs(jobs, o.workers, "check runs");

  const RunStatsDelta d = runStatsSince(stats0);
  m.ngspice_runs = d.runs;
  m.ngspice_cpu_s = d.cpu_s;
  m.ngspice_load_cpu_s = d.load_cpu_s;
  m.ngspice_runs_with_load = d.runs_with_load;
  m.ngspice_by_kind = d.by_kind;
  m.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return m;
}

}  // namespace wulk::flow
