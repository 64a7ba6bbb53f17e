#include "sta/YosysMapCheck.h"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <regex>
#include <set>
#include <sstream>

#include "liberty/LibertyIO.h"
#include "spice/DeckTemplate.h"
#include "sta/StaReadCheck.h"
#include "sta/StaRun.h"
#include "util/Error.h"
#include "util/Process.h"

namespace wulk::sta {

namespace {

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

// A cell's one-input function with spaces and outer parentheses taken away: "A" or "!A".
std::string bareFunction(std::string f) {
  f.erase(std::remove_if(f.begin(), f.end(), [](unsigned char c) { return std::isspace(c); }), f.end());
  while (f.size() >= 2 && f.front() == '(' && f.back() == ')') f = f.substr(1, f.size() - 2);
  return f;
}

struct OneInputCell {
  std::string cell, in, out;
};

}  // namespace

std::map<std::string, int> YosysMapCheck::countInstances(const std::string &verilog) {
  static const std::set<std::string> kKeywords = {"module", "endmodule", "input", "output", "inout",
                                                  "wire",   "reg",       "assign", "always", "initial"};
  std::map<std::string, int> counts;
  std::istringstream in(verilog);
  std::string line;
  std::regex instance(R"(^\s*(\\?[A-Za-z_$][^\s(]*)\s+(\\?[^\s(]+)\s*\()");
  std::regex assign(R"(^\s*assign\b)");
  while (std::getline(in, line)) {
    std::smatch m;
    if (std::regex_search(line, assign)) {
      ++counts["assign"];
      continue;
    }
    if (std::regex_search(line, m, instance) && !kKeywords.count(m[1].str())) ++counts[m[1].str()];
  }
  return counts;
}

LogVerdict YosysMapCheck::judgeLog(const ProcessResult &how, const std::string &log) {
  LogVerdict v;
  if (how.signaled) {
    v.reason = "yosys crashed: " + how.describe();
    return v;
  }
  // Error lines first (they say why a run stopped), then warning lines.
  for (const char *word : {"error", "warning"}) {
    std::istringstream in(log);
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
      ++n;
      // ABC says this of every purely combinational network that synth hands it; it names no
      // defect of the design or the library.
      if (line.find("ABC: Warning: The network is combinational") != std::string::npos) continue;
      if (lower(line).find(word) != std::string::npos) {
        v.reason = "yosys log line " + std::to_string(n) + ": " + line;
        return v;
      }
    }
  }
  if (how.exit_code != 0) {
    v.reason = "yosys ended with " + how.describe();
    return v;
  }
  v.pass = true;
  return v;
}

YosysMapResult YosysMapCheck::run(const YosysMapInputs &in) {
  YosysMapResult r;
  if (in.mapper != "bufinv" && in.mapper != "abc")
    throw Error("yosys check: mapper must be bufinv or abc, not '" + in.mapper + "'");
  for (const auto &f : {in.liberty, in.design})
    if (!std::filesystem::is_regular_file(f)) {
      r.verdict.reason = "file missing: " + f;
      return r;
    }
  if (findOnPath("yosys").empty()) throw Error("Yosys ('yosys') is not on PATH");
  std::filesystem::create_directories(in.run_dir);
  std::string dir = std::filesystem::absolute(in.run_dir).string();
  std::string liberty = std::filesystem::absolute(in.liberty).string();
  liberty::Library lib = liberty::readLibertyFile(liberty);
  r.mapped = dir + "/mapped.v";
  std::filesystem::remove(r.mapped);

  std::map<std::string, std::string> values{{"LIBERTY", liberty},
                                            {"DESIGN", std::filesystem::absolute(in.design).string()},
                                            {"TOP", in.top},
                                            {"MAPPED", r.mapped}};
  if (in.mapper == "bufinv") {
    OneInputCell buf, inv;
    for (const auto &c : lib.cells) {
      std::vector<const liberty::Pin *> ins, outs;
      for (const auto &p : c.pins) {
        if (p.direction == "input") ins.push_back(&p);
        if (p.direction == "output") outs.push_back(&p);
      }
      if (ins.size() != 1 || outs.size() != 1 || !outs[0]->function) continue;
      std::string f = bareFunction(*outs[0]->function);
      if (f == ins[0]->name && buf.cell.empty()) buf = {c.name, ins[0]->name, outs[0]->name};
      bool inverts = f == "!" + ins[0]->name || f == ins[0]->name + "'";
      if (inverts && inv.cell.empty()) inv = {c.name, ins[0]->name, outs[0]->name};
    }
    if (buf.cell.empty() || inv.cell.empty())
      throw Error("in " + liberty + ": library " + lib.name + " lacks a buffer (function A) or an inverter "
                  "(function !A) for the bufinv mapping");
    auto map = spice::DeckTemplate::load(StaRun::sourcePath("tcl/yosys/bufinv_map.v.tpl"))
                   .fill({{"INV_CELL", inv.cell}, {"INV_IN", inv.in}, {"INV_OUT", inv.out},
                          {"BUF_CELL", buf.cell}, {"BUF_IN", buf.in}, {"BUF_OUT", buf.out}});
    writeFile(dir + "/bufinv_map.v", map);
    values["TECHMAP"] = dir + "/bufinv_map.v";
    values["BUF_CELL"] = buf.cell;
    values["BUF_IN"] = buf.in;
    values["BUF_OUT"] = buf.out;
  }
  std::string script = spice::DeckTemplate::load(StaRun::sourcePath("tcl/yosys/map_" + in.mapper + ".ys.tpl"))
                           .fill(values);
  writeFile(dir + "/map.ys", script);
  // Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long; the child gets both set.
  setenv("TMPDIR", "/tmp", 1);
  const char *term = getenv("TERM");
  if (!term || std::string(term).empty() || std::string(term) == "dumb") setenv("TERM", "xterm", 1);
  auto how = runProcess({"yosys", "-l", dir + "/yosys.log", dir + "/map.ys"}, dir, dir + "/yosys.out",
                        dir + "/yosys.err");
  std::string log = readFile(dir + "/yosys.out") + readFile(dir + "/yosys.err");
  r.verdict = judgeLog(how, log);
  if (!r.verdict.pass) return r;
  if (!std::filesystem::is_regular_file(r.mapped)) {
    r.verdict = {false, "yosys wrote no mapped netlist " + r.mapped};
    return r;
  }
  r.cells = countInstances(readFile(r.mapped));
  if (r.cells.count("assign")) {
    r.verdict = {false, "the mapped netlist still holds " + std::to_string(r.cells["assign"]) +
                            " assign statement(s): not every wire went through a library cell"};
    return r;
  }
  for (const auto &[cell, n] : r.cells)
    if (!lib.findCell(cell)) {
      r.verdict = {false, "the mapped netlist instantiates " + cell + ", which is not a cell of library " + lib.name};
      return r;
    }
  for (const auto &c : lib.cells)
    if (!r.cells.count(c.name)) {
      r.verdict = {false, "the mapped netlist instantiates no " + c.name};
      return r;
    }
  StaReadInputs sta_in;
  sta_in.liberty = {liberty};
  sta_in.verilog = r.mapped;
  sta_in.top = in.top;
  LogVerdict back = StaReadCheck::run(sta_in, dir + "/sta_read");
  if (!back.pass) {
    r.verdict = {false, "OpenSTA read of the mapped netlist failed: " + back.reason};
    return r;
  }
  r.verdict.pass = true;
  return r;
}

}  // namespace wulk::sta
