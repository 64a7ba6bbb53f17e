#include "sta/TimedPathSpecCheck.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <nlohmann/json.hpp>
#include <regex>
#include <sstream>

#include "sta/ChainDesign.h"
#include "util/Process.h"

namespace wulk::sta {

namespace {

std::string num(double v) {
  char b[64];
  std::snprintf(b, sizeof b, "%.9g", v);
  return b;
}

bool same(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

bool toNumber(const std::string &w, double &v) {
  try {
    std::size_t used = 0;
    v = std::stod(w, &used);
    return used == w.size() && std::isfinite(v);
  } catch (const std::exception &) {
    return false;
  }
}

std::vector<std::string> words(const std::string &line) {
  std::istringstream in(line);
  std::vector<std::string> w;
  std::string x;
  while (in >> x) w.push_back(x);
  return w;
}

// The SDC's set_case_analysis values, by port, and where each was set.
struct CaseValue {
  int value = 0;
  std::string where;
};

void checkSdc(const TimedPathSetup &e, const std::string &path, std::vector<std::string> &diffs,
              std::map<std::string, CaseValue> &cases) {
  std::string text = readFile(path);
  // Each command the SDC template writes, with the word holding its value and the spec's value.
  struct Expect {
    std::string key;
    std::size_t value_word;
    double value;
    int seen = 0;
  };
  const std::string k = e.key + ".";
  std::map<std::string, Expect> expect{
      {"create_clock", {k + "clock_period_ns", 4, e.clock_period_ns}},
      {"set_input_delay", {k + "input_delay_ns", 1, e.input_delay_ns}},
      {"set_output_delay", {k + "output_delay_ns", 1, e.output_delay_ns}},
      {"set_input_transition", {k + "input_transition_ns", 1, e.input_transition_ns}},
      {"set_load", {k + "output_load_pf", 1, e.output_load_pf}},
      {"set_timing_derate -early", {k + "derate", 2, e.derate}},
      {"set_timing_derate -late", {k + "derate", 2, e.derate}}};
  std::istringstream in(text);
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    auto w = words(line);
    if (w.empty() || w[0][0] == '#') continue;
    std::string cmd = w[0];
    if (cmd == "set_timing_derate" && w.size() > 1) cmd += " " + w[1];
    std::string where = "in " + path + ", line " + std::to_string(n) + ": ";
    if (cmd == "set_case_analysis") {
      // set_case_analysis VALUE [get_ports PORT]
      if (w.size() != 4 || (w[1] != "0" && w[1] != "1") || w[2] != "[get_ports" || w[3].size() < 2 ||
          w[3].back() != ']') {
        diffs.push_back(where + "set_case_analysis not read (expected 'set_case_analysis 0|1 [get_ports PORT]'): " +
                        line);
        continue;
      }
      std::string port = w[3].substr(0, w[3].size() - 1);
      if (cases.count(port))
        diffs.push_back(where + "set_case_analysis on port " + port + " again (first " + cases[port].where + ")");
      else
        cases[port] = {w[1] == "1" ? 1 : 0, "line " + std::to_string(n)};
      continue;
    }
    auto it = expect.find(cmd);
    if (it == expect.end()) {
      diffs.push_back(where + "command '" + cmd + "' is not one the specification sets");
      continue;
    }
    Expect &x = it->second;
    ++x.seen;
    double v = 0;
    if (cmd == "create_clock" && (w.size() < 5 || w[3] != "-period"))
      diffs.push_back(where + "create_clock without -period as 4th word");
    else if (x.value_word >= w.size() || !toNumber(w[x.value_word], v))
      diffs.push_back(where + "no number for " + x.key);
    else if (!same(v, x.value))
      diffs.push_back(where + x.key + ": file " + num(v) + ", specification " + num(x.value));
  }
  for (const auto &[cmd, x] : expect)
    if (x.seen != 1)
      diffs.push_back("in " + path + ": '" + cmd + "' appears " + std::to_string(x.seen) + " times, expected once");
}

void checkSpef(const TimedPathSetup &e, const std::string &path, std::vector<std::string> &diffs) {
  std::string text = readFile(path);
  std::map<std::string, std::string> units;
  struct Net {
    double cap = 0, res = 0, total = 0;
    int res_count = 0;
  };
  std::vector<std::pair<std::string, Net>> nets;
  std::string section;
  std::istringstream in(text);
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    auto w = words(line);
    if (w.empty()) continue;
    std::string where = "in " + path + ", line " + std::to_string(n) + ": ";
    if (w[0] == "*T_UNIT" || w[0] == "*C_UNIT" || w[0] == "*R_UNIT") {
      units[w[0]] = w.size() == 3 ? w[1] + " " + w[2] : line;
    } else if (w[0] == "*D_NET") {
      Net net;
      if (w.size() != 3 || !toNumber(w[2], net.total)) diffs.push_back(where + "*D_NET line not read");
      nets.push_back({w.size() > 1 ? w[1] : "?", net});
      section = "";
    } else if (w[0] == "*CAP" || w[0] == "*RES" || w[0] == "*CONN" || w[0] == "*END") {
      section = w[0];
    } else if (w[0][0] != '*' && !nets.empty() && (section == "*CAP" || section == "*RES")) {
      double v = 0;
      std::size_t want = section == "*CAP" ? 3 : 4;
      if (w.size() != want || !toNumber(w.back(), v)) {
        diffs.push_back(where + section + " line not read: " + line);
        continue;
      }
      Net &net = nets.back().second;
      if (section == "*CAP") net.cap += v;
      else net.res += v, ++net.res_count;
    }
  }
  const std::map<std::string, std::string> want_units{{"*T_UNIT", "1 NS"}, {"*C_UNIT", "1 PF"}, {"*R_UNIT", "1 OHM"}};
  for (const auto &[u, v] : want_units)
    if (!units.count(u) || units[u] != v)
      diffs.push_back("in " + path + ": " + u + " is '" + (units.count(u) ? units[u] : "missing") + "', expected '" +
                      v + "'");
  if (nets.size() + 1 != e.cells.size())
    diffs.push_back("in " + path + ": " + std::to_string(nets.size()) + " nets, the specification's chain has " +
                    std::to_string(e.cells.size() - 1) + " nets between stages");
  for (const auto &[name, net] : nets) {
    std::string where = "in " + path + ", net " + name + ": ";
    if (!same(net.cap, e.wire_cap_pf))
      diffs.push_back(where + "total *CAP " + num(net.cap) + " pF, specification " + e.key + ".wire_cap_pf " +
                      num(e.wire_cap_pf));
    if (!same(net.total, net.cap))
      diffs.push_back(where + "*D_NET total " + num(net.total) + " differs from the sum of *CAP " + num(net.cap));
    if (!same(net.res, e.wire_res_ohm))
      diffs.push_back(where + "total *RES " + num(net.res) + " ohm, specification " + e.key + ".wire_res_ohm " +
                      num(e.wire_res_ohm));
    if (net.res_count != e.wire_segments)
      diffs.push_back(where + std::to_string(net.res_count) + " resistors, specification " + e.key + ".wire_segments " +
                      std::to_string(e.wire_segments));
  }
}

// One instance of chain.v: its cell and its connections (pin -> net or port), with its line.
struct Instance {
  std::string name, cell;
  std::map<std::string, std::string> pins;
  int line = 0;
};

void checkVerilog(const TimedPathSetup &e, const std::string &path, const std::map<std::string, CaseValue> &cases,
                  const std::string &sdc_path, std::vector<std::string> &diffs) {
  const std::regex instance(R"(^\s*(\S+)\s+(u[0-9]+)\s*\((.*)\);\s*$)");
  const std::regex connection(R"(\.([^\s(]+)\s*\(\s*([^\s)]*)\s*\))");
  const std::regex input(R"(^\s*input\s+([^\s;]+)\s*;)");
  std::istringstream in(readFile(path));
  std::string line;
  std::vector<Instance> insts;
  std::vector<std::string> inputs;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    std::smatch m;
    if (std::regex_search(line, m, input)) {
      inputs.push_back(m[1].str());
    } else if (std::regex_search(line, m, instance)) {
      Instance i{m[2].str(), m[1].str(), {}, n};
      std::string conns = m[3].str();
      for (auto it = std::sregex_iterator(conns.begin(), conns.end(), connection); it != std::sregex_iterator(); ++it)
        i.pins[(*it)[1].str()] = (*it)[2].str();
      insts.push_back(i);
    }
  }
  std::vector<std::string> cells;
  for (const auto &i : insts) cells.push_back(i.cell);
  if (cells != e.cells) {
    std::string got, want;
    for (const auto &c : cells) got += " " + c;
    for (const auto &c : e.cells) want += " " + c;
    diffs.push_back("in " + path + ": stages" + got + "; specification " + e.key + ".cells" + want);
    return;
  }
  // Side inputs: instance pins on an input port other than the path's own; each must be held by a
  // set_case_analysis at the specification's value, and every such value must hold a side input.
  std::map<std::string, bool> port_used;
  for (const auto &p : inputs)
    if (p != ChainDesign::kInPort) port_used[p] = false;
  for (std::size_t k = 0; k < insts.size(); ++k) {
    const Instance &i = insts[k];
    const std::string where = "in " + path + ", line " + std::to_string(i.line) + ", stage " + std::to_string(k + 1) +
                              " (" + i.name + "): ";
    const std::string in_net = k == 0 ? std::string(ChainDesign::kInPort) : "n" + std::to_string(k);
    if (!e.pins.empty()) {
      auto p = i.pins.find(e.pins[k]);
      if (p == i.pins.end() || p->second != in_net)
        diffs.push_back(where + "the path does not enter through pin " + e.pins[k] + " (specification " + e.key +
                        ".pins), net " + (p == i.pins.end() ? std::string("(none)") : p->second) + ", expected " + in_net);
    }
    std::map<std::string, int> held;
    for (const auto &[pin, net] : i.pins) {
      if (!port_used.count(net)) continue;
      port_used[net] = true;
      auto c = cases.find(net);
      if (c == cases.end()) {
        diffs.push_back(where + "side input " + pin + " on port " + net + " has no set_case_analysis in " + sdc_path);
        continue;
      }
      held[pin] = c->second.value;
    }
    const auto &want = e.case_analysis.at(k);
    for (const auto &[pin, v] : held) {
      auto w = want.find(pin);
      if (w == want.end())
        diffs.push_back(where + "side input " + pin + " held at " + std::to_string(v) + ", specification " + e.key +
                        ".case_analysis names no value for it");
      else if (w->second != v)
        diffs.push_back(where + "side input " + pin + " held at " + std::to_string(v) + " (" + sdc_path +
                        "), specification " + e.key + ".case_analysis " + std::to_string(w->second));
    }
    for (const auto &[pin, v] : want)
      if (!held.count(pin))
        diffs.push_back(where + "pin " + pin + " is not a side input held by set_case_analysis; specification " + e.key +
                        ".case_analysis " + std::to_string(v));
  }
  for (const auto &[port, used] : port_used)
    if (!used) diffs.push_back("in " + path + ": input port " + port + " drives no stage pin");
  for (const auto &[port, c] : cases)
    if (!port_used.count(port))
      diffs.push_back("in " + sdc_path + ", " + c.where + ": set_case_analysis on " + port +
                      ", which is no side-input port of " + path);
}

}  // namespace

std::vector<std::string> TimedPathSpecCheck::differences(const TimedPathSetup &e, const std::string &run_dir) {
  std::vector<std::string> diffs;
  const std::string sdc = run_dir + "/chain.sdc", spef = run_dir + "/chain.spef", v = run_dir + "/chain.v",
                    used = run_dir + "/timed_path_used.json";
  for (const auto &f : {sdc, spef, v, used})
    if (!std::filesystem::is_regular_file(f)) diffs.push_back("file missing: " + f);
  if (!diffs.empty()) return diffs;
  std::map<std::string, CaseValue> cases;
  checkSdc(e, sdc, diffs, cases);
  checkSpef(e, spef, diffs);
  checkVerilog(e, v, cases, sdc, diffs);
  nlohmann::json j;
  try {
    j = nlohmann::json::parse(readFile(used));
  } catch (const nlohmann::json::parse_error &err) {
    diffs.push_back("in " + used + ": not JSON: " + err.what());
    return diffs;
  }
  if (!j.contains("path") || !j["path"].is_string())
    diffs.push_back("in " + used + ": no string path");
  else if (j["path"].get<std::string>() != e.key)
    diffs.push_back("in " + used + ": path " + j["path"].get<std::string>() + ", specification key " + e.key);
  if (!j.contains("limit_pct") || !j["limit_pct"].is_number())
    diffs.push_back("in " + used + ": no number limit_pct");
  else if (!same(j["limit_pct"].get<double>(), e.limit_pct))
    diffs.push_back("in " + used + ": limit_pct " + num(j["limit_pct"].get<double>()) +
                    ", specification limits.timed_path_pct " + num(e.limit_pct));
  return diffs;
}

}  // namespace wulk::sta
