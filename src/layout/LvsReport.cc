#include "layout/LvsReport.h"

#include <cstdlib>
#include <sstream>
#include <vector>

namespace wulk::layout {

namespace {

std::string trim(const std::string &s) {
  std::size_t a = s.find_first_not_of(" \t\r");
  if (a == std::string::npos) return "";
  std::size_t b = s.find_last_not_of(" \t\r");
  return s.substr(a, b - a + 1);
}

bool startsWith(const std::string &s, const std::string &p) { return s.rfind(p, 0) == 0; }

// "Number of devices: 4 **Mismatch**   |Number of devices: 3" -> (4, 3); nullopt when either side
// does not hold a whole number after the label.
std::optional<std::pair<long, long>> countRow(const std::string &line, const std::string &label) {
  auto bar = line.find('|');
  if (bar == std::string::npos) return std::nullopt;
  std::string left = trim(line.substr(0, bar)), right = trim(line.substr(bar + 1));
  if (!startsWith(left, label) || !startsWith(right, label)) return std::nullopt;
  auto value = [&](const std::string &side) -> std::optional<long> {
    std::string v = trim(side.substr(label.size()));
    const char *b = v.c_str();
    char *e = nullptr;
    long n = std::strtol(b, &e, 10);
    if (e == b) return std::nullopt;
    std::string rest = trim(std::string(e));
    if (!rest.empty() && !startsWith(rest, "**Mismatch")) return std::nullopt;
    return n;
  };
  auto l = value(left), r = value(right);
  if (!l || !r) return std::nullopt;
  return std::make_pair(*l, *r);
}

}  // namespace

LvsReport LvsReport::parse(const std::string &text, const std::string &path) {
  LvsReport r;
  r.path = path;
  r.empty = text.find_first_not_of(" \t\r\n") == std::string::npos;
  std::vector<std::string> lines;
  {
    std::stringstream ss(text);
    std::string l;
    while (std::getline(ss, l)) lines.push_back(trim(l));
  }
  for (std::size_t i = 0; i < lines.size(); ++i) {
    const std::string &l = lines[i];
    if (startsWith(l, "Final result:")) {
      std::string rest = trim(l.substr(13));
      // The summary puts the sentence on the same line; stdout puts it on the next.
      if (rest.empty() && i + 1 < lines.size()) rest = lines[i + 1];
      if (rest.empty())
        r.final_result.reset();
      else
        r.final_result = rest;
    }
    if (l == "Property errors were found." || l.find("match uniquely with property errors") != std::string::npos)
      r.property_errors = true;
    if (l.find("match uniquely with port errors") != std::string::npos) r.port_errors = true;
    if (startsWith(l, "Subcircuit summary:")) {
      r.devices.reset();
      r.nets.reset();
    }
    if (auto d = countRow(l, "Number of devices:")) r.devices = d;
    if (auto n = countRow(l, "Number of nets:")) r.nets = n;
    if (startsWith(l, "Device classes ")) {
      std::string rest = l.substr(15);
      auto andPos = rest.find(" and ");
      auto endPos = rest.find(" are equivalent.");
      if (andPos != std::string::npos && endPos != std::string::npos && endPos > andPos) {
        r.compared_cells = std::make_pair(rest.substr(0, andPos),
                                          rest.substr(andPos + 5, endPos - andPos - 5));
      } else {
        r.compared_cells.reset();
      }
    }
  }
  return r;
}

}  // namespace wulk::layout
