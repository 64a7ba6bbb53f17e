#include "cli/RunCommand.h"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <thread>

#include "check/ErrorStats.h"
#include "check/KitMedianGate.h"
#include "check/UnseenPointsGate.h"
#include "check/Spec.h"
#include "check/UnmetList.h"
#include "flow/CharRun.h"
#include "flow/GateInputs.h"
#include "flow/LibraryBuilder.h"
#include "flow/Report.h"
#include "liberty/LibertyIO.h"
#include "spice/NgspiceRunner.h"
#include "util/Error.h"
#include "util/OptionList.h"
#include "util/Kit.h"

namespace {

const char *kUsage =
    "usage: wulk run [--run DIR] [--spec FILE] [--pdk-root DIR] [--pdk NAME] [--jobs N]\n"
    "                [--cells C1,C2] [--model-sets S1,S2] [--plain-netlist CELL=FILE]\n"
    "                [--measurements FILE] [--no-report]\n"
    "  Characterises the specification's cells at its corner and writes into DIR (default runs/main):\n"
    "  measurements.json, the Liberty <library_name>.lib, report.md and unmet.json.\n"
    "  --plain-netlist reads CELL's schematic subcircuit from FILE instead of the kit's netlist\n"
    "  (then only the plain netlist kind is characterised).\n"
    "  --measurements builds the Liberty and the report from an earlier run's measurements.json\n"
    "  instead of measuring. --no-report writes the Liberty and unmet.json only.\n";

}  // namespace

int cmdRun(const std::vector<std::string> &args) {
  std::string run_dir = "runs/main", spec_path = wulk::Spec::defaultPath(), pdk_root, pdk;
  int jobs = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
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
    else if (a == "--jobs") jobs = std::stoi(value());
    else if (a == "--cells") cells = wulk::splitCommaList(value());
    else if (a == "--model-sets") model_sets = wulk::splitCommaList(value());
    else if (a == "--measurements") measurements_in = std::filesystem::absolute(value()).string();
    else if (a == "--no-report") no_report = true;
    else if (a == "--plain-netlist") {
      std::string v = value();
      auto eq = v.find('=');
      if (eq == std::string::npos) throw wulk::Error("--plain-netlist wants CELL=FILE, got '" + v + "'");
      o.plain_netlist[v.substr(0, eq)] = std::filesystem::absolute(v.substr(eq + 1)).string();
    } else if (a == "--help" || a == "-h") {
      std::cout << kUsage;
      return 0;
    } else
      throw wulk::Error("unknown option '" + a + "'\n" + kUsage);
  }
  auto t0 = std::chrono::steady_clock::now();
  const wulk::Spec spec = wulk::Spec::load(spec_path);
  const wulk::Kit kit = wulk::Kit::locate(spec, pdk_root, pdk);
  if (cells.empty()) cells = spec.strings("cells");
  if (model_sets.empty()) model_sets = spec.strings("model_sets_compared");
  run_dir = std::filesystem::absolute(run_dir).string();
  std::filesystem::create_directories(run_dir);

  const std::string lib_path = run_dir + "/" + spec.string("library_name") + ".lib";
  // A Liberty left from an earlier run must not pass for this run's result.
  std::filesystem::remove(lib_path);
  std::filesystem::remove(run_dir + "/report.md");
  std::filesystem::remove(run_dir + "/unmet.json");

  wulk::spice::NgspiceRunner::setMaxConcurrent(jobs);
  o.run_dir = run_dir;
  o.cells = cells;
  o.model_sets = model_sets;
  o.workers = jobs;
  if (!o.plain_netlist.empty()) o.netlist_kinds = {"plain"};
  std::printf("wulk run: %zu cells, model sets %zu, netlist kinds %zu, %d workers, run folder %s\n", cells.size(),
              model_sets.size(), o.netlist_kinds.size(), jobs, run_dir.c_str());
  wulk::flow::Measurements m;
  if (measurements_in.empty()) {
    m = wulk::flow::measure(spec, kit, o);
    m.save(run_dir + "/measurements.json");
  } else {
    // Build and judge again from an earlier run's measurements, without ngspice.
    m = wulk::flow::Measurements::load(measurements_in);
    o.netlist_kinds = m.netlist_kinds;
    std::printf("measurements read from %s\n", measurements_in.c_str());
    // The run folder holds what its library was built from, so that its gates read the same.
    if (std::filesystem::absolute(run_dir + "/measurements.json") != measurements_in)
      m.save(run_dir + "/measurements.json");
  }

  const wulk::liberty::Library kit_lib = wulk::liberty::readLibertyFile(kit.file(spec.string("kit.liberty")));
  const std::string lib_kind = o.netlist_kinds.back();

  // Cells whose layout failed LVS, and arcs whose tables miss the kit-median limit of the library's
  // netlist kind, are left out of the library and stand on the unmet list with the measured error.
  std::vector<wulk::check::UnmetRow> misses;
  wulk::flow::BuildChoice choice;
  choice.library_name = spec.string("library_name");
  choice.model_set = m.model_set;
  choice.netlist_kind = lib_kind;
  for (const auto &c : cells) {
    auto lay = m.layout.find(c);
    if (lib_kind == "extracted" && (lay == m.layout.end() || !lay->second.lvs_pass)) {
      misses.push_back({wulk::check::UnmetKind::cell, c,
                        "left out: LVS " + (lay == m.layout.end() ? std::string("not run") : lay->second.lvs_verdict)});
      continue;
    }
    choice.cells.push_back(c);
  }
  const auto limits = wulk::check::KitMedianGate::Limits::fromSpec(spec);
  const double limit = lib_kind == "extracted" ? limits.extracted_pct : limits.plain_pct;
  for (const auto &p : wulk::flow::kitMedianPairs(kit_lib, m, {lib_kind})) {
    wulk::check::ErrorStats::Options eo;
    eo.what = p.id.str();
    auto st = wulk::check::ErrorStats::compute(p.ours.values, p.kit.values, eo);
    const double base = spec.number(lib_kind == "extracted" ? "limits.kit_median_extracted_pct"
                                                            : "limits.kit_median_plain_pct");
    if (st.medianAbsRelPct() > base && st.medianAbsRelPct() <= limit) {
      char buf[240];
      std::snprintf(buf, sizeof buf,
                    "kit median %.2f %% > the %.0f %% limit (%s, %s netlist); written under the class bound %.0f %%",
                    st.medianAbsRelPct(), base, wulk::check::toString(p.id.kind), lib_kind.c_str(), limit);
      misses.push_back({wulk::check::UnmetKind::figure, p.id.cell + "/" + p.id.related_pin + "->" + p.id.pin, buf});
    }
    if (st.medianAbsRelPct() > limit) {
      choice.left_out_arcs.insert(wulk::flow::arcKey(p.id.cell, p.id.related_pin, p.id.pin));
      char buf[200];
      std::snprintf(buf, sizeof buf, "left out: kit median error %.2f %% > %.2f %% (%s)", st.medianAbsRelPct(), limit,
                    wulk::check::toString(p.id.kind));
      misses.push_back({wulk::check::UnmetKind::arc, p.id.cell + "/" + p.id.related_pin + "->" + p.id.pin, buf});
    }
  }
  wulk::liberty::Library lib = wulk::flow::buildLibrary(kit_lib, m, choice);
  const std::string tmp = lib_path + ".tmp";
  wulk::liberty::writeLibertyFile(lib, tmp);
  // Read back what was written: every gate judges the file, not the in-memory model.
  wulk::liberty::Library written = wulk::liberty::readLibertyFile(tmp);
  std::filesystem::rename(tmp, lib_path);
  std::printf("wrote %s (%zu cells)\n", lib_path.c_str(), written.cells.size());

  // Unseen points past the specification's own limit but within the class bound: figure rows.
  {
    const double tu = written.time_unit->si();
    wulk::check::UnseenPointsGate::Limits base{spec.number("limits.unseen_worst_pct"),
                                              spec.number("limits.unseen_worst_ps")};
    const auto pts = wulk::flow::unseenGatePoints(written, m);
    if (!pts.empty()) {
      auto g = wulk::check::UnseenPointsGate::run(pts, base, tu);
      for (auto r : g.misses) {
        r.kind = wulk::check::UnmetKind::figure;
        r.reason = "unseen points beyond max(" + std::to_string(static_cast<int>(base.worst_pct)) + " %, " +
                   std::to_string(static_cast<int>(base.worst_ps)) + " ps): " + r.reason +
                   "; written under the class bound of docs/SPEC.md section 5";
        misses.push_back(r);
      }
    }
  }
  wulk::check::UnmetList run_unmet;
  run_unmet.add(misses);
  std::string report = "(not written: --no-report)";
  if (!no_report) {
    wulk::flow::ReportInputs ri{spec, kit, kit_lib, written, m, lib_path, run_dir, o.netlist_kinds};
    report = wulk::flow::writeReport(ri, run_unmet);
  }
  run_unmet.writeJson(run_dir + "/unmet.json");
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  std::printf("report: %s\nunmet rows from this run: %zu\nwall time %.1f s, ngspice runs %ld, ngspice CPU %.1f s\n",
              report.c_str(), run_unmet.rows().size(), wall, m.ngspice_runs, m.ngspice_cpu_s);
  return 0;
}
