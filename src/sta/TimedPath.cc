#include "sta/TimedPath.h"

#include <cstdio>
#include <filesystem>
#include <map>
#include <nlohmann/json.hpp>

#include "check/Spec.h"
#include "liberty/LibertyIO.h"
#include "spice/Measure.h"
#include "spice/ModelDeck.h"
#include "spice/NgspiceRunner.h"
#include "spice/PrintedValues.h"
#include "sta/ChainDesign.h"
#include "sta/ChainSpiceDeck.h"
#include "sta/StaPathReport.h"
#include "sta/StaReadCheck.h"
#include "sta/StaRun.h"
#include "sta/TimedPathSetup.h"
#include "sta/TimedPathSpecCheck.h"
#include "sta/TimedPathVerdict.h"
#include "util/Error.h"
#include "util/Kit.h"
#include "util/Process.h"

namespace wulk::sta {

TimedPathResult TimedPath::run(const TimedPathOptions &opt) {
  TimedPathResult r;
  std::filesystem::create_directories(opt.run_dir);
  r.run_dir = std::filesystem::absolute(opt.run_dir).string();
  const std::string dir = r.run_dir;
  if (opt.netlist_kind != "plain" && opt.netlist_kind != "extracted")
    throw Error("timed path: --netlist-kind must be plain or extracted, not '" + opt.netlist_kind + "'");
  std::vector<std::string> extracted = opt.extracted_netlists;
  if (!opt.extracted_netlist.empty()) extracted.insert(extracted.begin(), opt.extracted_netlist);
  if (opt.netlist_kind == "extracted" && extracted.empty())
    throw Error("timed path: --netlist-kind extracted needs the extracted netlist (--extracted FILE)");
  if (opt.netlist_kind == "plain" && !extracted.empty())
    throw Error("timed path: extracted netlists given with --netlist-kind plain");

  Spec spec = Spec::load(opt.spec);
  Spec keys = opt.timed_path_keys.empty() ? spec : Spec::load(opt.timed_path_keys);
  TimedPathSetup setup = TimedPathSetup::fromSpec(keys, spec, opt.path_key);
  if (!opt.cells.empty()) {
    if (opt.cells.size() != setup.cells.size())
      throw Error("timed path " + opt.path_key + ": a chain of " + std::to_string(opt.cells.size()) +
                  " stages given, the specification's has " + std::to_string(setup.cells.size()));
    setup.cells = opt.cells;
  }
  r.path_key = setup.key;
  r.cells = setup.cells;
  liberty::Library lib = liberty::readLibertyFile(opt.liberty);
  ChainDesign design = ChainDesign::build(setup, lib);
  nlohmann::json side = nlohmann::json::array();
  for (const auto &st : design.stages())
    for (const auto &t : st.ties) {
      r.side_inputs.push_back(st.instance + "/" + t.pin + " = " + std::to_string(t.value));
      side.push_back({{"instance", st.instance}, {"cell", st.cell}, {"pin", t.pin}, {"value", t.value},
                      {"port", t.port}});
    }

  writeFile(dir + "/chain.v", design.verilog());
  writeFile(dir + "/chain.spef", design.spef());
  writeFile(dir + "/chain.sdc", design.sdc());
  nlohmann::json used = {{"path", setup.key},
                         {"spec", std::filesystem::absolute(opt.spec).string()},
                         {"timed_path_keys", std::filesystem::absolute(keys.path()).string()},
                         {"liberty", std::filesystem::absolute(opt.liberty).string()},
                         {"netlist_kind", opt.netlist_kind},
                         {"cells", setup.cells},
                         {"side_inputs", side},
                         {"chain_source", opt.chain_source.empty() ? "the specification's " + setup.key + ".cells"
                                                                   : opt.chain_source},
                         {"extracted_netlists", extracted},
                         {"limit_pct", setup.limit_pct},
                         {"sdc", dir + "/chain.sdc"},
                         {"spef", dir + "/chain.spef"},
                         {"verilog", dir + "/chain.v"}};
  writeFile(dir + "/timed_path_used.json", used.dump(2) + "\n");

  // OpenSTA: the path for each input edge, and the SDF it writes.
  std::string liberty_abs = std::filesystem::absolute(opt.liberty).string();
  auto sta = StaRun::run(dir, "timed_path", StaRun::sourcePath("tcl/sta/timed_path.tcl"),
                         {{"wulk_liberty", StaRun::tclWord(liberty_abs)},
                          {"wulk_verilog", StaRun::tclWord(dir + "/chain.v")},
                          {"wulk_top", StaRun::tclWord(ChainDesign::kTop)},
                          {"wulk_sdc", StaRun::tclWord(dir + "/chain.sdc")},
                          {"wulk_spef", StaRun::tclWord(dir + "/chain.spef")},
                          {"wulk_out", StaRun::tclWord(dir)},
                          {"wulk_in_port", StaRun::tclWord(ChainDesign::kInPort)},
                          {"wulk_out_port", StaRun::tclWord(ChainDesign::kOutPort)}});
  r.sta_log = StaLogVerdict::judge("sta", sta.how, sta.out, sta.err, "WULK_TIMED_PATH_END", true);
  if (!r.sta_log.pass) {
    r.reason = "OpenSTA run of timed path " + setup.key + " failed: " + r.sta_log.reason + " (log " + dir + "/timed_path.out)";
    return r;
  }
  StaReadInputs back;
  back.liberty = {liberty_abs};
  back.verilog = dir + "/chain.v";
  back.top = ChainDesign::kTop;
  back.spef = dir + "/chain.spef";
  back.sdf = dir + "/chain.sdf";
  r.read_back = StaReadCheck::run(back, dir + "/read_back");
  if (!r.read_back.pass) {
    r.reason = "gate a on the Verilog, SPEF and SDF of timed path " + setup.key + " failed: " + r.read_back.reason;
    return r;
  }

  // ngspice: the same chain at transistor level.
  Kit kit = Kit::locate(spec);
  std::string model_set = spec.string("model_set");
  ChainSpiceInputs si;
  si.model_lib = kit.file(spec.string("kit.models." + model_set));
  si.model_section = spec.string("corner.model_section");
  si.temp_c = spec.number("corner.temperature_C");
  si.gmin_s = spec.number("ngspice.gmin_S");
  si.netlist_kind = opt.netlist_kind;
  if (opt.netlist_kind == "plain") si.cell_netlists = {kit.file(spec.string("kit.spice"))};
  for (const auto &f : extracted) {
    if (!std::filesystem::is_regular_file(f)) throw Error("timed path: extracted netlist missing: " + f);
    si.cell_netlists.push_back(std::filesystem::absolute(f).string());
  }
  std::string spice_dir = dir + "/spice";
  // The models the chain's netlists use, trimmed from the kit's section (see spice::ModelDeck).
  {
    spice::ModelDeckRequest mr;
    mr.lib_file = si.model_lib;
    mr.section = si.model_section;
    mr.netlists = si.cell_netlists;
    mr.out_path = spice_dir + "/models_" + si.model_section + ".lib.spice";
    si.model_lib = spice::ModelDeck::write(mr).path;
  }
  spice::NgspiceRunner runner("ngspice", spice_dir, kit.file(spec.string("kit.spinit." + model_set)));
  auto deck = ChainSpiceDeck::build(design, lib, si, spice_dir + "/chain.cir.sp", "chain_meas.txt");
  writeFile(spice_dir + "/chain.cir.sp", deck.circuit);
  auto run = runner.run("chain.control.sp", deck.control, {"chain_meas.txt"});
  // Arrivals measured by ngspice's `meas` in the deck; the deck has checked that every node settled.
  const std::string meas_path = spice_dir + "/chain_meas.txt";
  auto meas = spice::readPrinted(meas_path);

  for (std::string edge : {"rise", "fall"}) {
    auto rep = StaPathReport::parse(readFile(dir + "/" + edge + ".json"), dir + "/" + edge + ".json");
    if (rep.startpoint != ChainDesign::kInPort || rep.endpoint != ChainDesign::kOutPort)
      throw Error("in " + dir + "/" + edge + ".json: the path runs from " + rep.startpoint + " to " +
                  rep.endpoint + ", not from in to out");
    // The path OpenSTA timed must be the chain's path pins in order, each stage entered through its
    // path pin (a side input held at its controlling value leaves OpenSTA no path at all, which
    // StaPathReport refuses; an untied side input is check 6's).
    std::vector<std::string> pins;
    for (const auto &p : rep.points) pins.push_back(p.pin);
    if (pins != design.pathPins()) {
      std::string got, want;
      for (const auto &p : pins) got += " " + p;
      for (const auto &p : design.pathPins()) want += " " + p;
      throw Error("in " + dir + "/" + edge + ".json: the path runs through" + got + ", not through the chain's pins" +
                  want);
    }
    double t0 = rep.arrivalAt(ChainDesign::kInPort);
    TimedPathEdge e;
    e.input_edge = edge;
    for (const auto &p : rep.points) {
      if (p.pin == ChainDesign::kInPort) continue;
      auto node = deck.pin_node.find(p.pin);
      if (node == deck.pin_node.end())
        throw Error("in " + dir + "/" + edge + ".json: pin " + p.pin + " is not a pin of the chain");
      // The first stage's input pin is the input port's node: its arrival is the reference.
      if (node->second == deck.in_node) continue;
      auto a = meas.find(ChainSpiceDeck::arrivalName(edge, node->second));
      if (a == meas.end())
        throw Error("in " + meas_path + ": no arrival of node " + node->second + " (" + p.pin + ") for the input " +
                    edge + " (deck " + run.deck_path + ")");
      e.points.push_back({p.pin, (p.arrival_s - t0) * 1e9, a->second * 1e9});
    }
    if (e.points.empty() || e.points.back().pin != ChainDesign::kOutPort)
      throw Error("in " + dir + "/" + edge + ".json: the path does not end at port out");
    double path_ns = (rep.data_arrival_s - t0) * 1e9;
    if (std::abs(path_ns - e.points.back().sta_ns) > 1e-6)
      throw Error("in " + dir + "/" + edge + ".json: data_arrival_time differs from the arrival at out");
    r.edges.push_back(e);
  }
  r.gate = TimedPathVerdict::judge(r.edges, setup.limit_pct, setup.key);
  // Check 6 on the files this run used: SDC, SPEF, netlist and limit against the specification.
  r.spec_differences = TimedPathSpecCheck::differences(setup, dir);
  r.pass = r.gate.pass && r.spec_differences.empty();
  nlohmann::json result = {{"path", setup.key},
                           {"pass", r.pass},
                           {"limit_pct", setup.limit_pct},
                           {"cells", setup.cells},
                           {"side_inputs", side},
                           {"gate", r.gate.lines},
                           {"spec_differences", r.spec_differences},
                           {"edges", nlohmann::json::array()}};
  for (const auto &e : r.edges) {
    nlohmann::json points = nlohmann::json::array();
    for (const auto &p : e.points) points.push_back({{"pin", p.pin}, {"sta_ns", p.sta_ns}, {"spice_ns", p.spice_ns}});
    result["edges"].push_back({{"input_edge", e.input_edge}, {"sta_ns", e.sta_ns()}, {"spice_ns", e.spice_ns()},
                               {"points", points}});
  }
  writeFile(dir + "/timed_path_result.json", result.dump(2) + "\n");
  // The same arrivals as a table, one line per pin, for tools that read text.
  std::string tsv = "input_edge\tpin\tsta_ns\tspice_ns\n";
  for (const auto &e : r.edges)
    for (const auto &p : e.points) {
      char b[96];
      std::snprintf(b, sizeof b, "\t%.9g\t%.9g\n", p.sta_ns, p.spice_ns);
      tsv += e.input_edge + "\t" + p.pin + b;
    }
  writeFile(dir + "/timed_path_result.tsv", tsv);
  return r;
}

}  // namespace wulk::sta
