#include "sta/YosysMapCheck.h"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <optional>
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

// One Yosys run of a filled script in `dir`; its stdout and stderr together.
std::string runYosys(const std::string &dir, const std::string &name, const std::string &script, ProcessResult &how) {
  writeFile(dir + "/" + name + ".ys", script);
  how = runProcess({"yosys", "-l", dir + "/" + name + ".log", dir + "/" + name + ".ys"}, dir, dir + "/" + name + ".out",
                   dir + "/" + name + ".err");
  return readFile(dir + "/" + name + ".out") + readFile(dir + "/" + name + ".err");
}

std::string joined(const std::vector<std::string> &items, std::size_t most) {
  std::string s;
  for (std::size_t i = 0; i < items.size() && i < most; ++i) s += (i ? ", " : "") + items[i];
  if (items.size() > most) s += " and " + std::to_string(items.size() - most) + " more";
  return s;
}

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

LogVerdict YosysMapCheck::judgeTableShapes(const liberty::Library &lib) {
  std::vector<std::string> misfits;
  for (const auto &c : lib.cells)
    for (const auto &p : c.pins)
      for (const auto &t : p.timings) {
        const std::pair<const char *, const std::optional<liberty::Table> *> tables[] = {
            {"cell_rise", &t.cell_rise},
            {"cell_fall", &t.cell_fall},
            {"rise_transition", &t.rise_transition},
            {"fall_transition", &t.fall_transition}};
        for (const auto &[name, table] : tables) {
          if (!*table) continue;
          const liberty::Table &tab = **table;
          const liberty::LuTableTemplate *tpl = lib.findTemplate(tab.template_name);
          if (!tpl) continue;
          bool one = !tpl->index_1.empty() && tab.index_1.size() != tpl->index_1.size();
          bool two = !tpl->index_2.empty() && tab.index_2.size() != tpl->index_2.size();
          if (!one && !two) continue;
          misfits.push_back("in " + tab.loc.str() + ", cell(" + c.name + ")/pin(" + p.name + ")/timing(related_pin " +
                            t.related_pin + ")/" + name + ": index_1 and index_2 have " +
                            std::to_string(tab.index_1.size()) + " and " + std::to_string(tab.index_2.size()) +
                            " entries, those of its lu_table_template " + tpl->name + " " +
                            std::to_string(tpl->index_1.size()) + " and " + std::to_string(tpl->index_2.size()));
        }
      }
  if (misfits.empty()) return {true, ""};
  std::string more = misfits.size() > 1 ? " (and " + std::to_string(misfits.size() - 1) + " more table(s))" : "";
  return {false, misfits.front() + more +
                     "; ABC's Liberty reader stops on a table whose index differs in size from its template's"};
}

LogVerdict YosysMapCheck::judgeProof(const ProcessResult &how, const std::string &log) {
  // A counterexample is the plainest reason, so it goes before the ERROR line that follows it.
  if (log.find(kProofFailure) != std::string::npos)
    return {false, "sat found input values for which an output of the mapped netlist differs from the design's "
                   "(\"" + std::string(kProofFailure) + "\"; the values are in the log)"};
  LogVerdict v = judgeLog(how, log);
  if (v.pass && log.find(kProofSuccess) == std::string::npos)
    v = {false, "yosys printed no \"" + std::string(kProofSuccess) + "\""};
  return v;
}

std::vector<ClassUse> YosysMapCheck::classUse(const std::vector<CellClass> &classes, const AsciiAiger &design,
                                               const std::map<std::string, int> &cells) {
  // Each output bit as a function of the inputs it depends on. A bit that more than
  // kMaxReachingInputs inputs reach is not tabulated (2^16 rows at most); it could only fit a cell
  // of that many pins if most of them changed nothing.
  std::vector<OutputFunction> functions;
  for (std::size_t o = 0; o < design.outputs().size(); ++o)
    if (auto f = design.function(o, kMaxReachingInputs)) functions.push_back(*f);
  std::vector<ClassUse> use;
  for (const auto &k : classes) {
    ClassUse u{k, {}, 0};
    for (const auto &c : k.cells) {
      auto it = cells.find(c);
      if (it != cells.end()) u.instances += it->second;
    }
    if (k.table.inputs <= TruthTable::kMaxPermutedInputs)
      for (const auto &f : functions)
        if (f.table.sameUpToInputOrder(k.table)) u.fits.push_back(f.output);
    use.push_back(u);
  }
  return use;
}

YosysMapResult YosysMapCheck::run(const YosysMapInputs &in) {
  YosysMapResult r;
  std::vector<std::string> files{in.liberty, in.design};
  if (!in.mapped.empty()) files.push_back(in.mapped);
  for (const auto &f : files)
    if (!std::filesystem::is_regular_file(f)) {
      r.verdict.reason = "file missing: " + f;
      return r;
    }
  std::string liberty = std::filesystem::absolute(in.liberty).string();
  liberty::Library lib = liberty::readLibertyFile(liberty);
  // ABC's read_lib counts the same classes and refuses fewer than three; counted here first, the
  // refusal names the library and its classes instead of ending in ABC's log.
  std::vector<CellClass> classes = CellClasses::of(lib);
  if (static_cast<int>(classes.size()) < CellClasses::kAbcMinClasses)
    throw Error("in " + liberty + ": library " + lib.name + " has " + std::to_string(classes.size()) +
                " cell class(es) (distinct functions of single-output combinational cells: " +
                (classes.empty() ? std::string("none") : CellClasses::describe(classes)) + "); ABC maps onto " +
                std::to_string(CellClasses::kAbcMinClasses) + " or more, so gate b cannot run");
  r.verdict = judgeTableShapes(lib);
  if (!r.verdict.pass) return r;
  r.verdict.pass = false;
  if (findOnPath("yosys").empty()) throw Error("Yosys ('yosys') is not on PATH");
  std::filesystem::create_directories(in.run_dir);
  std::string dir = std::filesystem::absolute(in.run_dir).string();
  std::string design = std::filesystem::absolute(in.design).string();
  // Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long; the child gets both set.
  setenv("TMPDIR", "/tmp", 1);
  const char *term = getenv("TERM");
  if (!term || std::string(term).empty() || std::string(term) == "dumb") setenv("TERM", "xterm", 1);

  ProcessResult how;
  if (in.mapped.empty()) {
    std::string mapped = dir + "/mapped.v";
    std::filesystem::remove(mapped);
    std::string script = spice::DeckTemplate::load(StaRun::sourcePath("tcl/yosys/map_abc.ys.tpl"))
                             .fill({{"LIBERTY", liberty}, {"DESIGN", design}, {"TOP", in.top}, {"MAPPED", mapped}});
    std::string log = runYosys(dir, "map", script, how);
    r.verdict = judgeLog(how, log);
    if (!r.verdict.pass) return r;
    if (!std::filesystem::is_regular_file(mapped)) {
      r.verdict = {false, "yosys wrote no mapped netlist " + mapped};
      return r;
    }
    r.mapped = mapped;
  } else {
    r.mapped = std::filesystem::absolute(in.mapped).string();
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

  std::string aiger = dir + "/design.aag";
  std::filesystem::remove(aiger);
  std::string proof = spice::DeckTemplate::load(StaRun::sourcePath("tcl/yosys/prove_equiv.ys.tpl"))
                          .fill({{"LIBERTY", liberty}, {"DESIGN", design}, {"TOP", in.top}, {"MAPPED", r.mapped},
                                 {"AIGER", aiger}});
  std::string log = runYosys(dir, "prove", proof, how);
  LogVerdict proved = judgeProof(how, log);
  if (!proved.pass) {
    r.verdict = {false, "equivalence proof of the mapped netlist against the design (" + dir + "/prove.log): " +
                            proved.reason};
    return r;
  }

  r.classes = classUse(classes, AsciiAiger::read(aiger), r.cells);
  for (const auto &u : r.classes)
    if (!u.fits.empty() && u.instances == 0) {
      r.verdict = {false, "cell class " + u.cls.function + " (" + joined(u.cls.cells, 4) +
                              ") is the function of design output " + joined(u.fits, 3) +
                              ", but the mapped netlist instantiates none of its cells"};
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
