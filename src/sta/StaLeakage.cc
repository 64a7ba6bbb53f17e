#include "sta/StaLeakage.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>

#include "liberty/LibertyIO.h"
#include "sta/StaLogVerdict.h"
#include "sta/StaRun.h"
#include "util/Error.h"
#include "util/Process.h"

namespace wulk::sta {

namespace {

std::string trim(const std::string &s) {
  auto b = s.find_first_not_of(" \t");
  if (b == std::string::npos) return "";
  auto e = s.find_last_not_of(" \t");
  return s.substr(b, e - b + 1);
}

}  // namespace

std::vector<std::pair<std::string, int>> StaLeakage::parseState(const std::string &text) {
  std::vector<std::pair<std::string, int>> out;
  std::set<std::string> seen;
  std::stringstream ss(text);
  std::string item;
  while (std::getline(ss, item, ',')) {
    item = trim(item);
    auto eq = item.find('=');
    if (eq == std::string::npos)
      throw Error("state '" + text + "': item '" + item + "' is not PIN=0 or PIN=1");
    std::string pin = trim(item.substr(0, eq)), value = trim(item.substr(eq + 1));
    if (pin.empty() || (value != "0" && value != "1"))
      throw Error("state '" + text + "': item '" + item + "' is not PIN=0 or PIN=1");
    if (!seen.insert(pin).second) throw Error("state '" + text + "': pin " + pin + " is given twice");
    out.push_back({pin, value == "1" ? 1 : 0});
  }
  if (out.empty()) throw Error("state '" + text + "' holds no PIN=value item");
  return out;
}

double StaLeakage::parseReport(const std::string &text, const std::string &origin) {
  nlohmann::json j;
  try {
    j = nlohmann::json::parse(text);
  } catch (const nlohmann::json::parse_error &e) {
    throw Error("in " + origin + ": the power report is not JSON: " + e.what());
  }
  if (!j.is_array() || j.size() != 1 || !j[0].is_object())
    throw Error("in " + origin + ": the power report does not hold exactly one instance");
  const auto &inst = j[0];
  if (!inst.contains("name") || inst["name"] != "u1")
    throw Error("in " + origin + ": the power report's instance is not u1");
  if (!inst.contains("leakage") || !inst["leakage"].is_number())
    throw Error("in " + origin + ": the power report of u1 has no number \"leakage\"");
  double w = inst["leakage"].get<double>();
  if (!std::isfinite(w)) throw Error("in " + origin + ": the leakage of u1 is not finite");
  return w;
}

bool StaLeakage::within(double sta_w, double expect_w, double tol_pct, double &err_pct) {
  if (!std::isfinite(sta_w) || !std::isfinite(expect_w) || !std::isfinite(tol_pct) || expect_w <= 0.0 || tol_pct < 0.0)
    throw Error("leakage comparison needs finite numbers, an expected value > 0 and a tolerance >= 0");
  err_pct = 100.0 * (sta_w - expect_w) / expect_w;
  return std::fabs(err_pct) <= tol_pct;
}

StaLeakage::Verdict StaLeakage::judge(double sta_w, double ours_w, double rel, double floor_w) {
  if (!std::isfinite(sta_w) || !std::isfinite(ours_w) || !std::isfinite(rel) || !std::isfinite(floor_w) || rel < 0.0 ||
      floor_w < 0.0)
    throw Error("OpenSTA leakage comparison needs finite numbers, a tolerance >= 0 and a floor >= 0");
  Verdict v;
  v.err_pct = 100.0 * (sta_w - ours_w) / ours_w;
  auto watts = [](double w) {
    char b[32];
    std::snprintf(b, sizeof b, "%.6e", w);
    return std::string(b);
  };
  auto general = [](double x) {
    char b[32];
    std::snprintf(b, sizeof b, "%g", x);
    return std::string(b);
  };
  const std::string floor_text = general(floor_w);
  if (ours_w < -floor_w)
    v.reason = "Wulk's total " + watts(ours_w) + " W is below zero by more than the floor " + floor_text + " W";
  else if (sta_w < -floor_w)
    v.reason = "OpenSTA's leakage " + watts(sta_w) + " W is below zero by more than the floor " + floor_text + " W";
  else if (!(std::fabs(sta_w - ours_w) <= rel * std::fabs(ours_w)))
    v.reason = "differs by more than the relative tolerance " + general(rel);
  v.pass = v.reason.empty();
  return v;
}

double StaLeakage::run(const StaLeakageQuery &q) {
  liberty::Library lib = liberty::readLibertyFile(q.liberty);
  const liberty::Cell *cell = lib.findCell(q.cell);
  if (!cell) throw Error("in " + q.liberty + ": library " + lib.name + " has no cell " + q.cell);
  std::map<std::string, int> state(q.state.begin(), q.state.end());
  std::vector<std::string> inputs, outputs;
  for (const auto &p : cell->pins) {
    if (p.direction == "input") inputs.push_back(p.name);
    else if (p.direction == "output") outputs.push_back(p.name);
  }
  // Every input is held: OpenSTA 3.1.0 weighs leakage groups of a pg pin with no matching `when`
  // by signal duty (0.5 for an input without activity), which would mix states.
  for (const auto &[pin, v] : state)
    if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
      throw Error("state of cell " + q.cell + ": " + pin + " is not an input pin of the cell");
  for (const auto &pin : inputs)
    if (!state.count(pin)) throw Error("state of cell " + q.cell + ": input pin " + pin + " is not given");

  std::filesystem::create_directories(q.run_dir);
  std::string dir = std::filesystem::absolute(q.run_dir).string();
  std::string v = "// One instance of " + q.cell + " for OpenSTA's leakage report, written by wulk.\n";
  v += "module leak_top (";
  std::string sep;
  for (const auto &p : inputs) v += sep + p, sep = ", ";
  for (const auto &p : outputs) v += sep + p, sep = ", ";
  v += ");\n";
  for (const auto &p : inputs) v += "  input " + p + ";\n";
  for (const auto &p : outputs) v += "  output " + p + ";\n";
  v += "  " + q.cell + " u1 (";
  sep = "";
  for (const auto &p : inputs) v += sep + "." + p + "(" + p + ")", sep = ", ";
  for (const auto &p : outputs) v += sep + "." + p + "(" + p + ")", sep = ", ";
  v += ");\nendmodule\n";
  writeFile(dir + "/leak_top.v", v);

  std::string pairs;
  for (const auto &[pin, val] : q.state)
    pairs += (pairs.empty() ? "" : " ") + std::string("[list ") + StaRun::tclWord(pin) + " " +
             std::to_string(val) + "]";
  std::string out = dir + "/leakage.json";
  std::filesystem::remove(out);
  auto r = StaRun::run(dir, "report_leakage", StaRun::sourcePath("tcl/sta/report_leakage.tcl"),
                       {{"wulk_liberty", StaRun::tclWord(std::filesystem::absolute(q.liberty).string())},
                        {"wulk_verilog", StaRun::tclWord(dir + "/leak_top.v")},
                        {"wulk_top", StaRun::tclWord("leak_top")},
                        {"wulk_state", "[list " + pairs + "]"},
                        {"wulk_out", StaRun::tclWord(out)}});
  LogVerdict verdict = StaLogVerdict::judge("sta", r.how, r.out, r.err, "WULK_LEAKAGE_END", true);
  if (!verdict.pass)
    throw Error("OpenSTA leakage run failed: " + verdict.reason + " (log " + dir + "/report_leakage.out)");
  return parseReport(readFile(out), out);
}

}  // namespace wulk::sta
