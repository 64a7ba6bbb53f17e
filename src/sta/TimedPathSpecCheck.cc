#include "sta/TimedPathSpecCheck.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <nlohmann/json.hpp>
#include <regex>
#include <sstream>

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

void checkSdc(const TimedPathSetup &e, const std::string &path, std::vector<std::string> &diffs) {
  std::string text = readFile(path);
  // Each command the SDC template writes, with the word holding its value and the spec's value.
  struct Expect {
    std::string key;
    std::size_t value_word;
    double value;
    int seen = 0;
  };
  std::map<std::string, Expect> expect{
      {"create_clock", {"timed_path.clock_period_ns", 4, e.clock_period_ns}},
      {"set_input_delay", {"timed_path.input_delay_ns", 1, e.input_delay_ns}},
      {"set_output_delay", {"timed_path.output_delay_ns", 1, e.output_delay_ns}},
      {"set_input_transition", {"timed_path.input_transition_ns", 1, e.input_transition_ns}},
      {"set_load", {"timed_path.output_load_pf", 1, e.output_load_pf}},
      {"set_timing_derate -early", {"timed_path.derate", 2, e.derate}},
      {"set_timing_derate -late", {"timed_path.derate", 2, e.derate}}};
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
      diffs.push_back(where + "total *CAP " + num(net.cap) + " pF, specification timed_path.wire_cap_pf " +
                      num(e.wire_cap_pf));
    if (!same(net.total, net.cap))
      diffs.push_back(where + "*D_NET total " + num(net.total) + " differs from the sum of *CAP " + num(net.cap));
    if (!same(net.res, e.wire_res_ohm))
      diffs.push_back(where + "total *RES " + num(net.res) + " ohm, specification timed_path.wire_res_ohm " +
                      num(e.wire_res_ohm));
    if (net.res_count != e.wire_segments)
      diffs.push_back(where + std::to_string(net.res_count) + " resistors, specification timed_path.wire_segments " +
                      std::to_string(e.wire_segments));
  }
}

void checkVerilog(const TimedPathSetup &e, const std::string &path, std::vector<std::string> &diffs) {
  std::regex instance(R"(^\s*(\S+)\s+(u[0-9]+)\s*\()");
  std::istringstream in(readFile(path));
  std::string line;
  std::vector<std::string> cells;
  while (std::getline(in, line)) {
    std::smatch m;
    if (std::regex_search(line, m, instance)) cells.push_back(m[1].str());
  }
  if (cells != e.cells) {
    std::string got, want;
    for (const auto &c : cells) got += " " + c;
    for (const auto &c : e.cells) want += " " + c;
    diffs.push_back("in " + path + ": stages" + got + "; specification timed_path.cells" + want);
  }
}

}  // namespace

std::vector<std::string> TimedPathSpecCheck::differences(const TimedPathSetup &e, const std::string &run_dir) {
  std::vector<std::string> diffs;
  const std::string sdc = run_dir + "/chain.sdc", spef = run_dir + "/chain.spef", v = run_dir + "/chain.v",
                    used = run_dir + "/timed_path_used.json";
  for (const auto &f : {sdc, spef, v, used})
    if (!std::filesystem::is_regular_file(f)) diffs.push_back("file missing: " + f);
  if (!diffs.empty()) return diffs;
  checkSdc(e, sdc, diffs);
  checkSpef(e, spef, diffs);
  checkVerilog(e, v, diffs);
  nlohmann::json j;
  try {
    j = nlohmann::json::parse(readFile(used));
  } catch (const nlohmann::json::parse_error &err) {
    diffs.push_back("in " + used + ": not JSON: " + err.what());
    return diffs;
  }
  if (!j.contains("limit_pct") || !j["limit_pct"].is_number())
    diffs.push_back("in " + used + ": no number limit_pct");
  else if (!same(j["limit_pct"].get<double>(), e.limit_pct))
    diffs.push_back("in " + used + ": limit_pct " + num(j["limit_pct"].get<double>()) +
                    ", specification limits.timed_path_pct " + num(e.limit_pct));
  return diffs;
}

}  // namespace wulk::sta
