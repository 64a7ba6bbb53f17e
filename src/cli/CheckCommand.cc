#include "cli/CheckCommand.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>

#include "check/Spec.h"
#include "check/UnmetList.h"
#include "flow/GateInputs.h"
#include "flow/RunJudge.h"
#include "flow/Measurements.h"
#include "liberty/Compare.h"
#include "liberty/LibertyIO.h"
#include "sta/StaLeakage.h"
#include "util/OptionList.h"
#include "util/Error.h"
#include "util/Kit.h"

namespace {

const char *kUsage =
    "usage: wulk check <gate> --run DIR [--spec FILE] [--liberty FILE] [--measurements FILE] [--sample FILE]\n"
    "  gates: kit-median (c), unseen (d), leakage (f), self-check (g), sta-leakage (g),\n"
    "         sample (the committed sample Liberty against this run's, as models)\n"
    "  Reads DIR/measurements.json and DIR/<library_name>.lib unless given. Prints every figure and a\n"
    "  last line 'GATE <name>: PASS|FAIL'. Exit 0 on PASS, 3 on FAIL, 1 when the gate cannot run.\n";

int report(const wulk::check::GateResult &g) {
  for (const auto &l : g.lines) std::cout << l << "\n";
  return g.pass ? 0 : 3;
}

}  // namespace

int cmdCheck(const std::vector<std::string> &args) {
  if (args.empty()) throw wulk::Error(std::string("no gate named\n") + kUsage);
  const std::string gate = args[0];
  const wulk::OptionList o("check", std::vector<std::string>(args.begin() + 1, args.end()),
                           {"run", "spec", "liberty", "measurements", "sample"}, kUsage);
  const std::string run_dir = o.required("run");
  const std::string spec_path = o.get("spec", wulk::Spec::defaultPath());
  std::string lib_path = o.get("liberty"), meas_path = o.get("measurements");
  const std::string sample_path = o.get("sample");
  const wulk::Spec spec = wulk::Spec::load(spec_path);
  if (lib_path.empty()) lib_path = run_dir + "/" + spec.string("library_name") + ".lib";
  if (meas_path.empty()) meas_path = run_dir + "/measurements.json";
  const wulk::liberty::Library written = wulk::liberty::readLibertyFile(lib_path);

  // The sample gate compares two Liberty files only; it reads no measurements.
  if (gate == "sample") {
    if (sample_path.empty()) throw wulk::Error("sample: --sample FILE is required");
    const auto sample = wulk::liberty::readLibertyFile(sample_path);
    wulk::liberty::Compare::Tolerances tol;
    tol.time = {spec.number("limits.sample_rel"), 0.0};
    tol.capacitance = {spec.number("limits.sample_rel"), 0.0};
    tol.leakage = {spec.number("limits.sample_rel"), 0.0};
    tol.area = {1e-9, 0.0};
    tol.index = {1e-9, 0.0};
    // Numbers in kept groups (the leakage_current split, in mA) get the same relative tolerance and
    // an absolute floor of 1e-12 mA (1 fA) for the pins that carry next to nothing.
    tol.other = {spec.number("limits.sample_rel"), 1e-12};
    auto diffs = wulk::liberty::Compare::libraries(sample, written, tol);
    for (const auto &d : diffs) std::cout << d.str() << "\n";
    std::cout << "sample " << sample_path << " against " << lib_path << ": " << diffs.size()
              << " differences beyond the tolerance (relative " << spec.number("limits.sample_rel") << ")\n";
    std::cout << "GATE sample: " << (diffs.empty() ? "PASS" : "FAIL") << "\n";
    return diffs.empty() ? 0 : 3;
  }
  const wulk::flow::Measurements m = wulk::flow::Measurements::load(meas_path);
  const std::vector<std::string> kinds = m.netlist_kinds;
  if (kinds.empty()) throw wulk::Error("in " + meas_path + ": no netlist kinds");

  if (gate == "sta-leakage") {
    // Gate g: OpenSTA's report_power for one instance held in each state equals Wulk's per-state total,
    // and neither is below zero beyond the solver's floor (the main job judges the same way).
    const std::string dir = std::filesystem::absolute(run_dir).string() + "/check_sta_leakage";
    return report(wulk::flow::staLeakageGate(
        wulk::flow::staLeakageRows(written, std::filesystem::absolute(lib_path).string(), m, dir),
        spec.number("limits.sta_leakage_rel"), spec.number("limits.self_check_floor_power_W")));
  }

  const wulk::Kit kit = wulk::Kit::locate(spec);
  const auto kit_lib = wulk::liberty::readLibertyFile(kit.file(spec.string("kit.liberty")));
  if (gate == "kit-median") {
    // The tables of the netlist kind the library is written from (the last kind) decide the gate.
    // The other kinds (plain) are compared too; a table of theirs beyond its limit must stand in the
    // run's unmet.json with its measured error (wulk run lists it), else the gate fails.
    const std::string lib_kind = kinds.back();
    const auto g = wulk::flow::judgeRun(spec, kit_lib, written, m, {lib_kind}, gate).kit_median;
    for (const auto &l : g.lines) std::cout << l << "\n";
    bool pass = g.pass;
    std::vector<std::string> others(kinds.begin(), kinds.end() - 1);
    if (!others.empty()) {
      const auto o = wulk::flow::judgeRun(spec, kit_lib, written, m, others, gate).kit_median;
      const std::string unmet_path = run_dir + "/unmet.json";
      const auto listed = std::filesystem::exists(unmet_path) ? wulk::check::UnmetList::readJson(unmet_path)
                                                               : wulk::check::UnmetList();
      std::size_t n_listed = 0, n_unlisted = 0;
      for (const auto &l : o.lines)
        if (l.rfind("PASS ", 0) == 0) std::cout << l << "\n";
      for (const auto &miss : o.misses) {
        bool in = false;
        for (const auto &r : listed.rows()) in = in || r.name == miss.name;
        std::cout << (in ? "LISTED " : "FAIL ") << miss.name << ": " << miss.reason
                  << (in ? " (no library is written from this netlist kind; in the run's unmet.json)"
                         : " (not in the run's unmet.json " + unmet_path + ")")
                  << "\n";
        (in ? n_listed : n_unlisted) += 1;
      }
      pass = pass && n_unlisted == 0;
      std::cout << "other netlist kinds: " << n_listed << " tables beyond their limit and listed, " << n_unlisted
                << " beyond it and not listed\n";
    }
    std::cout << "GATE kit_median: " << (pass ? "PASS" : "FAIL") << " (verdict on the " << lib_kind
              << " tables the library is written from" << (others.empty() ? "" : ", and on every miss of the other kinds being listed")
              << ")\n";
    return pass ? 0 : 3;
  }
  const auto g = wulk::flow::judgeRun(spec, kit_lib, written, m, kinds, gate);
  if (gate == "unseen") return report(g.unseen);
  if (gate == "leakage") return report(g.leakage);
  if (gate == "self-check") return report(g.self_check);
  throw wulk::Error("unknown gate '" + gate + "'\n" + kUsage);
}
