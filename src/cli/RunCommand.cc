#include "cli/RunCommand.h"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <set>
#include <sstream>
#include <thread>

#include "check/ErrorStats.h"
#include "check/Format.h"
#include "check/KitMedianGate.h"
#include "check/Spec.h"
#include "check/UnmetList.h"
#include "check/UnseenPointsGate.h"
#include "flow/CharRun.h"
#include "flow/GateInputs.h"
#include "flow/LibraryBuilder.h"
#include "flow/Report.h"
#include "flow/RunJudge.h"
#include "liberty/LibertyIO.h"
#include "spice/NgspiceRunner.h"
#include "util/Error.h"
#include "util/Kit.h"
#include "util/OptionList.h"
#include "util/Process.h"

namespace {

const char *kUsage =
    "usage: wulk run [--run DIR] [--spec FILE] [--pdk-root DIR] [--pdk NAME] [--jobs N]\n"
    "                [--cells C1,C2] [--model-sets S1,S2] [--plain-netlist CELL=FILE]\n"
    "                [--measurements FILE] [--no-report]\n"
    "  Characterises the specification's cells at its corner and writes into DIR (default runs/main):\n"
    "  measurements.json, the Liberty <library_name>.lib, report.md and unmet.json.\n"
    "  --jobs N runs N ngspice, Magic and Netgen processes at once (default: $WULK_JOBS, else every core\n"
    "  this process may use).\n"
    "  --cells and --model-sets narrow the run (defaults: the specification's cells and model sets).\n"
    "  --plain-netlist reads CELL's schematic subcircuit from FILE instead of the kit's netlist\n"
    "  (then only the plain netlist kind is characterised).\n"
    "  --measurements builds the Liberty and the report from an earlier run's measurements.json\n"
    "  instead of measuring. --no-report writes the Liberty and unmet.json only.\n"
    "  Every gate (c, d, e, f, g) is judged before the Liberty is written: an arc or cell that misses is\n"
    "  left out, printed as 'MISS gate <gate>: ...' and kept in unmet.json with its error. A timed path\n"
    "  of gate e (spec timed_paths) whose cells or arcs are not all in the library is printed as\n"
    "  'NOT JUDGED gate timed-path: ...' and kept in unmet.json with the reason.\n"
    "  Exit status: 0 every gate met; 3 a gate missed (the Liberty holds the rest); 1 an error (no Liberty).\n";

// What a run writes, listed in its folder so that the next run removes them first: a run that fails
// must not leave an earlier run's Liberty behind for this one's.
const char *kManifest = "wulk-run-outputs.txt";


void removeStaleOutputs(const std::string &run_dir) {
  namespace fs = std::filesystem;
  std::vector<std::string> names{"report.md", "unmet.json"};
  const std::string manifest = run_dir + "/" + kManifest;
  if (fs::exists(manifest)) {
    std::istringstream in(wulk::readFile(manifest));
    std::string line;
    while (std::getline(in, line))
      if (!line.empty() && line.find('/') == std::string::npos) names.push_back(line);
  }
  for (const auto &n : names) {
    std::error_code ec;
    fs::remove(run_dir + "/" + n, ec);
    if (ec) throw wulk::Error("cannot remove " + run_dir + "/" + n + " left by an earlier run: " + ec.message());
  }
  std::error_code ec;
  fs::remove(manifest, ec);
}

std::string describe(const wulk::check::UnmetSubject &s) {
  if (s.leakageState()) return "leakage state " + s.cell + " when \"" + s.state + "\"";
  return s.wholeCell() ? "cell " + s.cell : "arc " + s.cell + "/" + s.related_pin + "->" + s.pin;
}

}  // namespace

int cmdRun(const std::vector<std::string> &args) {
  namespace fs = std::filesystem;
  std::string run_dir = "runs/main", spec_path = wulk::Spec::defaultPath(), pdk_root, pdk;
  int jobs = wulk::usableCores();
  if (const char *e = std::getenv("WULK_JOBS")) jobs = wulk::jobsFrom(e, "WULK_JOBS");
  std::vector<std::string> cells, model_sets;
  std::string measurements_in;
  bool no_report = false;
  wulk::flow::CharRunOptions o;
  for (std::size_t i = 0; i < args.size(); ++i) {
    auto value = [&]() -> std::string {
      if (i + 1 >= args.size()) throw wulk::Error("option " + args[i] + " needs a value\n" + kUsage);
      return args[++i];
    };
    const std::string &a = args[i];
    if (a == "--run") run_dir = value();
    else if (a == "--spec") spec_path = value();
    else if (a == "--pdk-root") pdk_root = value();
    else if (a == "--pdk") pdk = value();
    else if (a == "--jobs") jobs = wulk::jobsFrom(value(), "--jobs");
    else if (a == "--cells") cells = wulk::splitCommaList(value());
    else if (a == "--model-sets") model_sets = wulk::splitCommaList(value());
    else if (a == "--measurements") measurements_in = fs::absolute(value()).string();
    else if (a == "--no-report") no_report = true;
    else if (a == "--plain-netlist") {
      std::string v = value();
      auto eq = v.find('=');
      if (eq == std::string::npos) throw wulk::Error("--plain-netlist wants CELL=FILE, got '" + v + "'");
      o.plain_netlist[v.substr(0, eq)] = fs::absolute(v.substr(eq + 1)).string();
    } else if (a == "--help" || a == "-h") {
      std::cout << kUsage;
      return 0;
    } else
      throw wulk::Error("unknown option '" + a + "'\n" + kUsage);
  }
  auto t0 = std::chrono::steady_clock::now();
  run_dir = fs::absolute(run_dir).lexically_normal().string();
  {
    std::error_code ec;
    fs::create_directories(run_dir, ec);
    if (ec || !fs::is_directory(run_dir))
      throw wulk::Error("cannot make run folder " + run_dir + (ec ? ": " + ec.message() : std::string()));
  }
  // First, before anything can fail: nothing of an earlier run may pass for this run's result.
  removeStaleOutputs(run_dir);
  const wulk::Spec spec = wulk::Spec::load(spec_path);
  const std::string lib_name = spec.string("library_name");
  const std::string lib_path = run_dir + "/" + lib_name + ".lib";
  {
    std::error_code ec;
    fs::remove(lib_path, ec);
    if (ec) throw wulk::Error("cannot remove " + lib_path + " left by an earlier run: " + ec.message());
  }
  const wulk::Kit kit = wulk::Kit::locate(spec, pdk_root, pdk);
  if (cells.empty()) cells = spec.strings("cells");
  if (model_sets.empty()) model_sets = spec.strings("model_sets_compared");

  wulk::spice::NgspiceRunner::setMaxConcurrent(jobs);
  o.run_dir = run_dir;
  o.cells = cells;
  o.model_sets = model_sets;
  o.workers = jobs;
  if (!o.plain_netlist.empty()) o.netlist_kinds = {"plain"};
  std::printf("wulk run: %zu cells, model sets %zu, netlist kinds %zu, %d workers, run folder %s\n", cells.size(),
              model_sets.size(), o.netlist_kinds.size(), jobs, run_dir.c_str());
  std::fflush(stdout);
  wulk::flow::Measurements m;
  if (measurements_in.empty()) {
    m = wulk::flow::measure(spec, kit, o);
    m.save(run_dir + "/measurements.json");
  } else {
    // Build and judge again from an earlier run's measurements, without characterising again.
    m = wulk::flow::Measurements::load(measurements_in);
    o.netlist_kinds = m.netlist_kinds;
    std::printf("measurements read from %s\n", measurements_in.c_str());
    // The run folder holds what its library was built from, so that its gates read the same.
    if (fs::absolute(run_dir + "/measurements.json") != measurements_in) m.save(run_dir + "/measurements.json");
  }

  const wulk::liberty::Library kit_lib = wulk::liberty::readLibertyFile(kit.file(spec.string("kit.liberty")));
  const std::string lib_kind = o.netlist_kinds.back();
  const auto lib_netlist = *wulk::check::netlistKindFromString(lib_kind);

  // Figure rows: past the specification's own limit but within the wider bound of the class that
  // names the arc. Misses: past the limit that judges the arc; the arc or cell is left out.
  std::vector<wulk::check::UnmetRow> figures;
  std::vector<wulk::flow::GateMiss> misses;
  wulk::flow::BuildChoice choice;
  choice.library_name = lib_name;
  choice.model_set = m.model_set;
  choice.netlist_kind = lib_kind;
  for (const auto &c : cells) {
    auto lay = m.layout.find(c);
    if (lib_kind == "extracted" && (lay == m.layout.end() || !lay->second.lvs_pass)) {
      misses.push_back({"lvs",
                        {wulk::check::UnmetKind::cell, c,
                         "left out: LVS " + (lay == m.layout.end() ? std::string("not run") : lay->second.lvs_verdict),
                         wulk::check::UnmetSubject{c, "", ""}}});
      continue;
    }
    choice.cells.push_back(c);
  }
  const auto km_limits = wulk::check::KitMedianGate::Limits::fromSpec(spec);
  const double km_base = lib_netlist == wulk::check::NetlistKind::extracted ? km_limits.extracted_pct : km_limits.plain_pct;
  const double tu = kit_lib.time_unit ? kit_lib.time_unit->si() : 1e-9;
  const auto km = wulk::check::KitMedianGate::run(wulk::flow::kitMedianPairs(kit_lib, m, {lib_kind}), km_limits, tu);
  for (const auto &r : km.misses) misses.push_back({"kit-median", r});
  for (const auto &p : wulk::flow::kitMedianPairs(kit_lib, m, {lib_kind})) {
    wulk::check::ErrorStats::Options eo;
    eo.what = p.id.str();
    auto st = wulk::check::ErrorStats::compute(p.ours.values, p.kit.values, eo);
    const double limit = km_limits.limitFor(p.id);
    if (st.medianAbsRelPct() > km_base && st.medianAbsRelPct() <= limit) {
      char buf[240];
      std::snprintf(buf, sizeof buf, "kit median %.2f %% > the %.0f %% limit (%s, %s netlist); written under the class bound %.0f %%",
                    st.medianAbsRelPct(), km_base, wulk::check::toString(p.id.kind), lib_kind.c_str(), limit);
      figures.push_back({wulk::check::UnmetKind::figure, p.id.cell + "/" + p.id.related_pin + "->" + p.id.pin, buf});
    }
  }

  // The other netlist kinds (plain) are compared with the kit's tables too; no library is written
  // from them, so a table beyond its limit leaves nothing out: it stands on the unmet list with its
  // measured error (wulk check kit-median requires the row).
  for (const auto &kind : o.netlist_kinds) {
    if (kind == lib_kind) continue;
    const auto other = wulk::check::KitMedianGate::run(wulk::flow::kitMedianPairs(kit_lib, m, {kind}), km_limits, tu);
    for (auto r : other.misses) {
      r.kind = wulk::check::UnmetKind::figure;
      r.subject.reset();
      r.reason = "compared, not written (no library is written from " + kind + " netlists): " + r.reason;
      figures.push_back(r);
    }
  }

  // Build, write to a temporary file, read back and judge what was written. The first round judges
  // every arc and cell, so that each gate's verdict is complete; then what missed (in any gate,
  // gate c included) is left out and the rest is built and judged again, until every gate is met by
  // what remains. Each round only removes arcs or cells, so the rounds are bounded by their count.
  auto leaveOut = [&](const wulk::check::UnmetSubject &s) {
    if (s.leakageState()) return choice.left_out_states.insert(wulk::flow::stateKey(s.cell, s.state)).second;
    if (s.wholeCell()) {
      auto it = std::find(choice.cells.begin(), choice.cells.end(), s.cell);
      if (it == choice.cells.end()) return false;
      choice.cells.erase(it);
      return true;
    }
    return choice.left_out_arcs.insert(wulk::flow::arcKey(s.cell, s.related_pin, s.pin)).second;
  };
  std::vector<wulk::flow::GateMiss> pending = misses;
  std::size_t max_rounds = 2 + choice.cells.size();
  for (const auto &[cell, cm] : m.char_results.at(m.model_set).at(lib_kind)) max_rounds += cm.arcs.size();
  const std::string tmp = lib_path + ".tmp";
  wulk::liberty::Library written;
  wulk::flow::CandidateVerdict verdict;
  wulk::flow::JudgeInputs ji{spec, kit_lib, m, run_dir, o.netlist_kinds};
  for (std::size_t round = 1;; ++round) {
    if (round > max_rounds) throw wulk::Error("gates still miss after " + std::to_string(max_rounds) + " rounds");
    wulk::liberty::writeLibertyFile(wulk::flow::buildLibrary(kit_lib, m, choice), tmp);
    // Every gate judges the file, not the in-memory model.
    written = wulk::liberty::readLibertyFile(tmp);
    std::printf("judging gates d, f and g on %zu cells (round %zu)\n", written.cells.size(), round);
    std::fflush(stdout);
    verdict = wulk::flow::judgeEntries(ji, written, tmp);
    // Gate e times a path through the library only once its entries each agree with their
    // independent runs: a wrong timing_sense or table would make the path itself untimeable.
    const bool entries_met = verdict.misses.empty() && pending.empty();
    if (entries_met && verdict.judged) {
      bool chain = false;
      for (const auto &c : written.cells) chain = chain || wulk::flow::chainable(c);
      if (chain) {
        std::printf("judging gate e, the timed path (round %zu)\n", round);
        std::fflush(stdout);
        wulk::flow::judgeTimedPath(ji, written, tmp, verdict);
      } else if (misses.empty()) {
        throw wulk::Error("timed path: library " + written.name + " holds no cell with one input, one output and a "
                          "unate arc between them to build a chain from");
      } else {
        verdict.timed_path_note = "no cell with an arc is left to build a chain from (the misses above left them out)";
      }
    }
    misses.insert(misses.end(), verdict.misses.begin(), verdict.misses.end());
    pending.insert(pending.end(), verdict.misses.begin(), verdict.misses.end());
    bool changed = false;
    for (const auto &mi : pending) changed = leaveOut(*mi.row.subject) || changed;
    if (!changed && !verdict.misses.empty())
      throw wulk::Error("a gate missed on an arc or cell that is already left out: " + verdict.misses.front().row.name);
    pending.clear();
    if (!changed && (verdict.timed_path_judged || !verdict.timed_path_note.empty() || !verdict.judged)) break;
  }
  fs::rename(tmp, lib_path);
  wulk::writeFile(run_dir + "/" + kManifest, fs::path(lib_path).filename().string() + "\n");
  std::printf("wrote %s (%zu cells)\n", lib_path.c_str(), written.cells.size());

  // Unseen points past the specification's own limit but within the class bound: figure rows.
  if (verdict.judged) {
    wulk::check::UnseenPointsGate::Limits base{spec.number("limits.unseen_worst_pct"),
                                              spec.number("limits.unseen_worst_ps")};
    const auto pts = wulk::flow::unseenGatePoints(written, m);
    if (!pts.empty())
      for (auto r : wulk::check::UnseenPointsGate::run(pts, base, written.time_unit->si()).misses) {
        r.kind = wulk::check::UnmetKind::figure;
        r.subject.reset();
        r.reason = "unseen points beyond max(" + wulk::check::fixed(base.worst_pct, 0) + " %, " +
                   wulk::check::fixed(base.worst_ps, 0) + " ps): " + r.reason +
                   "; within the class bound of docs/SPEC.md section 5";
        figures.push_back(r);
      }
  }
  wulk::check::UnmetList run_unmet;
  std::set<std::string> left_out;
  for (const auto &mi : misses) {
    wulk::check::UnmetRow r = mi.row;
    r.reason = "left out (" + describe(*r.subject) + "), gate " + mi.gate + ": " + r.reason;
    run_unmet.add(r);
    left_out.insert(describe(*mi.row.subject));
  }
  run_unmet.add(figures);
  // Gate e's paths that could not be timed on the written library: never a silent skip.
  run_unmet.add(verdict.not_judged);
  for (const auto &r : verdict.not_judged)
    std::printf("NOT JUDGED gate timed-path: %s: %s\n", r.name.c_str(), r.reason.c_str());
  std::string report = "(not written: --no-report)";
  if (!no_report) {
    wulk::flow::ReportInputs ri{spec, kit, kit_lib, written, m, lib_path, run_dir, o.netlist_kinds, &verdict};
    report = wulk::flow::writeReport(ri, run_unmet);
  }
  run_unmet.writeJson(run_dir + "/unmet.json");
  wulk::writeFile(run_dir + "/" + kManifest,
                  fs::path(lib_path).filename().string() + "\n" + (no_report ? "" : "report.md\n") + "unmet.json\n");
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  std::printf("report: %s\nunmet rows from this run: %zu\nwall time %.1f s, ngspice runs %ld, ngspice CPU %.1f s\n",
              report.c_str(), run_unmet.rows().size(), wall, m.ngspice_runs, m.ngspice_cpu_s);
  if (misses.empty()) {
    std::printf("wulk run: PASS: every gate met; %zu cells written\n", written.cells.size());
    return 0;
  }
  for (const auto &mi : misses)
    std::printf("MISS gate %s: %s %s: %s\n", mi.gate.c_str(), wulk::check::toString(mi.row.kind), mi.row.name.c_str(),
                mi.row.reason.c_str());
  std::string what;
  for (const auto &s : left_out) what += (what.empty() ? "" : ", ") + s;
  std::printf("wulk run: FAIL: %zu gate misses; left out of %s: %s; rows in %s/unmet.json\n", misses.size(),
              fs::path(lib_path).filename().c_str(), what.c_str(), run_dir.c_str());
  return 3;
}
