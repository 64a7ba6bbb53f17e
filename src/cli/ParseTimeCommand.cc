#include "cli/ParseTimeCommand.h"

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <regex>
#include <sstream>

#include "check/Spec.h"
#include "liberty/LibertyIO.h"
#include "util/Error.h"
#include "util/Kit.h"
#include "util/Process.h"
#include "util/SourceDir.h"

namespace {

struct Row {
  std::string tool;
  double seconds = 0.0;
  bool pass = false;
  std::string note;
};

double secondsSince(std::chrono::steady_clock::time_point t0) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}

// Runs an external reader; the wall time includes the program's own start-up.
Row runTool(const std::string &tool, const std::vector<std::string> &argv, const std::string &run_dir,
            const std::string &ok_pattern, std::size_t wulk_cells) {
  Row r;
  r.tool = tool;
  if (wulk::findOnPath(argv[0]).empty()) {
    r.note = argv[0] + " not found on PATH";
    return r;
  }
  std::string out = run_dir + "/" + tool + ".out", err = run_dir + "/" + tool + ".err";
  auto t0 = std::chrono::steady_clock::now();
  wulk::ProcessResult p = wulk::runProcess(argv, run_dir, out, err);
  r.seconds = secondsSince(t0);
  if (!p.ok()) {
    r.note = argv[0] + " " + p.describe() + " (log " + out + ", " + err + ")";
    return r;
  }
  std::smatch m;
  std::string text = wulk::readFile(out);
  if (!std::regex_search(text, m, std::regex(ok_pattern))) {
    r.note = "no line matching '" + ok_pattern + "' in " + out;
    return r;
  }
  std::size_t cells = std::strtoul(m[1].str().c_str(), nullptr, 10);
  if (cells != wulk_cells) {
    r.note = std::to_string(cells) + " cells, Wulk read " + std::to_string(wulk_cells);
    return r;
  }
  // A reader that warns did not take every line as written: no clean read.
  std::size_t warnings = 0;
  std::string first;
  std::istringstream lines(text + "\n" + wulk::readFile(err));
  for (std::string line; std::getline(lines, line);)
    if (line.rfind("Warning", 0) == 0 || line.rfind("WARNING", 0) == 0) {
      if (!warnings) first = line;
      ++warnings;
    }
  if (warnings) {
    r.note = std::to_string(warnings) + " warning(s), the first: " + first;
    return r;
  }
  r.pass = true;
  r.note = std::to_string(cells) + " cells";
  if (m.size() > 2 && m[2].matched) r.note += ", " + m[2].str() + " s inside " + tool + " (without start-up)";
  return r;
}

}  // namespace

int cmdParseTime(const std::vector<std::string> &args) {
  const char *usage = "usage: wulk parse-time <lib> | --kit-file <path inside the kit> [--pdk NAME] --run DIR";
  std::string lib, run_dir, kit_file, pdk;
  for (std::size_t i = 0; i < args.size(); ++i) {
    if (args[i] == "--run" && i + 1 < args.size()) run_dir = args[++i];
    else if (args[i] == "--kit-file" && i + 1 < args.size()) kit_file = args[++i];
    else if (args[i] == "--pdk" && i + 1 < args.size()) pdk = args[++i];
    else if (args[i] == "--run" || args[i] == "--kit-file" || args[i] == "--pdk")
      throw wulk::Error("option '" + args[i] + "' needs a value; " + usage);
    else if (!args[i].empty() && args[i][0] == '-') throw wulk::Error("parse-time: unknown option " + args[i]);
    else if (lib.empty()) lib = args[i];
    else throw wulk::Error("parse-time: more than one Liberty file given (" + lib + ", " + args[i] + ")");
  }
  if (lib.empty() == kit_file.empty()) throw wulk::Error(usage);
  // The logs of sta and yosys and the table go under --run; there is no default folder.
  if (run_dir.empty()) throw wulk::Error(std::string("option --run is required; ") + usage);
  if (!kit_file.empty()) lib = wulk::Kit::locate(wulk::Spec::load(wulk::Spec::defaultPath()), "", pdk).file(kit_file);
  lib = std::filesystem::absolute(lib).string();

  std::vector<Row> rows;
  Row w;
  w.tool = "wulk";
  std::size_t wulk_cells = 0;
  auto t0 = std::chrono::steady_clock::now();
  try {
    wulk::liberty::Library L = wulk::liberty::readLibertyFile(lib);
    w.seconds = secondsSince(t0);
    wulk_cells = L.cells.size();
    w.pass = wulk_cells > 0;
    w.note = std::to_string(wulk_cells) + " cells (parse and read, in-process)";
  } catch (const wulk::Error &e) {
    w.seconds = secondsSince(t0);
    w.note = e.what();
  }
  rows.push_back(w);

  run_dir = std::filesystem::absolute(run_dir).string();
  std::filesystem::create_directories(run_dir);
  // OpenSTA passes no arguments to its script; the path goes through the environment.
  setenv("WULK_LIBERTY", lib.c_str(), 1);
  std::string script = wulk::sourceDir() + "/tcl/sta/parse_time.tcl";
  rows.push_back(runTool("sta", {"sta", "-no_init", "-exit", script}, run_dir,
                         "parse_time: ok cells ([0-9]+) seconds ([0-9.]+)", wulk_cells));
  rows.push_back(runTool("yosys", {"yosys", "-p", "read_liberty -lib " + lib}, run_dir,
                         "Imported ([0-9]+) cell types from liberty file", wulk_cells));

  std::ostringstream table;
  table << "file: " << lib << "\n";
  table << "tool    seconds  verdict  note\n";
  bool all = true;
  for (const auto &r : rows) {
    char buf[64];
    std::snprintf(buf, sizeof buf, "%-7s %7.3f  %-7s  ", r.tool.c_str(), r.seconds, r.pass ? "PASS" : "FAIL");
    table << buf << r.note << "\n";
    all = all && r.pass;
  }
  table << "wall time of sta and yosys includes their start-up; logs in " << run_dir << "\n";
  std::cout << table.str();
  wulk::writeFile(run_dir + "/parse_time.txt", table.str());
  return all ? 0 : 1;
}
