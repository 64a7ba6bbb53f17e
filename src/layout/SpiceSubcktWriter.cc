#include "layout/SpiceSubcktWriter.h"

#include <cstdio>

#include "util/Process.h"

namespace wulk::layout {

namespace {

std::string g9(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.9g", v);
  return b;
}

}  // namespace

std::string SpiceSubcktWriter::text(const SpiceSubckt &s, const std::vector<std::string> &comments) {
  std::string out;
  for (const auto &c : comments) out += "* " + c + "\n";
  out += ".subckt " + s.name;
  for (const auto &p : s.ports) out += " " + p;
  out += "\n";
  for (const auto &i : s.instances) {
    out += i.name;
    for (const auto &n : i.nodes) out += " " + n;
    out += " " + i.model;
    for (const auto &[k, v] : i.params) out += " " + k + "=" + v;
    out += "\n";
  }
  for (const auto &r : s.resistors) out += r.name + " " + r.node_a + " " + r.node_b + " " + g9(r.ohm) + "\n";
  // In fF with the 'f' suffix, as Magic writes them, so that the values read at a glance.
  for (const auto &c : s.capacitors)
    out += c.name + " " + c.node_a + " " + c.node_b + " " + g9(c.farad * 1e15) + "f\n";
  out += ".ends\n";
  return out;
}

void SpiceSubcktWriter::write(const SpiceSubckt &s, const std::string &path, const std::vector<std::string> &comments) {
  writeFile(path, text(s, comments));
}

}  // namespace wulk::layout
