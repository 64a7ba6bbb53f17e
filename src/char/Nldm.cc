#include "char/Nldm.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "char/BoolFunction.h"
#include "util/Error.h"

namespace wulk::characterisation {

std::string senseFromEdges(spice::Edge r, spice::Edge f, const std::string &what) {
  if (r == spice::Edge::rise && f == spice::Edge::fall) return "positive_unate";
  if (r == spice::Edge::fall && f == spice::Edge::rise) return "negative_unate";
  throw Error(what + ": input rise gave output " + toString(r) + " and input fall gave output " + toString(f) +
              "; not a unate arc");
}

namespace {

// One side state's tables; `tag` ends the deck label ("" for an arc with one sensitising state).
NldmResult characteriseNldmState(const CharSetup &setup, const CellNetlist &cell, const std::string &related_pin,
                                 const std::string &pin, const std::vector<double> &index_1_s,
                                 const std::vector<double> &index_2_F, const std::map<std::string, int> &side,
                                 const std::string &tag) {
  if (index_1_s.empty() || index_2_F.empty())
    throw Error("NLDM of " + cell.subckt + " " + related_pin + "->" + pin + ": empty index_1 or index_2");
  NldmResult res;
  res.related_pin = related_pin;
  res.pin = pin;
  res.index_1_s = index_1_s;
  res.index_2_F = index_2_F;
  std::vector<SweepPoint> pts;
  for (double t : index_1_s)
    for (double c : index_2_F) pts.push_back({t, c});
  std::string label = "nldm_" + cell.subckt + "_" + related_pin + "-" + pin + "_t" + std::to_string(index_1_s.size()) +
                      "_" + deckNumber(index_1_s.front()) + "-" + deckNumber(index_1_s.back()) + "s_c" +
                      std::to_string(index_2_F.size()) + "_" + deckNumber(index_2_F.front()) + "-" +
                      deckNumber(index_2_F.back()) + "F" + tag;
  res.sweep = runArcSweep(setup, cell, related_pin, pin, pts, label, side);
  std::string what = "NLDM of " + cell.subckt + " " + related_pin + "->" + pin;
  const auto &first = res.sweep.points.front();
  res.timing_sense = senseFromEdges(first.input_rise.edge.output_edge, first.input_fall.edge.output_edge, what);
  BoolFunction f(cell.function, "cell " + cell.subckt + " pin " + pin);
  std::string expected = f.unateness(related_pin, cell.inputs);
  if (expected != res.timing_sense)
    throw Error(what + ": measured " + res.timing_sense + ", but function \"" + cell.function + "\" is " + expected);
  res.cell_rise.name = "cell_rise";
  res.cell_fall.name = "cell_fall";
  res.rise_transition.name = "rise_transition";
  res.fall_transition.name = "fall_transition";
  for (std::size_t k = 0; k < res.sweep.points.size(); ++k) {
    const auto &p = res.sweep.points[k];
    std::string s = senseFromEdges(p.input_rise.edge.output_edge, p.input_fall.edge.output_edge,
                                   what + " point " + std::to_string(k));
    if (s != res.timing_sense)
      throw Error(what + " point " + std::to_string(k) + ": " + s + ", other points " + res.timing_sense);
    for (const SweepEdge *e : {&p.input_rise, &p.input_fall}) {
      bool out_rise = e->edge.output_edge == spice::Edge::rise;
      NldmTable &delay = out_rise ? res.cell_rise : res.cell_fall;
      NldmTable &tran = out_rise ? res.rise_transition : res.fall_transition;
      delay.values_s.push_back(e->edge.delay);
      delay.input_edge.push_back(e->edge.input_edge);
      tran.values_s.push_back(e->edge.transition);
      tran.input_edge.push_back(e->edge.input_edge);
    }
  }
  return res;
}

double delaySum(const NldmResult &r) {
  double s = 0.0;
  for (double v : r.cell_rise.values_s) s += v;
  for (double v : r.cell_fall.values_s) s += v;
  return s;
}

// A deck-name tag of a side state: input names with their values, e.g. "_side_A1_B0".
std::string sideTag(const std::map<std::string, int> &side) {
  std::string t = "_side";
  for (const auto &[p, v] : side) t += "_" + p + std::to_string(v);
  return t;
}

}  // namespace

std::size_t worstSideState(const std::vector<NldmResult> &states) {
  if (states.empty()) throw Error("worst side state: no states");
  std::size_t w = 0;
  for (std::size_t k = 1; k < states.size(); ++k)
    if (delaySum(states[k]) > delaySum(states[w])) w = k;
  return w;
}

std::vector<SideStateSpread> sideStateSpread(const NldmResult &worst, const std::vector<NldmResult> &states) {
  NldmTable NldmResult::*const kTables[] = {&NldmResult::cell_rise, &NldmResult::cell_fall, &NldmResult::rise_transition,
                                            &NldmResult::fall_transition};
  std::vector<SideStateSpread> out;
  for (const auto &st : states) {
    SideStateSpread sp;
    sp.side = st.sweep.side_inputs;
    sp.delay_sum_s = delaySum(st);
    sp.written = st.sweep.side_inputs == worst.sweep.side_inputs;
    for (auto t : kTables) {
      const auto &a = (worst.*t).values_s, &b = (st.*t).values_s;
      if (a.size() != b.size())
        throw Error("side states of " + worst.related_pin + "->" + worst.pin + ": " + (worst.*t).name + " sizes differ");
      SideStateSpread::Table x;
      x.name = (worst.*t).name;
      for (std::size_t k = 0; k < a.size(); ++k) {
        double d = b[k] - a[k];
        if (std::fabs(d) > std::fabs(x.worst_diff_s)) x.worst_diff_s = d;
        if (a[k] != 0.0 && std::fabs(d / a[k]) > std::fabs(x.worst_rel)) x.worst_rel = d / a[k];
        if (d > 0.0) ++x.entries_above_written;
      }
      sp.tables.push_back(x);
    }
    out.push_back(sp);
  }
  return out;
}

NldmResult characteriseNldm(const CharSetup &setup, const CellNetlist &cell, const std::string &related_pin,
                            const std::string &pin, const std::vector<double> &index_1_s,
                            const std::vector<double> &index_2_F) {
  BoolFunction f(cell.function, "cell " + cell.subckt + " pin " + pin);
  auto sides = f.sensitizingStates(related_pin, cell.inputs);
  std::vector<NldmResult> each;
  for (const auto &side : sides)
    each.push_back(characteriseNldmState(setup, cell, related_pin, pin, index_1_s, index_2_F, side,
                                         sides.size() == 1 ? "" : sideTag(side)));
  // The worst side state: the greatest sum of cell_rise and cell_fall over the grid; its tables are
  // the arc's, the others are reported as its spread.
  std::size_t w = worstSideState(each);
  for (std::size_t k = 0; k < each.size(); ++k)
    if (each[k].timing_sense != each[w].timing_sense)
      throw Error("NLDM of " + cell.subckt + " " + related_pin + "->" + pin + ": side state " +
                  sideStateString(each[k].sweep.side_inputs) + " gives " + each[k].timing_sense + ", side state " +
                  sideStateString(each[w].sweep.side_inputs) + " " + each[w].timing_sense +
                  "; an arc whose sense depends on the side state (non_unate) is not built");
  NldmResult res = each[w];
  res.side_states = sideStateSpread(res, each);
  return res;
}

NldmResult refineNldm(const CharSetup &setup, const CellNetlist &cell, const NldmResult &grid,
                      const BreakpointRefiner::Limits &limits) {
  const std::string what = "NLDM refinement of " + cell.subckt + " " + grid.related_pin + "->" + grid.pin;
  NldmTable NldmResult::*const kTables[] = {&NldmResult::cell_rise, &NldmResult::cell_fall, &NldmResult::rise_transition,
                                            &NldmResult::fall_transition};
  BreakpointRefiner::Grid g;
  g.index_1 = grid.index_1_s;
  g.index_2 = grid.index_2_F;
  for (auto t : kTables) {
    const NldmTable &tab = grid.*t;
    if (tab.input_edge.empty()) throw Error(what + ": the first grid has no " + tab.name + " entries");
    g.names.push_back(tab.name);
    g.tables.push_back(tab.values_s);
  }
  auto runner = [&](const std::vector<SweepPoint> &pts, int axis, int round) {
    double t0 = pts.front().transition_s, t1 = t0, c0 = pts.front().load_F, c1 = c0;
    for (const auto &p : pts) {
      t0 = std::min(t0, p.transition_s);
      t1 = std::max(t1, p.transition_s);
      c0 = std::min(c0, p.load_F);
      c1 = std::max(c1, p.load_F);
    }
    const std::string label = "refine_" + cell.subckt + "_" + grid.related_pin + "-" + grid.pin + "_axis" +
                              std::to_string(axis) + "_round" + std::to_string(round) + "_n" +
                              std::to_string(pts.size()) + "_t" + deckNumber(t0) + "-" + deckNumber(t1) + "s_c" +
                              deckNumber(c0) + "-" + deckNumber(c1) + "F";
    auto sweep = runArcSweep(setup, cell, grid.related_pin, grid.pin, pts, label, grid.sweep.side_inputs);
    std::vector<std::vector<double>> out;
    for (std::size_t k = 0; k < sweep.points.size(); ++k) {
      const auto &p = sweep.points[k];
      const std::string at = what + ", " + label + " point " + std::to_string(k);
      std::string s = senseFromEdges(p.input_rise.edge.output_edge, p.input_fall.edge.output_edge, at);
      if (s != grid.timing_sense) throw Error(at + ": " + s + ", the first grid " + grid.timing_sense);
      std::vector<double> v(4);
      for (const SweepEdge *e : {&p.input_rise, &p.input_fall}) {
        const bool out_rise = e->edge.output_edge == spice::Edge::rise;
        v[out_rise ? 0 : 1] = e->edge.delay;
        v[out_rise ? 2 : 3] = e->edge.transition;
      }
      out.push_back(v);
    }
    return out;
  };
  auto r = BreakpointRefiner::refine(g, limits, runner);
  NldmResult res = grid;
  res.index_1_s = r.grid.index_1;
  res.index_2_F = r.grid.index_2;
  for (std::size_t k = 0; k < 4; ++k) {
    NldmTable &tab = res.*kTables[k];
    tab.values_s = r.grid.tables[k];
    // One input edge per table: the sense is the same at every point.
    tab.input_edge.assign(tab.values_s.size(), (grid.*kTables[k]).input_edge.front());
  }
  res.added = r.added;
  res.refinement_points = r.points_run;
  res.refinement_rounds = r.rounds;
  res.refinement_count_reached = r.count_reached;
  res.refinement_misses_not_added = r.misses_not_added;
  return res;
}

NldmResult extendNldm(const CharSetup &setup, const CellNetlist &cell, const NldmResult &have,
                      const std::vector<double> &index_1_s, const std::vector<double> &index_2_F,
                      const std::string &label_prefix) {
  const std::string what = "NLDM grid extension of " + cell.subckt + " " + have.related_pin + "->" + have.pin;
  auto find = [](const std::vector<double> &g, double x) -> int {
    for (std::size_t k = 0; k < g.size(); ++k)
      if (std::fabs(g[k] - x) <= 1e-9 * std::max(std::fabs(g[k]), std::fabs(x))) return static_cast<int>(k);
    return -1;
  };
  for (double x : have.index_1_s)
    if (find(index_1_s, x) < 0) throw Error(what + ": the new grid lacks index_1 breakpoint " + deckNumber(x) + " s");
  for (double x : have.index_2_F)
    if (find(index_2_F, x) < 0) throw Error(what + ": the new grid lacks index_2 breakpoint " + deckNumber(x) + " F");
  NldmTable NldmResult::*const kTables[] = {&NldmResult::cell_rise, &NldmResult::cell_fall, &NldmResult::rise_transition,
                                            &NldmResult::fall_transition};
  const std::size_t n1 = index_1_s.size(), n2 = index_2_F.size(), h2 = have.index_2_F.size();
  NldmResult res = have;
  res.index_1_s = index_1_s;
  res.index_2_F = index_2_F;
  for (auto t : kTables) {
    NldmTable &tab = res.*t;
    if ((have.*t).input_edge.empty()) throw Error(what + ": the grid it extends has no " + tab.name + " entries");
    tab.values_s.assign(n1 * n2, 0.0);
    tab.input_edge.assign(n1 * n2, (have.*t).input_edge.front());
  }
  std::vector<SweepPoint> pts;
  std::vector<std::size_t> at;
  for (std::size_t i = 0; i < n1; ++i)
    for (std::size_t j = 0; j < n2; ++j) {
      const int hi = find(have.index_1_s, index_1_s[i]), hj = find(have.index_2_F, index_2_F[j]);
      if (hi >= 0 && hj >= 0) {
        for (auto t : kTables) (res.*t).values_s[i * n2 + j] = (have.*t).values_s.at(hi * h2 + hj);
      } else {
        pts.push_back({index_1_s[i], index_2_F[j]});
        at.push_back(i * n2 + j);
      }
    }
  if (pts.empty()) return res;
  const std::string label = label_prefix + "_" + cell.subckt + "_" + have.related_pin + "-" + have.pin + "_n" +
                            std::to_string(pts.size()) + "_t" + std::to_string(n1) + "_c" + std::to_string(n2);
  auto sweep = runArcSweep(setup, cell, have.related_pin, have.pin, pts, label, have.sweep.side_inputs);
  for (std::size_t k = 0; k < sweep.points.size(); ++k) {
    const auto &p = sweep.points[k];
    const std::string where = what + ", " + label + " point " + std::to_string(k);
    const std::string sense = senseFromEdges(p.input_rise.edge.output_edge, p.input_fall.edge.output_edge, where);
    if (sense != have.timing_sense) throw Error(where + ": " + sense + ", the grid it extends " + have.timing_sense);
    for (const SweepEdge *e : {&p.input_rise, &p.input_fall}) {
      const bool out_rise = e->edge.output_edge == spice::Edge::rise;
      (res.*kTables[out_rise ? 0 : 1]).values_s[at[k]] = e->edge.delay;
      (res.*kTables[out_rise ? 2 : 3]).values_s[at[k]] = e->edge.transition;
    }
  }
  res.sweep.settle_retried_points += sweep.settle_retried_points;
  return res;
}

}  // namespace wulk::characterisation
