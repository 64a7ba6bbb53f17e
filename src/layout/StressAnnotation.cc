#include "layout/StressAnnotation.h"

#include <algorithm>
#include <cmath>

#include "util/Error.h"

namespace wulk::layout {

namespace {

std::string at(const SpiceSubckt &s, const SpiceInstance &i) {
  return "in " + s.path + ", line " + std::to_string(i.line) + ", device " + i.name;
}

const SpiceInstance *findDevice(const SpiceSubckt &s, const std::string &name) {
  for (const auto &i : s.instances)
    if (i.name == name) return &i;
  return nullptr;
}

}  // namespace

const std::vector<std::string> &StressAnnotation::keys() {
  static const std::vector<std::string> k{"sa", "sb", "sd"};
  return k;
}

void StressAnnotation::annotate(SpiceSubckt &netlist, const SpiceSubckt &cdl,
                                const std::map<std::string, std::string> &cdl_device_of) {
  for (auto &d : netlist.instances) {
    auto m = cdl_device_of.find(d.name);
    if (m == cdl_device_of.end())
      throw Error(at(netlist, d) + " has no matched device in " + cdl.path + "; its sa, sb, sd are not given");
    const SpiceInstance *c = findDevice(cdl, m->second);
    if (!c) throw Error(at(netlist, d) + ": its matched device " + m->second + " is not in " + cdl.path);
    for (const auto &k : keys()) {
      auto v = c->params.find(k);
      if (v == c->params.end())
        throw Error(at(cdl, *c) + " (matched to " + d.name + " of " + netlist.path + ") has no " + k);
      // Checked as a number here so that a bad value names the CDL and not the written netlist.
      SpiceSubckt::number(v->second, at(cdl, *c) + ", " + k);
      d.params[k] = v->second;
    }
  }
}

std::vector<std::string> StressAnnotation::check(const SpiceSubckt &netlist, const SpiceSubckt &cdl,
                                                 const std::map<std::string, std::string> &cdl_device_of) {
  std::vector<std::string> out;
  for (const auto &d : netlist.instances) {
    auto m = cdl_device_of.find(d.name);
    const SpiceInstance *c = m == cdl_device_of.end() ? nullptr : findDevice(cdl, m->second);
    if (!c) {
      out.push_back(at(netlist, d) + ": no matched device in " + cdl.path);
      continue;
    }
    for (const auto &k : keys()) {
      auto v = d.params.find(k);
      if (v == d.params.end()) {
        out.push_back(at(netlist, d) + ": no " + k);
        continue;
      }
      auto w = c->params.find(k);
      if (w == c->params.end()) {
        out.push_back(at(netlist, d) + ": its CDL device " + c->name + " has no " + k);
        continue;
      }
      double got = SpiceSubckt::number(v->second, at(netlist, d) + ", " + k);
      double want = SpiceSubckt::number(w->second, at(cdl, *c) + ", " + k);
      if (std::fabs(got - want) > kRelTol * std::max(std::fabs(got), std::fabs(want)))
        out.push_back(at(netlist, d) + ": " + k + "=" + v->second + ", its CDL device " + c->name + " has " + k + "=" +
                      w->second);
    }
  }
  return out;
}

}  // namespace wulk::layout
