#include "flow/RunJudge.h"

#include <cmath>
#include <cstdio>
#include <set>

#include "check/Format.h"
#include "check/Spec.h"
#include "sta/ChainDesign.h"
#include "sta/StaLeakage.h"
#include "sta/TimedPathSetup.h"
#include "sta/TimedPathVerdict.h"
#include "util/Error.h"
#include "util/Process.h"

namespace wulk::flow {

namespace {

}  // namespace

bool chainable(const liberty::Cell &c) {
  std::vector<const liberty::Pin *> ins, outs;
  for (const auto &p : c.pins) {
    if (p.direction == "input") ins.push_back(&p);
    if (p.direction == "output") outs.push_back(&p);
  }
  if (ins.size() != 1 || outs.size() != 1) return false;
  for (const auto &t : outs.front()->timings)
    if (t.related_pin == ins.front()->name && t.timing_sense && *t.timing_sense != liberty::TimingSense::non_unate)
      return true;
  return false;
}

bool hasTiming(const liberty::Library &lib) {
  for (const auto &c : lib.cells)
    for (const auto &p : c.pins)
      if (!p.timings.empty()) return true;
  return false;
}

namespace {

void addMisses(CandidateVerdict &v, const std::string &gate, const check::GateResult &g) {
  for (const auto &r : g.misses) {
    if (!r.subject) throw Error("gate " + gate + ": miss '" + r.name + "' names no arc or cell to leave out");
    v.misses.push_back({gate, r});
  }
}

}  // namespace

ChainChoice chooseChain(const std::vector<std::string> &spec_cells, const liberty::Library &lib) {
  ChainChoice c;
  bool all = !spec_cells.empty();
  for (const auto &name : spec_cells) {
    const liberty::Cell *c = lib.findCell(name);
    all = all && c && chainable(*c);
  }
  if (all) {
    c.cells = spec_cells;
    c.source = "the specification's timed_path.cells";
    return c;
  }
  std::vector<std::string> usable;
  for (const auto &cell : lib.cells)
    if (chainable(cell)) usable.push_back(cell.name);
  if (usable.empty())
    throw Error("timed path: library " + lib.name + " holds neither the specification's chain nor a cell with one "
                "input, one output and a unate arc between them to build one from");
  for (std::size_t k = 0; k < spec_cells.size(); ++k) c.cells.push_back(usable[k % usable.size()]);
  c.source = "built from the library's cells (the specification's timed_path.cells are not all in library " +
             lib.name + " with their arc)";
  return c;
}

check::GateResult staLeakageGate(const std::vector<StaLeakageRow> &rows, double rel, double floor_w) {
  if (rows.empty()) throw Error("OpenSTA leakage gate: no leakage state to check");
  if (!(rel > 0.0)) throw Error("OpenSTA leakage gate: the tolerance must be a positive number");
  check::GateResult g;
  g.pass = true;
  std::size_t passed = 0;
  for (const auto &r : rows) {
    const auto v = sta::StaLeakage::judge(r.sta_W, r.ours_W, rel, floor_w);
    char b[400];
    std::snprintf(b, sizeof b, "%s %s %s: OpenSTA %.6e W, Wulk %.6e W, difference %+.4f %%, allowed %.4f %%%s%s",
                  v.pass ? "PASS" : "FAIL", r.cell.c_str(), r.when.c_str(), r.sta_W, r.ours_W, v.err_pct, 100.0 * rel,
                  v.pass ? "" : ": ", v.reason.c_str());
    g.lines.push_back(b);
    if (v.pass) {
      ++passed;
    } else {
      g.pass = false;
      g.misses.push_back({check::UnmetKind::figure, "OpenSTA leakage " + r.cell + " " + r.when,
                          "OpenSTA leakage gate: " + std::string(b + 5), check::UnmetSubject{r.cell, "", ""}});
    }
  }
  g.lines.push_back(std::string("GATE sta_leakage: ") + (g.pass ? "PASS" : "FAIL") + " (" + std::to_string(passed) +
                    " of " + std::to_string(rows.size()) + " states within " + check::general(100.0 * rel) +
                    " %, none below zero beyond " + check::general(floor_w) + " W)");
  return g;
}

namespace {

check::GateResult nothingLeft(const std::string &gate, const std::string &what) {
  check::GateResult g;
  g.pass = true;
  g.lines.push_back("GATE " + gate + ": not judged: " + what);
  return g;
}

}  // namespace

CandidateVerdict judgeEntries(const JudgeInputs &in, const liberty::Library &written, const std::string &lib_path) {
  CandidateVerdict v;
  if (written.cells.empty()) return v;
  v.judged = true;
  const double tu = written.time_unit ? written.time_unit->si() : 0.0;
  // A gate with nothing left to judge (every arc it reads left out after a miss that is already on
  // the list) says so; with arcs or cells left, an empty input is an error of the gate itself.
  const auto points = unseenGatePoints(written, in.m);
  v.gates.unseen = points.empty() && !hasTiming(written)
                       ? nothingLeft("unseen_points", "no arc is left in the library")
                       : check::UnseenPointsGate::run(points, check::UnseenPointsGate::Limits::fromSpec(in.spec), tu);
  std::vector<check::LeakageGate::PgPinEntry> pg;
  std::vector<check::LeakageGate::StateEntry> st;
  leakageGateEntries(written, in.kit_lib, in.m, pg, st);
  bool any_state = false;
  for (const auto &c : written.cells) any_state = any_state || !c.leakage_powers.empty() || c.cell_leakage_power;
  v.gates.leakage = pg.empty() && st.empty() && !any_state
                        ? nothingLeft("leakage", "no leakage state is left in the library")
                        : check::LeakageGate::run(pg, st, check::LeakageGate::boundFromSpec(in.spec));
  v.gates.self_check = check::SelfCheckGate::run(selfCheckEntries(written, in.m),
                                                 check::SelfCheckGate::Tolerances::fromSpec(in.spec));
  addMisses(v, "unseen", v.gates.unseen);
  addMisses(v, "leakage", v.gates.leakage);
  addMisses(v, "self-check", v.gates.self_check);

  v.sta_leakage = staLeakageRows(written, lib_path, in.m, in.run_dir + "/sta_leakage");
  v.sta_leakage_gate = staLeakageGate(v.sta_leakage, in.spec.number("limits.sta_leakage_rel"),
                                      in.spec.number("limits.self_check_floor_power_W"));
  addMisses(v, "sta-leakage", v.sta_leakage_gate);
  return v;
}

void judgeTimedPath(const JudgeInputs &in, const liberty::Library &written, const std::string &lib_path,
                    CandidateVerdict &v) {
  const auto keys = sta::TimedPathSetup::pathKeys(in.spec);
  v.timed_paths.clear();
  v.not_judged.clear();
  for (const auto &key : keys) {
    TimedPathJudgement j;
    j.key = key;
    const bool first = key == keys.front();
    if (first) {
      j.chain = chooseChain(in.spec.strings(key + ".cells"), written);
    } else {
      // Another path times its own cells or none: a chain of other cells would not time them.
      const auto setup = sta::TimedPathSetup::fromSpec(in.spec, in.spec, key);
      j.note = sta::ChainDesign::missing(setup, written);
      if (!j.note.empty()) {
        v.not_judged.push_back({check::UnmetKind::gate, "timed path " + key,
                                "gate e not judged on this path: " + j.note});
        v.timed_paths.push_back(j);
        continue;
      }
      j.chain = {setup.cells, "the specification's " + key + ".cells"};
    }
    sta::TimedPathOptions tp;
    tp.liberty = lib_path;
    tp.path_key = key;
    tp.netlist_kind = in.netlist_kinds.back();
    tp.cells = j.chain.cells;
    tp.chain_source = j.chain.source;
    tp.run_dir = in.run_dir + "/timed_path" + (first ? "" : "/" + key);
    if (tp.netlist_kind == "extracted") {
      std::string all;
      std::set<std::string> done;
      for (const auto &cell : j.chain.cells) {
        if (!done.insert(cell).second) continue;
        auto lay = in.m.layout.find(cell);
        if (lay == in.m.layout.end())
          throw Error("timed path " + key + ": no extracted netlist of " + cell + " in this run");
        all += readFile(lay->second.pex_netlist) + "\n";
      }
      tp.extracted_netlist = tp.run_dir + "/extracted_cells.spice";
      writeFile(tp.extracted_netlist, all);
    }
    tp.spec = in.spec.path();
    j.result = sta::TimedPath::run(tp);
    j.judged = true;
    v.timed_path_judged = true;
    if (!j.result.reason.empty())
      throw Error("timed path " + key + " did not run to a verdict: " + j.result.reason);
    if (!j.result.spec_differences.empty())
      throw Error("timed path " + key + ": the files it used differ from the specification: " +
                  j.result.spec_differences.front());
    v.timed_paths.push_back(j);
  }
  // A path that misses leaves cells of its chain out: the miss cannot be put on one arc, and a cell
  // that a passing path times is not the one to blame while the path has cells no passing path times.
  std::vector<std::vector<std::string>> passed;
  for (const auto &j : v.timed_paths)
    if (j.judged && j.result.gate.pass) passed.push_back(j.chain.cells);
  for (const auto &j : v.timed_paths) {
    if (!j.judged) continue;
    for (const auto &r : j.result.gate.misses)
      for (const auto &cell : sta::TimedPathVerdict::leaveOut(j.chain.cells, passed)) {
        check::UnmetRow row = r;
        row.subject = check::UnmetSubject{cell, "", ""};
        v.misses.push_back({"timed-path", row});
      }
  }
}

}  // namespace wulk::flow
