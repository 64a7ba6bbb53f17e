#include "layout/LvsVerdict.h"

namespace wulk::layout {

namespace {

std::string joined(const std::vector<std::string> &v) {
  std::string s;
  for (const auto &x : v) s += (s.empty() ? "" : " ") + x;
  return "(" + s + ")";
}

}  // namespace

LvsVerdict LvsVerdict::judge(const LvsEvidence &e) {
  LvsVerdict v;
  v.cell = e.cell;
  if (!e.netgen.ok()) v.failures.push_back("netgen ended with " + e.netgen.describe());
  if (!e.report_text) {
    v.failures.push_back("no report: " + e.report_path + " was not written");
  } else {
    LvsReport r = LvsReport::parse(*e.report_text, e.report_path);
    v.report = r;
    if (r.empty) {
      v.failures.push_back("empty report: " + e.report_path);
    } else {
      if (!r.final_result)
        v.failures.push_back("report has no final result (cut or garbled)");
      if (!r.compared_cells)
        v.failures.push_back("report names no top-level comparison");
      else if (r.compared_cells->first != e.cell || r.compared_cells->second != e.cell)
        v.failures.push_back("report compares " + r.compared_cells->first + " with " +
                             r.compared_cells->second + ", not " + e.cell);
      if (r.final_result && *r.final_result != "Circuits match uniquely.")
        v.failures.push_back("final result: " + *r.final_result);
      if (r.property_errors) v.failures.push_back("property errors");
      if (!r.devices)
        v.failures.push_back("report has no device counts");
      else if (r.devices->first != r.devices->second)
        v.failures.push_back("device count " + std::to_string(r.devices->first) + " (layout) vs " +
                             std::to_string(r.devices->second) + " (schematic)");
      if (!r.nets)
        v.failures.push_back("report has no net counts");
      else if (r.nets->first != r.nets->second)
        v.failures.push_back("net count " + std::to_string(r.nets->first) + " (layout) vs " +
                             std::to_string(r.nets->second) + " (schematic)");
    }
  }
  if (e.schematic_ports.empty())
    v.failures.push_back("schematic port list is empty");
  else if (e.extracted_ports != e.schematic_ports)
    v.failures.push_back("port list " + joined(e.extracted_ports) + " (layout) differs from " +
                         joined(e.schematic_ports) + " (schematic)");
  return v;
}

std::string LvsVerdict::line() const {
  if (pass()) return "LVS " + cell + ": PASS";
  std::string s = "LVS " + cell + ": FAIL ";
  for (std::size_t i = 0; i < failures.size(); ++i) s += (i ? "; " : "") + failures[i];
  return s;
}

}  // namespace wulk::layout
