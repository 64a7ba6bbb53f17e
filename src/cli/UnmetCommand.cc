#include "cli/UnmetCommand.h"

#include <iostream>
#include <map>

#include "check/UnmetList.h"
#include "util/Error.h"

namespace {

const char *kUsage = "usage: wulk unmet [--run DIR]... [--static FILE]";

std::multimap<std::string, std::string> options(const std::vector<std::string> &args) {
  std::multimap<std::string, std::string> out;
  for (std::size_t i = 0; i < args.size(); ++i) {
    if (args[i] != "--run" && args[i] != "--static")
      throw wulk::Error("unknown argument '" + args[i] + "'; " + kUsage);
    if (i + 1 >= args.size()) throw wulk::Error(args[i] + " needs a value; " + kUsage);
    if (args[i] == "--static" && out.count("--static")) throw wulk::Error("--static given twice; " + std::string(kUsage));
    out.emplace(args[i], args[i + 1]);
    ++i;
  }
  return out;
}

}  // namespace

int cmdUnmet(const std::vector<std::string> &args) {
  auto o = options(args);
  auto list = wulk::check::UnmetList::readJson(o.count("--static") ? o.find("--static")->second
                                                                   : wulk::check::UnmetList::defaultStaticPath());
  // A run folder named on the command line must hold its list: a missing file is an error, not an
  // empty list.
  auto runs = o.equal_range("--run");
  for (auto it = runs.first; it != runs.second; ++it)
    list.add(wulk::check::UnmetList::readJson(it->second + "/unmet.json").rows());
  std::cout << list.print();
  return 0;
}
