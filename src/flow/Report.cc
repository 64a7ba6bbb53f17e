#include "flow/Report.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <optional>
#include <map>
#include <sstream>
#include <utility>

#include "check/ErrorStats.h"
#include "check/Spec.h"
#include "char/BoolFunction.h"
#include "cli/ParseTimeCommand.h"
#include "flow/CharRun.h"
#include "flow/GateInputs.h"
#include "sta/TimedPath.h"
#include "util/Error.h"
#include "util/Kit.h"
#include "util/Process.h"
#include "util/SourceDir.h"

namespace wulk::flow {

namespace ch = wulk::characterisation;

namespace {

std::string fmt(const char *f, double a) {
  char b[64];
  std::snprintf(b, sizeof b, f, a);
  return b;
}

void section(std::ostringstream &o, const std::string &title) { o << "\n## " << title << "\n\n"; }

// Breakpoints the characterisation added to the library's tables, per arc, axis and table kind.
void breakpointSection(std::ostringstream &o, const ReportInputs &in) {
  const auto &m = in.m;
  const std::string kind = in.netlist_kinds.back();
  section(o, "Breakpoints added to the written tables");
  const auto l = refinementLimits(in.spec);
  o << "Each interval of each axis of the kit's grid was run at its midpoint (at every breakpoint of the other axis) "
    << "and the midpoint added where the linear interpolation of any of the four tables missed the run by more "
    << "than max(" << fmt("%.3g", 100.0 * l.miss_rel) << " %, " << fmt("%.3g", l.miss_abs * 1e12)
    << " ps); then the halves of what was split, up to " << l.max_added_per_axis
    << " breakpoints per axis (spec `refinement`). Model set `" << m.model_set << "`, " << kind << " netlists.\n\n";
  auto ms = m.char_results.find(m.model_set);
  if (ms == m.char_results.end() || !ms->second.count(kind)) {
    o << "No " << kind << " results for model set " << m.model_set << ".\n";
    return;
  }
  o << "| cell | arc | grid written | midpoints run | rounds | added per table kind (cell_rise, cell_fall, "
       "rise_transition, fall_transition) | stopped by the count |\n"
    << "|---|---|---|---|---|---|---|\n";
  std::ostringstream rows;
  for (const auto &[cell, cm] : ms->second.at(kind))
    for (const auto &arc : cm.arcs) {
      std::map<std::string, int> per_table;
      for (const auto &b : arc.added_breakpoints)
        for (const auto &t : b.tables) ++per_table[t];
      o << "| " << cell << " | " << arc.related_pin << "->" << arc.pin << " | " << arc.index_1_s.size() << "x"
        << arc.index_2_F.size() << " | " << arc.refinement_points << " | " << arc.refinement_rounds << " | "
        << per_table["cell_rise"] << ", " << per_table["cell_fall"] << ", " << per_table["rise_transition"] << ", "
        << per_table["fall_transition"] << " | ";
      if (arc.refinement_count_reached.empty()) o << "no";
      for (std::size_t k = 0; k < arc.refinement_count_reached.size(); ++k)
        o << (k ? ", " : "") << "index_" << arc.refinement_count_reached[k];
      if (arc.refinement_misses_not_added) o << " (" << arc.refinement_misses_not_added << " missed midpoints not added)";
      o << " |\n";
      for (const auto &b : arc.added_breakpoints) {
        const bool t = b.axis == 1;
        const double s = t ? 1e9 : 1e12;     // ns or pF
        const double so = t ? 1e12 : 1e9;
        std::string tables;
        for (const auto &x : b.tables) tables += (tables.empty() ? "" : ", ") + x;
        rows << "| " << cell << " " << arc.related_pin << "->" << arc.pin << " | "
             << (t ? "index_1 " : "index_2 ") << fmt("%.6g", b.value * s) << (t ? " ns" : " pF") << " | "
             << fmt("%.6g", b.lower * s) << "-" << fmt("%.6g", b.upper * s) << " | " << b.round << " | " << tables
             << " | " << b.worst_table << " at " << (t ? "index_2 " : "index_1 ") << fmt("%.6g", b.worst_other * so)
             << (t ? " pF" : " ns") << ": interpolated " << fmt("%.4f", b.worst_interpolated * 1e12) << " ps, run "
             << fmt("%.4f", b.worst_run * 1e12) << " ps (" << fmt("%.2f", b.worst_miss_ratio) << " x the threshold) |\n";
      }
    }
  if (rows.str().empty()) {
    o << "\nNo breakpoint added.\n";
    return;
  }
  o << "\n| arc | breakpoint added | interval split | round | tables that missed | greatest miss |\n|---|---|---|---|---|---|\n"
    << rows.str();
}

// Per arc of the library's model set and netlist kind: the side states that sensitise it (the
// function's Boolean difference), the one written, the others' spread, and the settle retries.
void sideStateSection(std::ostringstream &o, const ReportInputs &in) {
  const auto &m = in.m;
  const std::string kind = in.netlist_kinds.back();
  section(o, "Side states of each arc (other inputs held so that the output follows the related pin)");
  o << "Every value of the other inputs for which the pin's function follows the related pin (its Boolean "
    << "difference) was run on the kit's grid; the state with the greatest sum of cell_rise and cell_fall is "
    << "written as the arc, the others are given as their largest difference per table against it (other minus "
    << "written). Model set `" << m.model_set << "`, " << kind << " netlists. Settle retries: points whose output "
    << "had not reached its rail within the settle time and ran again with it doubled.\n\n";
  auto ms = m.char_results.find(m.model_set);
  if (ms == m.char_results.end() || !ms->second.count(kind)) {
    o << "No " << kind << " results for model set " << m.model_set << ".\n";
    return;
  }
  o << "| cell | arc | side states | written | spread per table (cell_rise, cell_fall, rise_transition, "
       "fall_transition) | settle retries |\n|---|---|---|---|---|---|\n";
  for (const auto &[cell, cm] : ms->second.at(kind))
    for (const auto &arc : cm.arcs) {
      o << "| " << cell << " | " << arc.related_pin << "->" << arc.pin << " | " << arc.side_states.size() << " | "
        << ch::sideStateString(arc.side_inputs) << " | ";
      bool any = false;
      for (const auto &st : arc.side_states) {
        if (st.written) continue;
        o << (any ? "; " : "") << ch::sideStateString(st.side) << ":";
        for (const auto &t : st.tables)
          o << " " << fmt("%+.2f", 100.0 * t.worst_rel) << " % (" << t.entries_above_written << " above)";
        any = true;
      }
      if (!any) o << "one state only";
      o << " | " << arc.settle_retried_points << " |\n";
    }
}

void gateBlock(std::ostringstream &o, const check::GateResult &g) {
  o << "```\n";
  for (const auto &l : g.lines) o << l << "\n";
  o << "```\n";
}

std::string gitCommit(const std::string &run_dir) {
  try {
    // In the run folder: runs side by side must not share the file.
    std::string out = run_dir + "/git-head.txt";
    auto r = runProcess({"git", "-C", wulk::sourceDir(), "rev-parse", "--short", "HEAD"}, "", out, "/dev/null");
    if (r.ok()) {
      std::string s = readFile(out);
      while (!s.empty() && (s.back() == '\n' || s.back() == '\r')) s.pop_back();
      return s;
    }
  } catch (const Error &) {
  }
  return "(no git commit)";
}

}  // namespace

std::string writeReport(const ReportInputs &in, check::UnmetList &run_unmet) {
  std::ostringstream o;
  const auto &m = in.m;
  o << "# Wulk characterisation report, corner " << m.corner << "\n\n";
  o << "Made by `wulk run` into run folder `" << in.run_dir << "` from source commit " << gitCommit(in.run_dir)
    << ", specification `spec/spec.json`, kit " << in.kit.pdk << ". Every figure below comes from that run.\n";

  section(o, "Runs");
  o << "- ngspice runs: " << m.ngspice_runs << ", ngspice CPU time " << fmt("%.1f", m.ngspice_cpu_s)
    << " s; measuring wall time " << fmt("%.1f", m.wall_s) << " s.\n";
  o << "- ngspice CPU split: model loading " << fmt("%.1f", m.ngspice_load_cpu_s) << " s, simulation "
    << fmt("%.1f", m.ngspice_cpu_s - m.ngspice_load_cpu_s) << " s (loading: the CPU each ngspice process had used "
    << "when its circuit and models were loaded, read from /proc by scripts/ngspice_cpu.sh right after `source`, in "
    << m.ngspice_runs_with_load << " of " << m.ngspice_runs << " runs; simulation: the rest of each process's CPU).\n";
  if (!m.ngspice_by_kind.empty()) {
    o << "- ngspice CPU per kind of deck (nldm: the kit-grid arc sweeps; refine: the breakpoint refinement's runs; "
      << "pincap and leakage: characterisation; indep: the independent runs of gates d and g):\n\n"
      << "| kind | runs | CPU s | model loading s |\n|---|---|---|---|\n";
    for (const auto &[kind, k] : m.ngspice_by_kind)
      o << "| " << kind << " | " << fmt("%.0f", k.at("runs")) << " | " << fmt("%.1f", k.at("cpu_s")) << " | "
        << fmt("%.1f", k.at("load_cpu_s")) << " |\n";
    double without_refine = m.ngspice_cpu_s;
    if (auto it = m.ngspice_by_kind.find("refine"); it != m.ngspice_by_kind.end()) without_refine -= it->second.at("cpu_s");
    o << "\nWithout the refinement's runs (work release one's spine did not do): " << fmt("%.1f", without_refine)
      << " s of ngspice CPU.\n\n";
  }
  o << "- Library written: `" << std::filesystem::path(in.lib_path).filename().string() << "` with "
    << in.written.cells.size() << " cells, model set `" << m.model_set << "`, netlist kind `"
    << in.netlist_kinds.back() << "`.\n";

  section(o, "Layout: extraction and LVS");
  if (m.layout.empty()) o << "No layout step in this run (plain netlists only).\n";
  for (const auto &[cell, f] : m.layout)
    o << "- " << cell << ": area " << fmt("%.4f", f.area_um2) << " um2 (abutment box), " << f.parasitic_caps
      << " parasitic capacitors; " << f.lvs_verdict << "\n";

  section(o, "Model sets compared against the kit's tables (median / worst |relative error| per table)");
  for (const auto &[ms, kinds] : m.char_results) {
    Measurements alt = m;
    alt.model_set = ms;
    for (const auto &[kind, cells] : kinds) {
      o << "### " << ms << ", " << kind << " netlist\n\n| table | median % | worst % | worst ps |\n|---|---|---|---|\n";
      for (const auto &p : kitMedianPairs(in.kit_lib, alt, {kind})) {
        check::ErrorStats::Options eo;
        eo.what = p.id.str();
        eo.abs_scale = 1e3;  // ns -> ps
        eo.abs_unit = "ps";
        auto st = check::ErrorStats::compute(p.ours.values, p.kit.values, eo);
        o << "| " << p.id.str() << " | " << fmt("%.2f", st.medianAbsRelPct()) << " | "
          << fmt("%+.2f", st.worstRelPct()) << " | " << fmt("%+.2f", st.worstAbs()) << " |\n";
      }
      o << "\n| cell | state | ours nW | kit nW | ours - kit nW | ours / kit |\n|---|---|---|---|---|---|\n";
      for (const auto &[cell, cm] : cells)
        for (const auto &st : cm.leakage) {
          double kit_nW = NAN;
          if (const auto *kc = in.kit_lib.findCell(cell))
            for (const auto &k : kc->leakage_powers)
              if (k.when && !k.related_pg_pin && ch::sameWhen(*k.when, st.when, "cell " + cell))
                kit_nW = k.value * in.kit_lib.leakage_power_unit->si() / 1e-9;
          const double ours_nW = st.total_W / 1e-9;
          o << "| " << cell << " | " << st.when << " | " << fmt("%.6f", ours_nW) << " | " << fmt("%.6f", kit_nW)
            << " | " << fmt("%+.6f", ours_nW - kit_nW) << " | "
            << (kit_nW > 0.0 ? fmt("%.3f", ours_nW / kit_nW) : std::string("(kit value not positive)")) << " |\n";
        }
      o << "\n";
    }
  }
  o << "The library uses model set `" << m.model_set << "` for every cell and table (spec key model_set; the "
    << "reason is in docs/SPEC.md, section 'Model set').\n";

  section(o, "Pin capacitance against the kit (fF; relative error against the kit's value)");
  o << "rise_capacitance and fall_capacitance: the charge into the pin inside the input's slew window of that "
    << "edge over the window's voltage change; capacitance: their mean, as in the kit's Liberty (docs/SPEC.md, "
    << "section 2).\n";
  for (const auto &[ms, kinds] : m.char_results)
    for (const auto &[kind, cells] : kinds) {
      o << "\n### " << ms << ", " << kind << " netlist\n\n| cell | pin | entry | ours fF | kit fF | error % |\n"
        << "|---|---|---|---|---|---|\n";
      for (const auto &[cell, cm] : cells)
        for (const auto &[pin, pc] : cm.pin_caps) {
          const liberty::Pin *kp = nullptr;
          if (const auto *kc = in.kit_lib.findCell(cell)) kp = kc->findPin(pin);
          // The kit's value in farads, when the kit writes it and its unit.
          auto kitF = [&](const std::optional<double> liberty::Pin::*attr) -> std::optional<double> {
            if (!kp || !(kp->*attr) || !in.kit_lib.capacitive_load_unit) return std::nullopt;
            return *(kp->*attr) * in.kit_lib.capacitive_load_unit->si();
          };
          const std::pair<const char *, std::pair<double, std::optional<double>>> rows[] = {
              {"rise_capacitance", {pc.rise_F, kitF(&liberty::Pin::rise_capacitance)}},
              {"fall_capacitance", {pc.fall_F, kitF(&liberty::Pin::fall_capacitance)}},
              {"capacitance", {pc.capacitance_F(), kitF(&liberty::Pin::capacitance)}}};
          for (const auto &[entry, vals] : rows) {
            const auto &[ours, kit] = vals;
            o << "| " << cell << " | " << pin << " | " << entry << " | " << fmt("%.4f", ours / 1e-15) << " | "
              << (kit ? fmt("%.4f", *kit / 1e-15) : std::string("(none)")) << " | "
              << (kit ? fmt("%+.2f", 100.0 * (ours - *kit) / *kit) : std::string("-")) << " |\n";
          }
        }
    }
  breakpointSection(o, in);
  sideStateSection(o, in);

  section(o, "Gate c: kit median per table");
  try {
    o << "The " << in.netlist_kinds.back() << " tables, which the library is written from, decide the gate:\n\n";
    gateBlock(o, judgeRun(in.spec, in.kit_lib, in.written, m, {in.netlist_kinds.back()}, "kit-median").kit_median);
    std::vector<std::string> others(in.netlist_kinds.begin(), in.netlist_kinds.end() - 1);
    if (!others.empty()) {
      o << "\nThe other netlist kinds, compared with the kit and not written; a table beyond its limit stands on "
        << "the unmet list with its error (BEYOND below):\n\n";
      auto g = judgeRun(in.spec, in.kit_lib, in.written, m, others, "kit-median").kit_median;
      for (auto &l : g.lines)
        if (l.rfind("FAIL ", 0) == 0) l = "BEYOND " + l.substr(5);
        else if (l.rfind("GATE ", 0) == 0) l = "(" + l.substr(5) + ")";
      gateBlock(o, g);
    }
  } catch (const Error &e) {
    o << "GATE kit-median COULD NOT RUN: " << e.what() << "\n";
  }
  if (!in.verdict || !in.verdict->judged) {
    section(o, "Gates d, e, f and g");
    o << "Not judged: the written library holds no cell.\n";
  } else {
    const CandidateVerdict &v = *in.verdict;
    section(o, "Gate d: unseen points (direct runs off the grid against the written tables)");
    gateBlock(o, v.gates.unseen);
    section(o, "Gate f: leakage per state and pg_pin");
    gateBlock(o, v.gates.leakage);
    section(o, "Gate g: written entries against independent ngspice runs");
    gateBlock(o, v.gates.self_check);
    section(o, "Gate g: OpenSTA report_power leakage per state against Wulk's per-state total");
    gateBlock(o, v.sta_leakage_gate);
    section(o, "Gate e: timed paths");
    if (!v.timed_path_judged && v.timed_paths.empty()) {
      o << "Not judged: " << (v.timed_path_note.empty() ? std::string("(no reason recorded)") : v.timed_path_note)
        << ".\n";
    }
    for (const auto &p : v.timed_paths) {
      o << "### " << p.key << "\n\n";
      if (!p.judged) {
        o << "Not judged: " << (p.note.empty() ? std::string("(no reason recorded)") : p.note)
          << " (a row of the run's unmet list).\n\n";
        continue;
      }
      o << "Chain: ";
      for (std::size_t k = 0; k < p.chain.cells.size(); ++k) o << (k ? ", " : "") << p.chain.cells[k];
      o << " (" << p.chain.source << ").\n";
      o << "Side inputs held by set_case_analysis (SPICE: DC sources): ";
      for (std::size_t k = 0; k < p.result.side_inputs.size(); ++k) o << (k ? ", " : "") << p.result.side_inputs[k];
      o << (p.result.side_inputs.empty() ? "none" : "") << ". Run folder " << p.result.run_dir << ".\n\n";
      o << "| input edge | STA ns | ngspice ns | error % |\n|---|---|---|---|\n";
      for (const auto &e : p.result.edges)
        o << "| " << e.input_edge << " | " << fmt("%.4f", e.sta_ns()) << " | " << fmt("%.4f", e.spice_ns()) << " | "
          << fmt("%+.2f", 100.0 * (e.sta_ns() - e.spice_ns()) / e.spice_ns()) << " |\n";
      o << "\n";
      gateBlock(o, p.result.gate);
      o << "\n";
    }
  }

  section(o, "Parse time of the kit's Liberty");
  try {
    const std::string out = in.run_dir + "/parse_time/parse_time.txt";
    cmdParseTime({in.kit.file(in.spec.string("kit.liberty")), "--run", in.run_dir + "/parse_time"});
    o << "```\n" << readFile(out) << "```\n";
  } catch (const Error &e) {
    o << "Parse-time comparison could not run: " << e.what() << "\n";
  }

  section(o, "Unmet rows from this run");
  if (run_unmet.rows().empty()) o << "None from this run (the static rows are in spec/unmet.json).\n";
  for (const auto &r : run_unmet.rows()) o << "- " << check::toString(r.kind) << " " << r.name << ": " << r.reason << "\n";

  const std::string path = in.run_dir + "/report.md";
  writeFile(path, o.str());
  return path;
}

}  // namespace wulk::flow
