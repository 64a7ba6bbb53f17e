#include "cli/StaSpecCheckCommand.h"

#include <iostream>

#include "check/Spec.h"
#include "sta/TimedPathSetup.h"
#include "sta/TimedPathSpecCheck.h"
#include "util/OptionList.h"

int cmdStaSpecCheck(const std::vector<std::string> &args) {
  wulk::OptionList o("sta-spec-check", args, {"run", "spec", "timed-path-keys", "path"});
  std::string run = o.required("run");
  std::string key = o.get("path", "timed_path");
  wulk::Spec spec = wulk::Spec::load(o.get("spec", wulk::Spec::defaultPath()));
  wulk::Spec keys = o.has("timed-path-keys") ? wulk::Spec::load(o.get("timed-path-keys")) : spec;
  auto setup = wulk::sta::TimedPathSetup::fromSpec(keys, spec, key);
  auto diffs = wulk::sta::TimedPathSpecCheck::differences(setup, run);
  for (const auto &d : diffs) std::cout << "DIFF " << d << "\n";
  std::cout << "Timed path spec check: " << (diffs.empty() ? "PASS" : "FAIL") << " (" << diffs.size()
            << " differences; path " << key << "; spec " << spec.path() << ", " << key << " keys " << keys.path()
            << ", run " << run << ")\n";
  return diffs.empty() ? 0 : 1;
}
