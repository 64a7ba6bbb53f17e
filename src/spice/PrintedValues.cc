#include "spice/PrintedValues.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "util/Error.h"
#include "util/Process.h"

namespace wulk::spice {

std::map<std::string, double> readPrinted(const std::string &path) {
  std::istringstream in(readFile(path));
  std::string line;
  std::map<std::string, double> out;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    auto eq = line.find(" = ");
    if (eq == std::string::npos) continue;
    std::string name = line.substr(0, eq);
    name.erase(0, name.find_first_not_of(' '));
    name.erase(name.find_last_not_of(' ') + 1);
    std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
    std::string val = line.substr(eq + 3);
    char *end = nullptr;
    double v = std::strtod(val.c_str(), &end);
    if (end == val.c_str() || !std::isfinite(v))
      throw Error("in " + path + ", line " + std::to_string(n) + ": '" + val + "' is not a finite number");
    out[name] = v;
  }
  if (out.empty()) throw Error("in " + path + ": no printed values");
  return out;
}

}  // namespace wulk::spice
