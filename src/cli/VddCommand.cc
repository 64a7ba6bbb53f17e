#include "cli/VddCommand.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "check/ErrorStats.h"
#include "check/Format.h"
#include "check/KitMedianGate.h"
#include "check/SelfCheckGate.h"
#include "check/Spec.h"
#include "check/UnmetList.h"
#include "check/UnseenPointsGate.h"
#include "flow/GateInputs.h"
#include "flow/LibraryBuilder.h"
#include "flow/VddBuild.h"
#include "flow/VddSweep.h"
#include "liberty/LibertyIO.h"
#include "spice/NgspiceRunner.h"
#include "sta/TimedPath.h"
#include "util/Error.h"
#include "util/Kit.h"
#include "util/OptionList.h"
#include "util/Process.h"

namespace {

namespace fs = std::filesystem;
namespace flow = wulk::flow;
namespace check = wulk::check;

const char *kUsage =
    "usage: wulk vdd [--run DIR] [--spec FILE] [--pdk-root DIR] [--pdk NAME] [--jobs N] [--cells C1,C2]\n"
    "                [--measurements FILE] [--no-report]\n"
    "  The VDD sweep of the specification's vdd_fit: characterises the cells (extracted netlists, the\n"
    "  spec's model_set) at each sample voltage of the corner family on its kit Liberty's grid and on\n"
    "  one common grid, fits delay and transition against VDD (every form of vdd_fit.forms compared by\n"
    "  leave-one-voltage-out; the best is used), and writes the library at the target voltage\n"
    "  (vdd_fit.library_name) with leakage and pin capacitance measured there directly. Into DIR\n"
    "  (default runs/vdd): vdd_measurements.json, the Liberty, vdd_report.md, vdd_plot.svg, unmet.json.\n"
    "  Judged before writing: gate c at each sample voltage (an arc that misses there is left out of the\n"
    "  fit), the fit's constraints, the unseen voltages (direct runs of the independent path off the\n"
    "  grid, max(5 %, 2 ps) at every point), gate g on leakage and pin capacitance at the target, and\n"
    "  the timed path at the target. An arc or cell that misses is left out, printed as\n"
    "  'MISS gate <gate>: ...' and kept in unmet.json.\n"
    "  --measurements rebuilds and judges from an earlier sweep's vdd_measurements.json.\n"
    "  Exit status: 0 every gate met; 3 a gate missed (the Liberty holds the rest); 1 an error.\n";

struct Miss {
  std::string gate;
  check::UnmetRow row;
};


std::string pct(double x) { return check::signedFixed(100.0 * x, 2); }

double median(std::vector<double> v) {
  if (v.empty()) return 0.0;
  std::sort(v.begin(), v.end());
  const std::size_t n = v.size();
  return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
}

// The kit's structure of the grid sample, moved to the target: its name, nominal voltage, default
// operating conditions and every voltage_map entry above 0 V. Only structure is taken from it.
wulk::liberty::Library targetHeader(const wulk::liberty::Library &kit, const flow::VddFitSpec &f) {
  wulk::liberty::Library h = kit;
  if (!kit.default_operating_conditions)
    throw wulk::Error("kit library " + kit.name + " has no default_operating_conditions");
  bool found = false;
  for (auto &oc : h.operating_conditions)
    if (oc.name == *kit.default_operating_conditions) {
      oc.name = f.target.corner;
      oc.voltage = f.target.voltage_V;
      found = true;
    }
  if (!found) throw wulk::Error("kit library " + kit.name + " has no operating_conditions(" + *kit.default_operating_conditions + ")");
  h.default_operating_conditions = f.target.corner;
  h.nom_voltage = f.target.voltage_V;
  for (auto &[name, v] : h.voltage_map)
    if (v != 0.0) v = f.target.voltage_V;
  return h;
}

std::string describe(const check::UnmetSubject &s) {
  if (s.leakageState()) return "leakage state " + s.cell + " when \"" + s.state + "\"";
  return s.wholeCell() ? "cell " + s.cell : "arc " + s.cell + "/" + s.related_pin + "->" + s.pin;
}

}  // namespace

int cmdVdd(const std::vector<std::string> &args) {
  std::string run_dir = "runs/vdd", spec_path = wulk::Spec::defaultPath(), pdk_root, pdk, measurements_in;
  int jobs = wulk::usableCores();
  if (const char *e = std::getenv("WULK_JOBS")) jobs = wulk::jobsFrom(e, "WULK_JOBS");
  std::vector<std::string> cells;
  bool no_report = false;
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
    else if (a == "--measurements") measurements_in = fs::absolute(value()).string();
    else if (a == "--no-report") no_report = true;
    else if (a == "--help" || a == "-h") {
      std::cout << kUsage;
      return 0;
    } else
      throw wulk::Error("unknown option '" + a + "'\n" + kUsage);
  }
  auto t0 = std::chrono::steady_clock::now();
  run_dir = fs::absolute(run_dir).lexically_normal().string();
  fs::create_directories(run_dir);
  const wulk::Spec spec = wulk::Spec::load(spec_path);
  const flow::VddFitSpec f = flow::VddFitSpec::fromSpec(spec);
  const std::string lib_path = run_dir + "/" + f.library_name + ".lib";
  // Nothing of an earlier run may pass for this one's result.
  std::vector<std::string> stale{lib_path, run_dir + "/vdd_report.md", run_dir + "/unmet.json", run_dir + "/vdd_plot.svg"};
  for (const auto &v : f.unseen) stale.push_back(run_dir + "/unseen_" + v.corner + ".txt");
  for (const std::string &n : stale) {
    std::error_code ec;
    fs::remove(n, ec);
    if (ec) throw wulk::Error("cannot remove " + n + " left by an earlier run: " + ec.message());
  }
  const wulk::Kit kit = wulk::Kit::locate(spec, pdk_root, pdk);
  if (cells.empty()) cells = spec.strings("cells");
  const std::string ms = spec.string("model_set");
  wulk::spice::NgspiceRunner::setMaxConcurrent(jobs);

  flow::VddMeasurements vm;
  if (measurements_in.empty()) {
    std::printf("wulk vdd: %zu cells, %zu sample voltages, target %s, %d workers, run folder %s\n", cells.size(),
                f.samples.size(), f.target.corner.c_str(), jobs, run_dir.c_str());
    std::fflush(stdout);
    vm = flow::measureVdd(spec, kit, cells, run_dir, jobs);
    vm.save(run_dir + "/vdd_measurements.json");
  } else {
    vm = flow::VddMeasurements::load(measurements_in);
    std::printf("VDD-sweep measurements read from %s\n", measurements_in.c_str());
    if (fs::absolute(run_dir + "/vdd_measurements.json") != measurements_in) vm.save(run_dir + "/vdd_measurements.json");
  }
  for (const auto &c : cells)
    if (!vm.target.char_results.count(ms) || !vm.target.char_results.at(ms).at("extracted").count(c))
      throw wulk::Error("the VDD-sweep measurements hold nothing of cell " + c + " at " + f.target.corner);

  std::vector<Miss> misses;
  std::vector<check::UnmetRow> figures, not_judged;
  std::ostringstream rep;
  const double rel = spec.number("limits.unseen_worst_pct") / 100.0;
  const double abs_s = spec.number("limits.unseen_worst_ps") * 1e-12;

  // Gate c at each sample voltage, against that corner's kit tables on its own grid. An arc that
  // misses at a voltage is left out of the fit there.
  std::set<std::string> left_out_of_fit;
  const auto km_limits = check::KitMedianGate::Limits::fromSpec(spec);
  std::map<std::string, wulk::liberty::Library> kit_libs;
  std::ostringstream km_rep;
  for (const auto &s : f.samples) {
    kit_libs[s.corner] = wulk::liberty::readLibertyFile(kit.file(s.liberty));
    const auto &kl = kit_libs.at(s.corner);
    const double tu = kl.time_unit ? kl.time_unit->si() : 1e-9;
    auto it = vm.kit_grid.find(s.corner);
    if (it == vm.kit_grid.end()) throw wulk::Error("the VDD-sweep measurements hold no kit grid at " + s.corner);
    const auto g = check::KitMedianGate::run(flow::kitMedianPairs(kl, it->second, {"extracted"}), km_limits, tu);
    km_rep << "\n### " << s.corner << " (" << wulk::check::fixed(s.voltage_V, 2) << " V), against "
           << fs::path(kit.file(s.liberty)).filename().string() << "\n\n```\n";
    for (const auto &l : g.lines) km_rep << l << "\n";
    km_rep << "```\n";
    for (auto r : g.misses) {
      left_out_of_fit.insert(s.corner + "|" + r.subject->cell + "/" + r.subject->related_pin + "/" + r.subject->pin);
      r.kind = check::UnmetKind::figure;
      r.name = s.corner + " " + r.name;
      r.reason = "left out of the VDD fit at this voltage, gate c: " + r.reason;
      r.subject.reset();
      figures.push_back(r);
    }
  }

  // The fit.
  const flow::VddFitResult fr = flow::fitVdd(vm, f, ms, left_out_of_fit, rel, abs_s);
  std::printf("VDD fit: form %s chosen (%s)\n", fr.chosen.c_str(), fr.choice_reason.c_str());
  for (const auto &[arc, why] : fr.not_fitted) {
    const auto slash = arc.find('/'), arrow = arc.find("->");
    check::UnmetSubject subj{arc.substr(0, slash), arc.substr(slash + 1, arrow - slash - 1), arc.substr(arrow + 2)};
    misses.push_back({"vdd-fit", {check::UnmetKind::arc, arc, why, subj}});
  }
  auto fitOf = [&](const std::string &cell, const std::string &rp, const std::string &pin) -> const flow::ArcFit * {
    for (const auto &a : fr.arcs)
      if (a.cell == cell && a.related_pin == rp && a.pin == pin) return &a;
    return nullptr;
  };

  // The unseen voltages: the fitted tables there, interpolated like a Liberty reader does, against
  // the independent path's direct runs.
  const wulk::liberty::Library &grid_kit = kit_libs.at(f.gridSample().corner);
  const double tu = grid_kit.time_unit->si(), cu = grid_kit.capacitive_load_unit->si();
  const auto up_limits = check::UnseenPointsGate::Limits::fromSpec(spec);
  std::ostringstream uv_rep;
  double uv_worst_ratio = -1.0;
  std::string uv_worst;
  for (const auto &v : f.unseen) {
    auto it = vm.unseen.find(v.corner);
    if (it == vm.unseen.end() || it->second.unseen.empty())
      throw wulk::Error("the VDD-sweep measurements hold no direct runs at the unseen voltage " + v.corner);
    std::vector<check::UnseenPointsGate::Point> pts;
    std::map<std::string, flow::NldmArc> at_v;
    std::set<std::string> outside;
    for (const auto &d : it->second.unseen) {
      const flow::ArcFit *a = fitOf(d.cell, d.related_pin, d.pin);
      if (!a) continue;  // not fitted: it stands on the unmet list
      const std::string key = d.cell + "/" + d.related_pin + "/" + d.pin;
      if (outside.count(key)) continue;
      if (!at_v.count(key)) {
        try {
          at_v[key] = flow::arcAtVoltage(*a, v.voltage_V);
        } catch (const wulk::fit::FitError &e) {
          // The arc's fit lost a sample voltage to gate c and no longer spans this voltage: it cannot
          // be judged here, so it is not written (no extrapolation).
          outside.insert(key);
          not_judged.push_back({check::UnmetKind::gate,
                                "unseen voltage " + v.corner + " " + d.cell + "/" + d.related_pin + "->" + d.pin,
                                std::string("not judged there (the arc stays, judged at the other unseen voltages "
                                            "inside its range): ") + e.what()});
          continue;
        }
      }
      const flow::NldmArc &na = at_v.at(key);
      wulk::liberty::Table t;
      for (double x : na.index_1_s) t.index_1.push_back(x / tu);
      for (double x : na.index_2_F) t.index_2.push_back(x / cu);
      for (double x : na.tables_s.at(d.table)) t.values.push_back(x / tu);
      check::UnseenPointsGate::Point p;
      p.id = {d.cell, d.related_pin, d.pin, *check::tableKindFromString(d.table), check::NetlistKind::extracted};
      p.x1 = d.transition_s / tu;
      p.x2 = d.load_F / cu;
      p.ours = t.interpolate(p.x1, p.x2);
      p.direct = d.value_s / tu;
      pts.push_back(p);
      const double ratio = std::fabs(p.ours - p.direct) * tu / std::max(rel * std::fabs(d.value_s), abs_s);
      if (ratio > uv_worst_ratio) {
        uv_worst_ratio = ratio;
        char b[320];
        std::snprintf(b, sizeof b, "%s at %s, (%.4g ns, %.4g pF): fit %.4f ns, direct %.4f ns (%s %%, %.2f ps), %.2f of the limit",
                      p.id.str().c_str(), v.corner.c_str(), p.x1, p.x2, p.ours, p.direct,
                      pct((p.ours - p.direct) / p.direct).c_str(), (p.ours - p.direct) * tu * 1e12, ratio);
        uv_worst = b;
      }
    }
    if (pts.empty()) continue;
    const auto g = check::UnseenPointsGate::run(pts, up_limits, tu);
    uv_rep << "\n### " << v.corner << " (" << check::fixed(v.voltage_V, 2) << " V, no kit corner)\n\n```\n";
    // Every point and its figure goes to the run folder's file; the report keeps what missed and
    // the gate's summary, so that it stays short.
    std::string all;
    std::size_t passed = 0;
    for (const auto &l : g.lines) {
      all += l + "\n";
      if (l.rfind("PASS ", 0) == 0) ++passed;
      else uv_rep << l << "\n";
    }
    const std::string points_file = "unseen_" + v.corner + ".txt";
    wulk::writeFile(run_dir + "/" + points_file, all);
    uv_rep << "(" << passed << " points within the limit, each with its figures in " << points_file
           << " of the run folder)\n";
    uv_rep << "```\n";
    for (auto r : g.misses) {
      r.name = v.corner + " " + r.name;
      misses.push_back({"unseen-voltage", r});
    }
  }

  // The library at the target: the fitted tables, leakage and pin capacitance measured there.
  flow::Measurements mt = vm.target;
  for (auto &[cell, cm] : mt.char_results.at(ms).at("extracted")) {
    cm.arcs.clear();
    for (const auto &a : fr.arcs)
      if (a.cell == cell) cm.arcs.push_back(flow::arcAtVoltage(a, f.target.voltage_V));
  }
  const wulk::liberty::Library target_kit = targetHeader(grid_kit, f);
  flow::BuildChoice choice;
  choice.library_name = f.library_name;
  choice.model_set = ms;
  choice.netlist_kind = "extracted";
  choice.cells = cells;
  auto leaveOut = [&](const check::UnmetSubject &s) {
    if (s.leakageState()) return choice.left_out_states.insert(flow::stateKey(s.cell, s.state)).second;
    if (s.wholeCell()) {
      auto it = std::find(choice.cells.begin(), choice.cells.end(), s.cell);
      if (it == choice.cells.end()) return false;
      choice.cells.erase(it);
      return true;
    }
    return choice.left_out_arcs.insert(flow::arcKey(s.cell, s.related_pin, s.pin)).second;
  };
  for (const auto &mi : misses) leaveOut(*mi.row.subject);
  const std::string tmp = lib_path + ".tmp";
  wulk::liberty::Library written;
  check::GateResult self;
  wulk::sta::TimedPathResult tpr;
  bool tp_judged = false;
  std::string tp_not_judged;
  std::vector<std::string> header{
      "Written by wulk vdd: " + f.library_name + " at " + f.target.corner + " (" + f.model_section + " models, " +
          check::fixed(f.temperature_C, 0) + " degC, " + check::fixed(f.target.voltage_V, 2) + " V).",
      "NLDM tables: the " + fr.chosen + " fit of delay and transition against VDD, fitted per table point to Wulk's",
      "ngspice runs at the kit's " + f.corner_family + " sample voltages; no number of the kit's tables is used.",
      "Leakage per state and pg_pin and the pin capacitances: measured directly at " +
          check::fixed(f.target.voltage_V, 2) + " V by Wulk's ngspice runs."};
  const std::size_t max_rounds = 3 + cells.size() + fr.arcs.size();
  for (std::size_t round = 1;; ++round) {
    if (round > max_rounds) throw wulk::Error("gates still miss after " + std::to_string(max_rounds) + " rounds");
    wulk::liberty::Library lib = flow::buildLibrary(target_kit, mt, choice);
    lib.extras.comments["<header>"] = {};
    for (const auto &h : header) lib.extras.comments["<header>"].push_back("/* " + h + " */");
    wulk::liberty::writeLibertyFile(lib, tmp);
    written = wulk::liberty::readLibertyFile(tmp);
    std::printf("judging gate g (leakage and pin capacitance at %s) on %zu cells (round %zu)\n", f.target.corner.c_str(),
                written.cells.size(), round);
    std::fflush(stdout);
    self = check::SelfCheckGate::run(flow::selfCheckEntries(written, mt), check::SelfCheckGate::Tolerances::fromSpec(spec));
    std::vector<Miss> now;
    for (const auto &r : self.misses) now.push_back({"self-check", r});
    if (now.empty()) {
      // The timed path at the target, once every entry agrees with its independent run.
      const wulk::Spec at_target = flow::specAtVoltage(spec, f, f.target);
      const std::string spec_file = run_dir + "/spec_" + f.target.corner + ".json";
      wulk::writeFile(spec_file, at_target.json().dump(2) + "\n");
      wulk::sta::TimedPathOptions tp;
      tp.liberty = tmp;
      tp.path_key = f.timed_path;
      tp.netlist_kind = "extracted";
      tp.run_dir = run_dir + "/timed_path";
      tp.spec = spec_file;
      std::string all, missing;
      std::set<std::string> done;
      for (const auto &cell : spec.strings(f.timed_path + ".cells")) {
        if (!done.insert(cell).second) continue;
        bool in = std::find(choice.cells.begin(), choice.cells.end(), cell) != choice.cells.end();
        for (const auto &k : choice.left_out_arcs) in = in && k.rfind(cell + "/", 0) != 0;
        if (!in) missing += (missing.empty() ? "" : ", ") + cell;
        all += wulk::readFile(vm.layout.at(cell).pex_netlist) + "\n";
      }
      if (!missing.empty()) {
        // Never a silent skip: the path stands on the unmet list with the reason.
        tp_not_judged = "gate e at " + f.target.corner + " not judged on " + f.timed_path + ": " + missing +
                        " (or an arc of it) left out of the library by the misses above";
        break;
      }
      fs::create_directories(tp.run_dir);
      tp.extracted_netlist = tp.run_dir + "/extracted_cells.spice";
      wulk::writeFile(tp.extracted_netlist, all);
      std::printf("judging the timed path %s at %s\n", f.timed_path.c_str(), f.target.corner.c_str());
      std::fflush(stdout);
      tpr = wulk::sta::TimedPath::run(tp);
      tp_judged = true;
      if (!tpr.reason.empty()) throw wulk::Error("timed path at " + f.target.corner + " did not run to a verdict: " + tpr.reason);
      if (!tpr.spec_differences.empty())
        throw wulk::Error("timed path at " + f.target.corner + ": " + tpr.spec_differences.front());
      for (const auto &r : tpr.gate.misses)
        for (const auto &cell : done) {
          check::UnmetRow row = r;
          row.subject = check::UnmetSubject{cell, "", ""};
          now.push_back({"timed-path", row});
        }
    }
    bool changed = false;
    for (const auto &mi : now) changed = leaveOut(*mi.row.subject) || changed;
    misses.insert(misses.end(), now.begin(), now.end());
    if (now.empty() || !changed) break;
  }
  fs::rename(tmp, lib_path);
  std::printf("wrote %s (%zu cells)\n", lib_path.c_str(), written.cells.size());

  // The plot: the first arc's cell_rise at the pin-capacitance grid point of the first cell.
  {
    const flow::ArcFit *a = fr.arcs.empty() ? nullptr : &fr.arcs.front();
    for (const auto &x : fr.arcs)
      if (x.cell == cells.front()) {
        a = &x;
        break;
      }
    if (a) {
      const int pi = static_cast<int>(spec.number("pin_capacitance.index_1"));
      const int pj = static_cast<int>(spec.number("pin_capacitance.index_2"));
      const auto &g1 = vm.kit_grid.at(f.gridSample().corner).char_results.at(ms).at("extracted").at(a->cell).arcs.front();
      const double x1 = g1.index_1_s.at(pi), x2 = g1.index_2_F.at(pj);
      std::size_t i = 0, j = 0;
      while (i < a->index_1_s.size() && std::fabs(a->index_1_s[i] - x1) > 1e-6 * x1) ++i;
      while (j < a->index_2_F.size() && std::fabs(a->index_2_F[j] - x2) > 1e-6 * x2) ++j;
      if (i < a->index_1_s.size() && j < a->index_2_F.size()) {
        const std::size_t p = i * a->index_2_F.size() + j;
        std::vector<std::pair<double, double>> samples, direct;
        for (std::size_t k = 0; k < a->corners.size(); ++k)
          samples.emplace_back(a->voltages_V[k],
                               vm.common.at(a->corners[k]).char_results.at(ms).at("extracted").at(a->cell).arcs.front()
                                   .tables_s.at("cell_rise").at(p));
        for (const auto &v : f.unseen)
          for (const auto &d : vm.unseen.at(v.corner).unseen)
            if (d.cell == a->cell && d.related_pin == a->related_pin && d.table == "cell_rise" &&
                std::fabs(d.transition_s - x1) <= 1e-9 * x1 && std::fabs(d.load_F - x2) <= 1e-9 * x2)
              direct.emplace_back(v.voltage_V, d.value_s);
        char t[200];
        std::snprintf(t, sizeof t, "%s %s->%s cell_rise at %.4g ns, %.4g pF", a->cell.c_str(), a->related_pin.c_str(),
                      a->pin.c_str(), x1 * 1e9, x2 * 1e12);
        wulk::writeFile(run_dir + "/vdd_plot.svg", flow::vddPlotSvg(t, a->fits.at("cell_rise").at(p), samples, direct));
      }
    }
  }

  check::UnmetList run_unmet;
  std::set<std::string> left;
  for (const auto &mi : misses) {
    check::UnmetRow r = mi.row;
    r.reason = "left out of " + f.library_name + " (" + describe(*r.subject) + "), gate " + mi.gate + ": " + r.reason;
    run_unmet.add(r);
    left.insert(describe(*mi.row.subject));
  }
  run_unmet.add(figures);
  run_unmet.add(not_judged);
  for (const auto &r : not_judged) std::printf("NOT JUDGED gate unseen-voltage: %s: %s\n", r.name.c_str(), r.reason.c_str());
  if (!tp_not_judged.empty()) {
    run_unmet.add({check::UnmetKind::gate, "timed path " + f.timed_path + " at " + f.target.corner, tp_not_judged});
    std::printf("NOT JUDGED gate timed-path: %s\n", tp_not_judged.c_str());
  }

  if (!no_report) {
    rep << "# Wulk VDD-fit report, " << f.corner_family << " (" << f.model_section << " models, "
        << check::fixed(f.temperature_C, 0) << " degC), library at " << f.target.corner << "\n\n";
    rep << "Made by `wulk vdd` into run folder `" << run_dir << "`, specification `" << spec_path
        << "`. Every figure below comes from that run's ngspice runs"
        << (measurements_in.empty() ? "" : " (measurements read from " + measurements_in + ")") << ".\n\n";
    rep << "## Runs\n\n- ngspice runs: " << vm.ngspice_runs << ", ngspice CPU " << check::fixed(vm.ngspice_cpu_s, 1)
        << " s (model loading " << check::fixed(vm.ngspice_load_cpu_s, 1) << " s); measuring wall time "
        << check::fixed(vm.wall_s, 1) << " s.\n\n| kind | runs | CPU s |\n|---|---|---|\n";
    for (const auto &[kind, k] : vm.ngspice_by_kind)
      rep << "| " << kind << " | " << static_cast<long>(k.at("runs")) << " | " << check::fixed(k.at("cpu_s"), 1) << " |\n";
    rep << "\nSample voltages:";
    for (const auto &s : f.samples)
      rep << " " << s.corner << " (settle x" << check::general(s.settle_scale) << ", largest step "
          << check::fixed(s.max_step_s * 1e12, 1) << " ps)";
    rep << "; common grid: the kit grid of " << f.gridSample().corner
        << (f.refine_at_V.empty() ? std::string() : " with the breakpoints that its refinement at each of");
    for (double v : f.refine_at_V) rep << " " << check::fixed(v, 2) << " V";
    rep << (f.refine_at_V.empty() ? "" : " added") << ".\n";
    rep << "\n## Gate c at each sample voltage (extracted netlists, limit "
        << check::fixed(km_limits.extracted_pct, 0) << " %)\n" << km_rep.str();
    rep << "\n## Leave-one-voltage-out per form (interior samples left out one at a time; limit max("
        << check::fixed(rel * 100, 0) << " %, " << check::fixed(abs_s * 1e12, 0) << " ps))\n\n"
        << "| form | table | left out | within | failed fits | median abs % | worst abs % | worst / limit | worst at |\n"
        << "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto &[form, per] : fr.holdout)
      for (const auto &[table, st] : per) {
        std::vector<double> a;
        for (double x : st.rel) a.push_back(std::fabs(x) * 100);
        rep << "| " << form << " | " << table << " | " << st.rel.size() << " | " << st.within << " | " << st.failed
            << " | " << check::fixed(median(a), 3) << " | "
            << check::fixed(a.empty() ? 0.0 : *std::max_element(a.begin(), a.end()), 3) << " | "
            << check::fixed(st.worst_ratio, 3) << " | " << st.worst_where << " |\n";
      }
    rep << "\nChosen: **" << fr.chosen << "** (" << fr.choice_reason << ").\n";
    if (!fr.not_held_out.empty()) {
      rep << "\nNot left out one at a time (gate c left out sample voltages, so leaving one more out leaves fewer samples than "
             "parameters):";
      for (const auto &a : fr.not_held_out) rep << " " << a << ";";
      rep << "\n";
    }
    for (const auto &[form, per] : fr.holdout)
      for (const auto &[table, st] : per)
        if (!st.first_failure.empty()) rep << "\n- " << form << " " << table << ", first failed fit: " << st.first_failure;
    rep << "\n\n## Fit constraints\n\n";
    if (fr.not_fitted.empty()) rep << "Every point of every arc met the " << fr.chosen << " form's constraints.\n";
    for (const auto &[arc, why] : fr.not_fitted) rep << "- " << arc << ": " << why << "\n";
    rep << "\nThe delay samples fall strictly at every point fitted (a delay point that does not is an error "
           "above). Transition points whose samples do not fall all the way (fitted with the form's transition "
           "constraints, within the limit of its own samples): "
        << fr.transitions_not_falling.size() << "\n";
    for (const auto &w : fr.transitions_not_falling) rep << "- " << w << "\n";
    rep << "\n## Unseen voltages (direct runs of the independent path, off the grid in both axes)\n\nWorst point: "
        << (uv_worst.empty() ? std::string("(none)") : uv_worst) << "\n" << uv_rep.str();
    rep << "\n## Gate g at " << f.target.corner << ": leakage and pin capacitance against independent runs\n\n```\n";
    for (const auto &l : self.lines) rep << l << "\n";
    rep << "```\n\n## Timed path at " << f.target.corner << "\n\n";
    if (tp_judged) {
      rep << "```\n";
      for (const auto &l : tpr.gate.lines) rep << l << "\n";
      rep << "```\n";
    } else {
      rep << "Not timed: " << (tp_not_judged.empty() ? "gate g missed on the library's entries first." : tp_not_judged)
          << "\n";
    }
    rep << "\n## Library\n\n`" << fs::path(lib_path).filename().string() << "`: " << written.cells.size()
        << " cells. Leakage per state and pg_pin and the pin capacitances were measured directly at "
        << check::fixed(f.target.voltage_V, 2) << " V (ngspice operating points and edges at the target), not fitted.\n";
    rep << "\n![delay against VDD](vdd_plot.svg)\n";
    rep << "\n## Unmet rows of this run\n\n```\n" << run_unmet.print() << "```\n";
    wulk::writeFile(run_dir + "/vdd_report.md", rep.str());
  }
  run_unmet.writeJson(run_dir + "/unmet.json");
  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  std::printf("wall time %.1f s, ngspice runs %ld, ngspice CPU %.1f s\n", wall, vm.ngspice_runs, vm.ngspice_cpu_s);
  if (misses.empty()) {
    std::printf("wulk vdd: PASS: every gate met; %zu cells written\n", written.cells.size());
    return 0;
  }
  for (const auto &mi : misses)
    std::printf("MISS gate %s: %s %s: %s\n", mi.gate.c_str(), check::toString(mi.row.kind), mi.row.name.c_str(),
                mi.row.reason.c_str());
  std::string what;
  for (const auto &s : left) what += (what.empty() ? "" : ", ") + s;
  std::printf("wulk vdd: FAIL: %zu gate misses; left out of %s: %s\n", misses.size(),
              fs::path(lib_path).filename().c_str(), what.c_str());
  return 3;
}
