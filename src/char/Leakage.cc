#include "char/Leakage.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <sstream>
#include <thread>

#include <unistd.h>

#include "char/ArcSweep.h"
#include "char/BoolFunction.h"
#include "spice/DeckTemplate.h"
#include "spice/NgspiceRunner.h"
#include "spice/Waveforms.h"
#include "util/Error.h"
#include "util/Process.h"

namespace wulk::characterisation {

namespace {
std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

std::vector<std::string> tokens(const std::string &line) {
  std::istringstream in(line);
  std::vector<std::string> t;
  for (std::string w; in >> w;) t.push_back(w);
  return t;
}

// The net a node of an R+C extraction belongs to: "a_265_297.t0" and "VPWR.n0" are pieces of
// a_265_297 and VPWR (Magic's extresist writes a wire's nodes as <net>.t<k> and <net>.n<k>).
std::string netOf(const std::string &node) {
  auto dot = node.rfind('.');
  if (dot == std::string::npos || dot == 0 || dot + 2 >= node.size()) return node;
  char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(node[dot + 1])));
  if (kind != 't' && kind != 'n') return node;
  for (std::size_t k = dot + 2; k < node.size(); ++k)
    if (!std::isdigit(static_cast<unsigned char>(node[k]))) return node;
  return node.substr(0, dot);
}

std::string watts(double w) {
  char b[32];
  std::snprintf(b, sizeof b, "%.4g", w);
  return b;
}
}  // namespace

void checkStateTotal(const std::string &cell, const LeakageState &s, const std::optional<double> &floor_W,
                     const std::string &origin) {
  const std::string where = "in " + origin + ": leakage of " + cell + " when \"" + s.when + "\": ";
  if (floor_W && (!std::isfinite(*floor_W) || *floor_W < 0.0))
    throw Error(where + "the leakage floor " + watts(*floor_W) + " W is not a finite number >= 0");
  if (!std::isfinite(s.total_W)) throw Error(where + "the total is not a finite number");
  if (!floor_W) {
    if (s.total_W < 0.0)
      throw Error(where + "total " + watts(s.total_W) + " W is below zero and no leakage floor is set to judge it");
    return;
  }
  if (s.total_W < -*floor_W)
    throw Error(where + "total " + watts(s.total_W) + " W is below zero by more than the solver floor " +
                watts(*floor_W) + " W (limits.self_check_floor_power_W): a leakage power below zero is no measurement");
}

std::string shortNetResistors(const std::string &text, const std::string &origin, int &shorted) {
  shorted = 0;
  std::vector<std::string> lines;
  {
    std::istringstream in(text);
    for (std::string l; std::getline(in, l);) lines.push_back(l);
  }
  // Nodes are compared as ngspice does, without case.
  std::map<std::string, std::string> parent;
  std::function<std::string(const std::string &)> root = [&](const std::string &n) {
    auto it = parent.find(n);
    if (it == parent.end() || it->second == n) return n;
    return it->second = root(it->second);
  };
  std::vector<bool> drop(lines.size(), false);
  for (std::size_t i = 0; i < lines.size(); ++i) {
    auto t = tokens(lines[i]);
    if (t.empty() || (t[0][0] != 'R' && t[0][0] != 'r')) continue;
    if (t.size() < 3)
      throw Error("in " + origin + ", line " + std::to_string(i + 1) + ": resistor " + t[0] +
                  " has fewer than two nodes");
    std::string a = lower(t[1]), b = lower(t[2]);
    if (netOf(a) != netOf(b)) continue;
    drop[i] = true;
    ++shorted;
    parent.emplace(a, a);
    parent.emplace(b, b);
    std::string ra = root(a), rb = root(b);
    if (ra != rb) parent[rb] = ra;
  }
  // Each group of shorted nodes is named after its net when the net's own node is in the group
  // (a port keeps its name), else after its first node in name order.
  std::map<std::string, std::string> groupName;
  for (const auto &kv : parent) {
    std::string r = root(kv.first);
    auto it = groupName.find(r);
    if (netOf(kv.first) == kv.first) groupName[r] = kv.first;
    else if (it == groupName.end()) groupName[r] = kv.first;
  }
  std::map<std::string, std::string> rename;  // lower-case node -> node name as written
  std::map<std::string, std::string> written;
  for (const auto &l : lines)
    for (const auto &w : tokens(l)) written.emplace(lower(w), w);
  for (const auto &kv : parent) rename[kv.first] = written.at(groupName.at(root(kv.first)));
  std::string out;
  for (std::size_t i = 0; i < lines.size(); ++i) {
    if (drop[i]) continue;
    auto t = tokens(lines[i]);
    if (t.empty() || t[0][0] == '*' || t[0][0] == '.') {
      out += lines[i] + "\n";
      continue;
    }
    // Node names on element and continuation lines; the element's name and name=value parameters
    // are never node names.
    for (std::size_t k = t[0] == "+" ? 0 : 1; k < t.size(); ++k) {
      if (t[k].find('=') != std::string::npos) continue;
      auto it = rename.find(lower(t[k]));
      if (it != rename.end()) t[k] = it->second;
    }
    if ((t[0][0] == 'C' || t[0][0] == 'c') && t.size() >= 3 && lower(t[1]) == lower(t[2])) continue;
    std::string l;
    for (const auto &w : t) l += (l.empty() ? "" : " ") + w;
    out += l + "\n";
  }
  return out;
}

std::vector<std::map<std::string, int>> inputStates(const std::vector<std::string> &inputs) {
  std::vector<std::map<std::string, int>> out;
  std::size_t n = inputs.size();
  for (unsigned m = 0; m < (1u << n); ++m) {
    std::map<std::string, int> v;
    for (std::size_t k = 0; k < n; ++k) v[inputs[k]] = (m >> (n - 1 - k)) & 1;
    out.push_back(v);
  }
  return out;
}

LeakageResult characteriseLeakage(const CharSetup &setup, const CellNetlist &cell) {
  LeakageResult res;
  res.cell = cell.subckt;
  res.gmin_S = setup.gmin_S;
  res.abstol_A = setup.abstol_A;
  res.temperature_C = setup.temperature_C;
  spice::NgspiceRunner runner(setup.ngspice, setup.run_dir, setup.spinit);
  std::string full = cell.extractTo(runner.runDir() + "/" + cell.subckt + ".subckt.spice");
  // The operating point runs on the netlist with the wires inside each net shorted (see
  // shortNetResistors); written under a unique name and renamed, as extractTo does, since jobs may
  // share the run folder.
  int shorted = 0;
  std::string dc = shortNetResistors(readFile(full), full, shorted);
  std::string netlist = runner.runDir() + "/" + cell.subckt + ".leakage.subckt.spice";
  {
    std::ostringstream tmp;
    tmp << netlist << ".tmp" << getpid() << "_" << std::this_thread::get_id();
    writeFile(tmp.str(), dc);
    std::filesystem::rename(tmp.str(), netlist);
  }
  std::string label = "leakage_" + cell.subckt + "_states" + std::to_string(1u << cell.inputs.size()) + "_gmin" +
                      deckNumber(setup.gmin_S) + "_abstol" + deckNumber(setup.abstol_A);
  // States counted over the inputs in .subckt order; their when strings name the pins in the
  // function's order, as the kit's Liberty does ("!SLEEP&A" for "(!SLEEP&A)").
  auto states = inputStates(cell.inputs);
  const auto when_pins = whenPinOrder(cell.function, cell.inputs, "cell " + cell.subckt);
  auto copy_t = spice::DeckTemplate::named("leakage.copy.sp");
  std::string copies, vectors;
  auto src = [](const std::string &p, std::size_t k) { return lower("v_" + p + "_" + std::to_string(k)); };
  auto nd = [](const std::string &p, std::size_t k) { return lower("n_" + p + "_" + std::to_string(k)); };
  for (std::size_t k = 0; k < states.size(); ++k) {
    std::string sources, ports;
    for (const auto &p : cell.pg_pins) {
      auto it = setup.supply_V.find(p);
      if (it == setup.supply_V.end()) throw Error("leakage of " + cell.subckt + ": no supply voltage for pg_pin " + p);
      sources += src(p, k) + " " + nd(p, k) + " 0 " + deckNumber(it->second) + "\n";
      vectors += " i(" + src(p, k) + ")";
    }
    for (const auto &p : cell.inputs) {
      double v = states[k].at(p) ? setup.logic_high_V : setup.logic_low_V;
      sources += src(p, k) + " " + nd(p, k) + " 0 " + deckNumber(v) + "\n";
      vectors += " i(" + src(p, k) + ")";
    }
    for (const auto &p : cell.ports) ports += (ports.empty() ? "" : " ") + nd(p, k);
    copies += copy_t.fill({{"INDEX", std::to_string(k)},
                           {"WHEN", whenString(when_pins, states[k])},
                           {"SOURCES", sources},
                           {"PORTS", ports},
                           {"SUBCKT", cell.subckt}});
  }
  std::string cir = spice::DeckTemplate::named("leakage.cir.sp")
                        .fill({{"TITLE", label},
                               {"MODEL_LIB", setup.model_lib},
                               {"MODEL_SECTION", setup.model_section},
                               {"CELL_NETLIST", netlist},
                               {"CELL_NETLIST_FROM", full},
                               {"SHORTED_R", std::to_string(shorted)},
                               {"TEMP_C", deckNumber(setup.temperature_C)},
                               {"GMIN", deckNumber(setup.gmin_S)},
                               {"ABSTOL", deckNumber(setup.abstol_A)},
                               {"COPIES", copies}});
  std::string out = label + ".txt";
  std::string ctl = spice::DeckTemplate::named("leakage.control.sp")
                        .fill({{"TITLE", label}, {"CIRCUIT", label + ".cir"}, {"OUTFILE", out}, {"VECTORS", vectors}});
  res.circuit_path = runner.runDir() + "/" + label + ".cir";
  writeFile(res.circuit_path, cir);
  auto run = runner.run(label + ".sp", ctl, {out}, 2);
  res.control_path = run.deck_path;
  res.output_path = runner.runDir() + "/" + out;
  auto w = spice::Waveforms::readWrdata(res.output_path);
  if (w.rows() != 1) throw Error("in " + res.output_path + ": expected one row of op results, found " + std::to_string(w.rows()));
  for (std::size_t k = 0; k < states.size(); ++k) {
    LeakageState s;
    s.inputs = states[k];
    s.when = whenString(when_pins, states[k]);
    for (const auto &p : cell.pg_pins) {
      double i = w.column("i(" + src(p, k) + ")").front();
      double v = setup.supply_V.at(p);
      s.pg_pin_current_A[p] = i;
      s.pg_pin_power_W[p] = -v * i;
      s.total_W += -v * i;
      s.kcl_sum_A += i;
      s.kcl_largest_A = std::max(s.kcl_largest_A, std::fabs(i));
    }
    for (const auto &p : cell.inputs) {
      double i = w.column("i(" + src(p, k) + ")").front();
      double v = states[k].at(p) ? setup.logic_high_V : setup.logic_low_V;
      s.input_current_A[p] = i;
      s.input_power_W += -v * i;
      s.kcl_sum_A += i;
      s.kcl_largest_A = std::max(s.kcl_largest_A, std::fabs(i));
    }
    checkStateTotal(cell.subckt, s, setup.leakage_floor_W, res.output_path);
    res.states.push_back(s);
  }
  return res;
}

}  // namespace wulk::characterisation
