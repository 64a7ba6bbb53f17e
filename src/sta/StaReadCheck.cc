#include "sta/StaReadCheck.h"

#include <filesystem>

#include "sta/StaRun.h"
#include "util/Error.h"

namespace wulk::sta {

namespace {

std::string absolute(const std::string &p) { return std::filesystem::absolute(p).string(); }

}  // namespace

LogVerdict StaReadCheck::run(const StaReadInputs &in, const std::string &run_dir) {
  LogVerdict v;
  if (in.liberty.empty()) {
    v.reason = "no Liberty file given";
    return v;
  }
  std::vector<std::pair<std::string, std::string>> files;
  for (const auto &l : in.liberty) files.push_back({"Liberty", l});
  if (!in.verilog.empty()) files.push_back({"Verilog", in.verilog});
  if (!in.spef.empty()) files.push_back({"SPEF", in.spef});
  if (!in.sdf.empty()) files.push_back({"SDF", in.sdf});
  for (const auto &[kind, path] : files)
    if (!std::filesystem::is_regular_file(path)) {
      v.reason = kind + " file missing: " + path;
      return v;
    }
  if (!in.verilog.empty() && in.top.empty()) {
    v.reason = "a Verilog netlist was given without its top module (--top)";
    return v;
  }
  std::vector<std::string> libs;
  for (const auto &l : in.liberty) libs.push_back(absolute(l));
  std::map<std::string, std::string> vars{
      {"wulk_liberty", "[list " + StaRun::tclList(libs) + "]"},
      {"wulk_verilog", StaRun::tclWord(in.verilog.empty() ? "" : absolute(in.verilog))},
      {"wulk_top", StaRun::tclWord(in.top)},
      {"wulk_spef", StaRun::tclWord(in.spef.empty() ? "" : absolute(in.spef))},
      {"wulk_sdf", StaRun::tclWord(in.sdf.empty() ? "" : absolute(in.sdf))},
  };
  auto r = StaRun::run(run_dir, "read_check", StaRun::sourcePath("tcl/sta/read_check.tcl"), vars);
  return StaLogVerdict::judge("sta", r.how, r.out, r.err, kEndMarker, true);
}

}  // namespace wulk::sta
