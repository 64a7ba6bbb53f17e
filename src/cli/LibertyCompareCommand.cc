#include "cli/LibertyCompareCommand.h"

#include <cerrno>
#include <cstdlib>
#include <iostream>

#include "liberty/Compare.h"
#include "liberty/LibertyIO.h"
#include "util/Error.h"

namespace {

using wulk::liberty::Compare;

// Sets the relative or absolute part of the tolerance named in "KIND=X".
void setTolerance(Compare::Tolerances &tol, const std::string &spec, bool relative) {
  std::size_t eq = spec.find('=');
  if (eq == std::string::npos)
    throw wulk::Error("liberty-compare: expected KIND=VALUE after --" + std::string(relative ? "rel" : "abs") +
                      ", found '" + spec + "'");
  std::string kind = spec.substr(0, eq), value = spec.substr(eq + 1);
  char *end = nullptr;
  errno = 0;
  double x = std::strtod(value.c_str(), &end);
  if (value.empty() || *end != '\0' || errno == ERANGE || x < 0.0)
    throw wulk::Error("liberty-compare: tolerance '" + value + "' for " + kind + " is not a number >= 0");
  Compare::Tolerance *all[] = {&tol.time, &tol.capacitance, &tol.leakage, &tol.area, &tol.index, &tol.other};
  const char *names[] = {"time", "capacitance", "leakage", "area", "index", "other"};
  bool found = false;
  for (int i = 0; i < 6; ++i)
    if (kind == names[i] || kind == "all") {
      (relative ? all[i]->rel : all[i]->abs) = x;
      found = true;
    }
  if (!found)
    throw wulk::Error("liberty-compare: unknown kind '" + kind +
                      "' (known: time, capacitance, leakage, area, index, other, all)");
}

}  // namespace

int cmdLibertyCompare(const std::vector<std::string> &args) {
  std::vector<std::string> files;
  Compare::Tolerances tol;
  for (std::size_t i = 0; i < args.size(); ++i) {
    if (args[i] == "--rel" && i + 1 < args.size()) setTolerance(tol, args[++i], true);
    else if (args[i] == "--abs" && i + 1 < args.size()) setTolerance(tol, args[++i], false);
    else if (args[i] == "--no-extras") tol.extras = false;
    else if (!args[i].empty() && args[i][0] == '-') throw wulk::Error("liberty-compare: unknown option " + args[i]);
    else files.push_back(args[i]);
  }
  if (files.size() != 2)
    throw wulk::Error("usage: wulk liberty-compare <a.lib> <b.lib> [--rel KIND=X] [--abs KIND=X] [--no-extras]");
  auto a = wulk::liberty::readLibertyFile(files[0]);
  auto b = wulk::liberty::readLibertyFile(files[1]);
  auto diffs = Compare::libraries(a, b, tol);
  for (const auto &d : diffs) std::cout << d.str() << "\n";
  if (diffs.empty()) {
    std::cout << "liberty compare: PASS no differences between " << files[0] << " and " << files[1] << "\n";
    return 0;
  }
  std::cout << "liberty compare: FAIL " << diffs.size() << " differences between " << files[0] << " and " << files[1]
            << "\n";
  return 1;
}
