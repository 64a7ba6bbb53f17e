#include "cli/CharCommand.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <nlohmann/json.hpp>
#include <sstream>

#include "char/BoolFunction.h"
#include "char/IndependentCheck.h"
#include "char/IndependentSetup.h"
#include "spice/ModelDeck.h"
#include "char/KitHeader.h"
#include "char/KitSetup.h"
#include "char/Leakage.h"
#include "char/Nldm.h"
#include "char/PinCap.h"
#include "char/Points.h"
#include "check/Spec.h"
#include "liberty/LibertyIO.h"
#include "liberty/Parser.h"
#include "spice/RunStats.h"
#include "util/Error.h"
#include "util/Kit.h"
#include "util/OptionList.h"
#include "util/Process.h"

namespace {

namespace ch = wulk::characterisation;

const char *kUsage =
    "usage: wulk char --cell C[,C2...] --run DIR [--models combined|ngspice] [--netlist FILE] "
    "[--do leakage,nldm,indep,unseen] [--gmin S] [--abstol A] [--max-step S] [--settle S] [--spec FILE] [--pdk-root R] "
    "[--pdk P]";

double number(const std::string &opt, const std::string &text) {
  char *end = nullptr;
  double v = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || *end) throw wulk::Error(opt + " '" + text + "' is not a number");
  return v;
}

std::string fmt(const char *f, double x) {
  char b[64];
  std::snprintf(b, sizeof b, f, x);
  return b;
}

struct ErrStats {
  double median_pct = 0.0, worst_pct = 0.0;
  std::size_t worst_index = 0;
};

// Relative error of measured against the kit's value, per entry (kit values read for this
// comparison only).
ErrStats compare(const std::vector<double> &measured_s, const wulk::liberty::Table &kit, double unit_s) {
  std::vector<double> e;
  ErrStats st;
  for (std::size_t i = 0; i < measured_s.size(); ++i) {
    double k = kit.values.at(i) * unit_s;
    double r = 100.0 * std::fabs(measured_s[i] - k) / std::fabs(k);
    e.push_back(r);
    if (r > st.worst_pct) {
      st.worst_pct = r;
      st.worst_index = i;
    }
  }
  std::vector<double> s = e;
  std::sort(s.begin(), s.end());
  std::size_t n = s.size();
  st.median_pct = n % 2 ? s[n / 2] : 0.5 * (s[n / 2 - 1] + s[n / 2]);
  return st;
}

}  // namespace

int cmdChar(const std::vector<std::string> &args) {
  wulk::OptionList o("char", args,
                     {"cell", "run", "models", "netlist", "do", "gmin", "abstol", "max-step", "settle", "spec",
                      "pdk-root", "pdk"},
                     kUsage);
  auto cells = wulk::splitCommaList(o.required("cell"));
  std::string run = o.required("run");
  auto spec = wulk::Spec::load(o.get("spec", wulk::Spec::defaultPath()));
  auto kit = wulk::Kit::locate(spec, o.get("pdk-root"), o.get("pdk"));
  std::string models = o.has("models") ? o.get("models") : spec.string("model_set");
  auto items = wulk::splitCommaList(o.get("do", "leakage,nldm"));
  auto doing = [&](const std::string &w) { return std::find(items.begin(), items.end(), w) != items.end(); };
  for (const auto &w : items)
    if (w != "leakage" && w != "nldm" && w != "indep" && w != "unseen")
      throw wulk::Error("--do: unknown item '" + w + "' (leakage, nldm, indep, unseen)");
  if (doing("unseen") && !doing("nldm")) throw wulk::Error("--do unseen compares with nldm tables: give --do nldm,unseen");
  if (doing("indep") && !(doing("leakage") && doing("nldm")))
    throw wulk::Error("--do indep compares with leakage and nldm results: give --do leakage,nldm,indep");
  auto lib = wulk::liberty::readLibertyFile(kit.file(spec.string("kit.liberty")));
  auto header = ch::readKitHeader(lib, cells);
  std::string netlist_path = o.has("netlist") ? o.get("netlist") : kit.file(spec.string("kit.spice"));
  auto stats0 = wulk::spice::RunStats::current();

  for (const auto &cname : cells) {
    const auto &kc = header.cell(cname);
    std::string run_dir = run + "/" + cname + "_" + models;
    auto setup = ch::setupForCell(header, kc, kit, spec, models, run_dir);
    if (o.has("gmin")) setup.gmin_S = number("--gmin", o.get("gmin"));
    if (o.has("abstol")) setup.abstol_A = number("--abstol", o.get("abstol"));
    if (o.has("max-step")) setup.max_step_s = number("--max-step", o.get("max-step"));
    if (o.has("settle")) setup.settle_s = number("--settle", o.get("settle"));
    auto cell = ch::netlistForCell(kc, netlist_path);
    {
      // The models this cell's netlist uses, trimmed from the kit's section (as the main job does).
      wulk::spice::ModelDeckRequest deck;
      deck.lib_file = setup.model_lib;
      deck.section = setup.model_section;
      deck.netlists = {cell.extractTo(run_dir + "/" + cname + ".cell.spice")};
      deck.out_path = run_dir + "/models_" + setup.model_section + ".lib.spice";
      setup.model_lib = wulk::spice::ModelDeck::write(deck).path;
    }
    // The independent runs read their own setup from the kit Liberty; the simulator is this run's.
    ch::IndependentSetup indep;
    if (doing("indep")) {
      indep = ch::readIndependentSetup(wulk::liberty::Parser::parseFile(kit.file(spec.string("kit.liberty"))), cname);
      indep.sim = {setup.ngspice, setup.model_lib, setup.model_section, setup.spinit, setup.gmin_S, setup.abstol_A,
                   setup.tran_abstol_A};
      indep.run_dir = run_dir + "/independent";
    }
    const wulk::liberty::Cell *kit_cell = lib.findCell(cname);
    nlohmann::json j;
    j["cell"] = cname;
    j["models"] = models;
    j["model_lib"] = setup.model_lib;
    j["netlist"] = netlist_path;
    j["temperature_C"] = setup.temperature_C;
    j["gmin_S"] = setup.gmin_S;
    j["abstol_A"] = setup.abstol_A;
    std::cout << "cell " << cname << ", models " << models << " (" << setup.model_lib << " " << setup.model_section
              << "), netlist " << netlist_path << ", run folder " << run_dir << "\n";

    ch::LeakageResult lk;
    if (doing("leakage")) {
      lk = ch::characteriseLeakage(setup, cell);
      std::cout << "  leakage (gmin " << setup.gmin_S << " S, abstol " << setup.abstol_A << " A, " << setup.temperature_C
                << " degC), deck " << lk.control_path << "\n";
      for (const auto &s : lk.states) {
        double kit_nw = std::nan("");
        for (const auto &lp : kit_cell->leakage_powers)
          if (lp.when && ch::sameWhen(*lp.when, s.when, "cell " + cname)) kit_nw = lp.value * header.leakage_power_unit_W / 1e-9;
        std::cout << "    when \"" << s.when << "\": total " << fmt("%.6g", s.total_W * 1e9) << " nW (kit "
                  << fmt("%.6g", kit_nw) << " nW, " << fmt("%+.1f", 100.0 * (s.total_W * 1e9 - kit_nw) / kit_nw)
                  << " %); input source " << fmt("%.4g", s.input_power_W * 1e9) << " nW; KCL sum "
                  << fmt("%.3g", s.kcl_sum_A) << " A of largest " << fmt("%.3g", s.kcl_largest_A) << " A\n";
        nlohmann::json js;
        js["when"] = s.when;
        js["total_W"] = s.total_W;
        js["input_power_W"] = s.input_power_W;
        js["kcl_sum_A"] = s.kcl_sum_A;
        js["kcl_largest_A"] = s.kcl_largest_A;
        js["kit_nW"] = kit_nw;
        for (const auto &kv : s.pg_pin_current_A) {
          std::cout << "      " << kv.first << ": i " << fmt("%+.6e", kv.second) << " A, power "
                    << fmt("%+.6e", s.pg_pin_power_W.at(kv.first)) << " W\n";
          js["pg_pin_current_A"][kv.first] = kv.second;
          js["pg_pin_power_W"][kv.first] = s.pg_pin_power_W.at(kv.first);
        }
        for (const auto &kv : s.input_current_A) {
          std::cout << "      input " << kv.first << ": i " << fmt("%+.6e", kv.second) << " A\n";
          js["input_current_A"][kv.first] = kv.second;
        }
        j["leakage"].push_back(js);
      }
    }

    if (doing("nldm")) {
      for (const auto &arc : kc.arcs) {
        auto r = ch::characteriseNldm(setup, cell, arc.related_pin, arc.pin, arc.index_1_s, arc.index_2_F);
        std::cout << "  NLDM " << arc.related_pin << "->" << arc.pin << ": timing_sense " << r.timing_sense << " (kit "
                  << arc.timing_sense << "), deck " << r.sweep.control_path << "\n";
        const wulk::liberty::Timing *kt = nullptr;
        for (const auto &p : kit_cell->pins)
          for (const auto &t : p.timings)
            if (p.name == arc.pin && t.related_pin == arc.related_pin) kt = &t;
        nlohmann::json ja;
        ja["related_pin"] = arc.related_pin;
        ja["pin"] = arc.pin;
        ja["timing_sense"] = r.timing_sense;
        ja["index_1_s"] = r.index_1_s;
        ja["index_2_F"] = r.index_2_F;
        std::vector<double> all_err;
        for (const ch::NldmTable *t : {&r.cell_rise, &r.cell_fall, &r.rise_transition, &r.fall_transition}) {
          const auto &kt_tab = t->name == "cell_rise"         ? kt->cell_rise
                               : t->name == "cell_fall"       ? kt->cell_fall
                               : t->name == "rise_transition" ? kt->rise_transition
                                                              : kt->fall_transition;
          auto st = compare(t->values_s, *kt_tab, header.time_unit_s);
          std::size_t w = st.worst_index, n2 = r.index_2_F.size();
          std::cout << "    " << t->name << " (from input " << toString(t->input_edge.front()) << "): median "
                    << fmt("%.2f", st.median_pct) << " %, worst " << fmt("%.2f", st.worst_pct) << " % at ["
                    << w / n2 << "][" << w % n2 << "] (" << fmt("%.4g", t->values_s[w] * 1e12) << " ps vs kit "
                    << fmt("%.4g", kt_tab->values[w] * header.time_unit_s * 1e12) << " ps)\n";
          ja[t->name]["values_s"] = t->values_s;
          std::vector<std::string> edges;
          for (auto e : t->input_edge) edges.push_back(toString(e));
          ja[t->name]["input_edge"] = edges;
          ja[t->name]["median_pct"] = st.median_pct;
          ja[t->name]["worst_pct"] = st.worst_pct;
          for (std::size_t i = 0; i < t->values_s.size(); ++i)
            all_err.push_back(100.0 * std::fabs(t->values_s[i] - kt_tab->values[i] * header.time_unit_s) /
                              std::fabs(kt_tab->values[i] * header.time_unit_s));
        }
        std::sort(all_err.begin(), all_err.end());
        std::cout << "    all four tables: median " << fmt("%.2f", all_err[all_err.size() / 2]) << " %, worst "
                  << fmt("%.2f", all_err.back()) << " %\n";
        double swing = setup.logic_high_V - setup.logic_low_V;
        std::size_t n2 = r.index_2_F.size();
        std::cout << "    pin capacitance of " << arc.related_pin << " (fF) at each transition, smallest and largest load:\n";
        for (std::size_t i = 0; i < r.index_1_s.size(); ++i) {
          auto a = ch::pinCapFromSweep(r.sweep.points[i * n2], arc.related_pin, swing);
          auto b = ch::pinCapFromSweep(r.sweep.points[i * n2 + n2 - 1], arc.related_pin, swing);
          std::cout << "      " << fmt("%.4g", r.index_1_s[i] * 1e9) << " ns: rise " << fmt("%.4f", a.rise_F * 1e15)
                    << " / " << fmt("%.4f", b.rise_F * 1e15) << ", fall " << fmt("%.4f", a.fall_F * 1e15) << " / "
                    << fmt("%.4f", b.fall_F * 1e15) << "\n";
        }
        nlohmann::json jc;
        for (const auto &p : r.sweep.points) {
          auto c = ch::pinCapFromSweep(p, arc.related_pin, swing);
          jc.push_back({{"transition_s", c.transition_s}, {"load_F", c.load_F}, {"rise_F", c.rise_F}, {"fall_F", c.fall_F}});
        }
        ja["pin_cap"] = jc;
        const auto *kp = kit_cell->findPin(arc.related_pin);
        if (kp && kp->rise_capacitance && kp->fall_capacitance)
          std::cout << "      kit: rise " << fmt("%.4f", *kp->rise_capacitance * header.capacitive_load_unit_F * 1e15)
                    << " fF, fall " << fmt("%.4f", *kp->fall_capacitance * header.capacitive_load_unit_F * 1e15) << " fF\n";
        if (doing("unseen")) {
          // Direct runs at the geometric middle of every grid cell, against bilinear interpolation
          // of this run's own tables.
          std::size_t n1 = r.index_1_s.size();
          std::vector<ch::PointRequest> req;
          for (std::size_t i = 0; i + 1 < n1; ++i)
            for (std::size_t k = 0; k + 1 < n2; ++k)
              for (auto edge : {wulk::spice::Edge::rise, wulk::spice::Edge::fall})
                req.push_back({edge, std::sqrt(r.index_1_s[i] * r.index_1_s[i + 1]), std::sqrt(r.index_2_F[k] * r.index_2_F[k + 1])});
          auto pts = ch::runPoints(setup, cell, arc.related_pin, arc.pin, req, "unseen");
          auto table = [&](const ch::NldmTable &t) {
            wulk::liberty::Table lt;
            lt.index_1 = r.index_1_s;
            lt.index_2 = r.index_2_F;
            lt.values = t.values_s;
            return lt;
          };
          double worst_pct = 0, worst_ps = 0;
          std::string worst_what;
          for (const auto &p : pts) {
            bool out_rise = p.output_edge == wulk::spice::Edge::rise;
            for (int q = 0; q < 2; ++q) {
              const auto &t = q == 0 ? (out_rise ? r.cell_rise : r.cell_fall) : (out_rise ? r.rise_transition : r.fall_transition);
              double direct = q == 0 ? p.delay_s : p.transition_s;
              double interp = table(t).interpolate(p.request.transition_s, p.request.load_F);
              double pct = 100.0 * std::fabs(interp - direct) / std::fabs(direct), ps = 1e12 * std::fabs(interp - direct);
              ja["unseen"].push_back({{"table", t.name}, {"transition_s", p.request.transition_s}, {"load_F", p.request.load_F},
                                      {"direct_s", direct}, {"interpolated_s", interp}});
              if (pct > worst_pct) {
                worst_pct = pct;
                worst_ps = ps;
                worst_what = t.name + " at " + fmt("%.4g", p.request.transition_s * 1e9) + " ns, " +
                             fmt("%.4g", p.request.load_F * 1e12) + " pF: direct " + fmt("%.3f", direct * 1e12) +
                             " ps, interpolated " + fmt("%.3f", interp * 1e12) + " ps";
              }
            }
          }
          std::cout << "    unseen points (" << pts.size() << " direct runs, cell middles): worst " << fmt("%.2f", worst_pct)
                    << " % (" << fmt("%.3f", worst_ps) << " ps), " << worst_what << "\n";
        }
        if (doing("indep")) {
          // Independent path: one deck per point, ngspice's own meas; compared with the table entry.
          std::size_t n1 = r.index_1_s.size();
          std::vector<std::pair<std::size_t, std::size_t>> where{{0, 0}, {n1 / 2, n2 / 2}, {n1 - 1, n2 - 1}, {n1 - 1, 0}};
          for (auto [i, k] : where)
            for (auto edge : {wulk::spice::Edge::rise, wulk::spice::Edge::fall}) {
              auto ind = ch::independentTiming(indep, cell.path, arc.related_pin, edge, r.index_1_s[i], r.index_2_F[k]);
              bool out_rise = ind.output_edge == wulk::spice::Edge::rise;
              double d = (out_rise ? r.cell_rise : r.cell_fall).values_s[i * n2 + k];
              double t = (out_rise ? r.rise_transition : r.fall_transition).values_s[i * n2 + k];
              std::cout << "    independent [" << i << "][" << k << "] input " << toString(edge) << ": delay "
                        << fmt("%.4f", ind.delay_s * 1e12) << " ps (table " << fmt("%.4f", d * 1e12) << ", diff "
                        << fmt("%+.4f", (ind.delay_s - d) * 1e12) << " ps), transition "
                        << fmt("%.4f", ind.transition_s * 1e12) << " ps (table " << fmt("%.4f", t * 1e12) << ", diff "
                        << fmt("%+.4f", (ind.transition_s - t) * 1e12) << " ps)\n";
              ja["independent"].push_back({{"i", i}, {"k", k}, {"input_edge", toString(edge)}, {"delay_s", ind.delay_s},
                                           {"table_delay_s", d}, {"transition_s", ind.transition_s},
                                           {"table_transition_s", t}, {"deck", ind.deck_path}});
            }
          auto mid = ch::pinCapFromSweep(r.sweep.points[(n1 / 2) * n2 + n2 / 2], arc.related_pin, swing);
          for (auto edge : {wulk::spice::Edge::rise, wulk::spice::Edge::fall}) {
            auto pc = ch::independentPinCap(indep, cell.path, arc.related_pin, edge, r.index_1_s[n1 / 2], r.index_2_F[n2 / 2]);
            double mine = edge == wulk::spice::Edge::rise ? mid.rise_F : mid.fall_F;
            std::cout << "    independent pin capacitance, input " << toString(edge) << ": "
                      << fmt("%.5f", pc.capacitance_F * 1e15) << " fF (sweep " << fmt("%.5f", mine * 1e15) << " fF)\n";
          }
        }
        j["arcs"].push_back(ja);
      }
    }
    if (doing("indep")) {
      for (const auto &st : lk.states) {
        auto il = ch::independentLeakage(indep, cell.path, st.inputs);
        std::cout << "  independent leakage \"" << il.when << "\": total " << fmt("%.6g", il.total_W * 1e9)
                  << " nW (one-session deck " << fmt("%.6g", st.total_W * 1e9) << " nW, diff "
                  << fmt("%+.3g", (il.total_W - st.total_W) * 1e9) << " nW)\n";
      }
    }
    std::string out = run + "/char_" + cname + "_" + models + ".json";
    wulk::writeFile(out, j.dump(1));
    std::cout << "  results: " << out << "\n";
  }
  auto s1 = wulk::spice::RunStats::current();
  wulk::spice::RunStats d;
  d.runs = s1.runs - stats0.runs;
  d.failed = s1.failed - stats0.failed;
  d.cpu_s = s1.cpu_s - stats0.cpu_s;
  d.wall_s = s1.wall_s - stats0.wall_s;
  std::cout << d.str() << "\n";
  return 0;
}
