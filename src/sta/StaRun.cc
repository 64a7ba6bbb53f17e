#include "sta/StaRun.h"

#include <filesystem>

#include "util/Error.h"
#include "util/SourceDir.h"

namespace wulk::sta {

std::string StaRun::tclWord(const std::string &text) {
  if (text.find_first_of("{}\\") != std::string::npos)
    throw Error("cannot pass '" + text + "' to a Tcl script: it holds a brace or a backslash");
  return "{" + text + "}";
}

std::string StaRun::tclList(const std::vector<std::string> &words) {
  std::string s;
  for (const auto &w : words) s += (s.empty() ? "" : " ") + tclWord(w);
  return s;
}

std::string StaRun::sourcePath(const std::string &relative) {
  return wulk::sourceDir() + "/" + relative;
}

StaRunOutput StaRun::run(const std::string &run_dir, const std::string &name,
                         const std::string &script, const std::map<std::string, std::string> &vars) {
  if (findOnPath("sta").empty()) throw Error("OpenSTA ('sta') is not on PATH");
  if (!std::filesystem::exists(script)) throw Error("STA script missing: " + script);
  std::filesystem::create_directories(run_dir);
  std::string dir = std::filesystem::absolute(run_dir).string();
  StaRunOutput r;
  r.args_file = dir + "/" + name + ".args.tcl";
  std::string text = "# Written by wulk: arguments of " + script + "\n";
  for (const auto &[k, v] : vars) text += "set " + k + " " + v + "\n";
  text += "source " + tclWord(script) + "\n";
  writeFile(r.args_file, text);
  r.how = runProcess({"sta", "-no_init", "-no_splash", "-exit", r.args_file}, dir,
                     dir + "/" + name + ".out", dir + "/" + name + ".err");
  r.out = readFile(dir + "/" + name + ".out");
  r.err = readFile(dir + "/" + name + ".err");
  return r;
}

}  // namespace wulk::sta
