#include "cli/SpefCommand.h"

#include <iostream>

#include "check/Spec.h"
#include "liberty/LibertyIO.h"
#include "sta/ChainDesign.h"
#include "util/OptionList.h"
#include "util/Process.h"

int cmdSpef(const std::vector<std::string> &args) {
  wulk::OptionList o("spef", args, {"liberty", "out", "verilog", "spec", "timed-path-keys", "path"});
  wulk::Spec spec = wulk::Spec::load(o.get("spec", wulk::Spec::defaultPath()));
  wulk::Spec keys = o.has("timed-path-keys") ? wulk::Spec::load(o.get("timed-path-keys")) : spec;
  auto setup = wulk::sta::TimedPathSetup::fromSpec(keys, spec, o.get("path", "timed_path"));
  auto lib = wulk::liberty::readLibertyFile(o.required("liberty"));
  auto design = wulk::sta::ChainDesign::build(setup, lib);
  std::string out = o.required("out");
  wulk::writeFile(out, design.spef());
  std::cout << "wrote " << out << " (" << design.nets().size() << " nets)\n";
  if (o.has("verilog")) {
    wulk::writeFile(o.get("verilog"), design.verilog());
    std::cout << "wrote " << o.get("verilog") << "\n";
  }
  return 0;
}
