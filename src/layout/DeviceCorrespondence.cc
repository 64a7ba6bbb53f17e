#include "layout/DeviceCorrespondence.h"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <set>
#include <sstream>

#include "layout/CdlCell.h"
#include "layout/SpiceSubcktWriter.h"
#include "layout/NetgenInput.h"
#include "util/Error.h"
#include "util/Process.h"
#include "util/SourceDir.h"

namespace fs = std::filesystem;

namespace wulk::layout {

namespace {


std::string at(const SpiceSubckt &s, const SpiceInstance &i) {
  return "in " + s.path + ", line " + std::to_string(i.line) + ", device " + i.name;
}

double lengthOf(const SpiceSubckt &s, const SpiceInstance &i) {
  auto l = i.params.find("l");
  if (l == i.params.end()) throw Error(at(s, i) + ": no l parameter");
  return SpiceSubckt::number(l->second, at(s, i));
}

// Netgen merges two devices in parallel: same model and L, same gate and bulk, same {drain, source}.
bool parallel(const SpiceSubckt &s, const SpiceInstance &a, const SpiceInstance &b) {
  if (a.model != b.model || a.nodes.size() != 4 || b.nodes.size() != 4) return false;
  double la = lengthOf(s, a), lb = lengthOf(s, b);
  if (std::fabs(la - lb) > 1e-9 * std::max(std::fabs(la), std::fabs(lb))) return false;
  if (a.nodes[1] != b.nodes[1] || a.nodes[3] != b.nodes[3]) return false;
  std::set<std::string> ds_a{a.nodes[0], a.nodes[2]}, ds_b{b.nodes[0], b.nodes[2]};
  return ds_a == ds_b;
}

}  // namespace

std::string DeviceCorrespondence::scriptDir() {
  if (const char *e = std::getenv("WULK_TCL")) return std::string(e) + "/netgen";
  return wulk::sourceDir() + "/tcl/netgen";
}

std::string DeviceCorrespondence::netgenName(const SpiceInstance &d) {
  std::string n = d.name;
  if (!n.empty() && (n[0] == 'X' || n[0] == 'x')) n = n.substr(1);
  return d.model + ":" + n;
}

std::map<std::string, std::string> DeviceCorrespondence::readMatches(const std::string &text, const std::string &path) {
  std::map<std::string, std::string> out;
  std::stringstream ss(text);
  std::string line;
  bool done = false;
  int n = 0;
  while (std::getline(ss, line)) {
    ++n;
    if (line.rfind("WULK_ERROR", 0) == 0)
      throw Error("in " + path + ", line " + std::to_string(n) + ": netgen: " + (line.size() > 11 ? line.substr(11) : ""));
    if (line == "WULK_DONE") done = true;
    if (line.rfind("WULK_MATCH ", 0) == 0) {
      std::stringstream ls(line.substr(11));
      std::string e, m;
      ls >> e >> m;
      if (e.empty() || m.empty())
        throw Error("in " + path + ", line " + std::to_string(n) + ": a match line without two names: " + line);
      out[e] = m;
    }
  }
  if (!done) throw Error("in " + path + ": the device correspondence script did not finish (no WULK_DONE)");
  return out;
}

std::map<std::string, std::string> DeviceCorrespondence::resolve(const SpiceSubckt &extracted,
                                                                 const SpiceSubckt &cdl_spice,
                                                                 const std::map<std::string, std::string> &answers,
                                                                 std::map<std::string, std::string> *via) {
  std::map<std::string, const SpiceInstance *> cdl_by_name;
  for (const auto &i : cdl_spice.instances) cdl_by_name[i.name] = &i;
  std::map<std::string, std::string> out;
  // Devices with a Netgen element of their own.
  for (const auto &d : extracted.instances) {
    auto a = answers.find(netgenName(d));
    if (a == answers.end()) continue;
    // "<model>:<element>/<pin>": Netgen names the element by its first pin.
    std::string ans = a->second;
    auto slash = ans.find('/');
    if (slash != std::string::npos) ans = ans.substr(0, slash);
    auto colon = ans.find(':');
    std::string model = colon == std::string::npos ? "" : ans.substr(0, colon);
    std::string element = colon == std::string::npos ? "" : ans.substr(colon + 1);
    auto c = cdl_by_name.find(CdlCell::spiceName(element));
    if (element.empty() || c == cdl_by_name.end())
      throw Error(at(extracted, d) + ": Netgen matched it to '" + a->second + "', which is no device of " +
                  cdl_spice.path);
    if (model != d.model || c->second->model != d.model)
      throw Error(at(extracted, d) + " (" + d.model + "): Netgen matched it to '" + a->second +
                  "', a device of another model");
    out[d.name] = element;
    if (via) (*via)[d.name] = "netgen";
  }
  // Devices that Netgen merged into a parallel one.
  for (const auto &d : extracted.instances) {
    if (out.count(d.name)) continue;
    std::set<std::string> found;
    std::string partner;
    for (const auto &p : extracted.instances) {
      if (&p == &d || !answers.count(netgenName(p)) || !out.count(p.name)) continue;
      if (parallel(extracted, d, p)) {
        found.insert(out.at(p.name));
        if (partner.empty()) partner = p.name;
      }
    }
    if (found.empty())
      throw Error(at(extracted, d) + " has no device in " + cdl_spice.path +
                  ": Netgen gives it no match and it is parallel to no matched device");
    if (found.size() > 1)
      throw Error(at(extracted, d) + " is parallel to devices matched to different CDL devices");
    out[d.name] = *found.begin();
    if (via) (*via)[d.name] = "parallel to " + partner;
  }
  return out;
}

DeviceCorrespondence DeviceCorrespondence::run(const DeviceCorrespondenceRequest &q) {
  if (q.cell.empty()) throw Error("no cell name given");
  if (q.work_dir.empty()) throw Error("no work folder given");
  std::string extracted_path = absolutePath(q.extracted_netlist);
  requireNetgenInput(extracted_path, "extracted netlist");
  requireNetgenInput(q.cdl, "kit CDL netlist");
  requireNetgenInput(q.setup, "Netgen setup");
  std::string script = scriptDir() + "/device_correspondence.tcl";
  requireNetgenInput(script, "Netgen script");
  std::string netgen = q.netgen;
  if (netgen.find('/') == std::string::npos) {
    netgen = findOnPath(q.netgen);
    if (netgen.empty()) throw Error("'" + q.netgen + "' is not on PATH");
  } else if (!fs::exists(netgen)) {
    throw Error("program " + netgen + " does not exist");
  }
  SpiceSubckt extracted = SpiceSubckt::read(extracted_path, q.cell);
  DeviceCorrespondence r;
  r.cdl = CdlCell::read(q.cdl, q.cell);
  SpiceSubckt cdl_spice = CdlCell::toSpice(r.cdl);

  std::string work = absolutePath(q.work_dir);
  if (work.find_first_of(" \t\n{}") != std::string::npos) throw Error("work folder holds a space or brace: " + work);
  fs::create_directories(work);
  r.cdl_spice = work + "/" + q.cell + ".cdl.spice";
  SpiceSubcktWriter::write(cdl_spice, r.cdl_spice,
                           {"Cell " + q.cell + " of " + q.cdl + ", line " + std::to_string(r.cdl.line) +
                            ", in the kit SPICE netlist's form (Wulk's CdlCell)"});
  cdl_spice.path = r.cdl_spice;
  r.report = work + "/" + q.cell + ".cdl-lvs.out";
  r.stdout_path = work + "/netgen-cdl.stdout";
  r.stderr_path = work + "/netgen-cdl.stderr";
  for (const auto &p : {r.report, r.stdout_path, r.stderr_path}) {
    std::error_code ec;
    fs::remove(p, ec);
    if (ec) throw Error("cannot remove old file " + p + ": " + ec.message());
  }
  std::string elements;
  for (const auto &d : extracted.instances) elements += (elements.empty() ? "" : " ") + netgenName(d);
  std::string driver = work + "/run_device_correspondence.tcl";
  writeFile(driver, "set wulk_layout {" + extracted_path + "}\nset wulk_schematic {" + r.cdl_spice +
                        "}\nset wulk_cell {" + q.cell + "}\nset wulk_setup {" + q.setup + "}\nset wulk_report {" +
                        r.report + "}\nset wulk_elements {" + elements + "}\nsource {" + script + "}\n");

  LvsEvidence e;
  e.cell = q.cell;
  e.report_path = r.report;
  e.netgen = runProcess({netgen, "-batch", "source", driver}, work, r.stdout_path, r.stderr_path);
  if (fs::is_regular_file(r.report)) e.report_text = readFile(r.report);
  e.extracted_ports = extracted.ports;
  e.schematic_ports = cdl_spice.ports;
  r.verdict = LvsVerdict::judge(e);
  if (!r.verdict.pass()) return r;
  auto answers = readMatches(readFile(r.stdout_path), r.stdout_path);
  r.cdl_device_of = resolve(extracted, cdl_spice, answers, &r.via);
  return r;
}

}  // namespace wulk::layout
