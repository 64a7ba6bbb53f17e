#include "layout/CellExtractor.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <tuple>

#include "check/Spec.h"
#include "layout/CapacitanceCorrection.h"
#include "layout/CdlCell.h"
#include "layout/DeviceCorrespondence.h"
#include "layout/NetCapacitanceCheck.h"
#include "layout/ResistorMerge.h"
#include "layout/SpiceSubckt.h"
#include "layout/SpiceSubcktWriter.h"
#include "layout/StressAnnotation.h"
#include "util/Error.h"
#include "util/Kit.h"
#include "util/Process.h"
#include "util/SourceDir.h"

namespace fs = std::filesystem;

namespace wulk::layout {

namespace {

struct DeviceSize {
  std::string model;
  double w = 0.0, l = 0.0;
  std::string name;
};

std::vector<DeviceSize> sizes(const SpiceSubckt &s) {
  std::vector<DeviceSize> out;
  for (const auto &i : s.instances) {
    DeviceSize d;
    d.model = i.model;
    d.name = i.name;
    auto w = i.params.find("w"), l = i.params.find("l");
    std::string where = "in " + s.path + ", line " + std::to_string(i.line) + ", device " + i.name;
    if (w == i.params.end() || l == i.params.end()) throw Error(where + ": no w or l parameter");
    d.w = SpiceSubckt::number(w->second, where);
    d.l = SpiceSubckt::number(l->second, where);
    out.push_back(d);
  }
  std::sort(out.begin(), out.end(), [](const DeviceSize &a, const DeviceSize &b) {
    return std::tie(a.model, a.w, a.l) < std::tie(b.model, b.w, b.l);
  });
  return out;
}

bool close(double a, double b) { return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b)); }

std::string fmt(double v) {
  std::ostringstream ss;
  ss.precision(6);
  ss << v;
  return ss.str();
}

// Both netlists give W and L in the models' units (um, as the kit models set `.option scale=1.0u`):
// Magic writes w=0.84, the kit netlist w=840000u, i.e. 0.84 after the 'u' suffix.
std::vector<std::string> compareDevices(const SpiceSubckt &ext, const SpiceSubckt &sch) {
  auto a = sizes(ext), b = sizes(sch);
  std::vector<bool> used(b.size(), false);
  std::vector<std::string> diffs;
  for (const auto &d : a) {
    bool found = false;
    for (std::size_t k = 0; k < b.size() && !found; ++k) {
      if (!used[k] && b[k].model == d.model && close(b[k].w, d.w) && close(b[k].l, d.l)) {
        used[k] = true;
        found = true;
      }
    }
    if (!found)
      diffs.push_back("layout device " + d.name + " " + d.model + " w=" + fmt(d.w) + " l=" + fmt(d.l) +
                      " has no schematic device of that model and size");
  }
  for (std::size_t k = 0; k < b.size(); ++k)
    if (!used[k])
      diffs.push_back("schematic device " + b[k].name + " " + b[k].model + " w=" + fmt(b[k].w) +
                      " l=" + fmt(b[k].l) + " has no layout device of that model and size");
  return diffs;
}

bool hasSpace(const std::string &s) { return s.find_first_of(" \t\n{}") != std::string::npos; }

std::string resolveProgram(const std::string &prog) {
  if (prog.find('/') != std::string::npos) {
    if (!fs::exists(prog)) throw Error("program " + prog + " does not exist");
    return prog;
  }
  std::string p = findOnPath(prog);
  if (p.empty()) throw Error("'" + prog + "' is not on PATH");
  return p;
}

void removeIfExists(const std::string &p) {
  std::error_code ec;
  fs::remove(p, ec);
  if (ec) throw Error("cannot remove stale file " + p + ": " + ec.message());
}

// Reads Magic's stderr (errors, warnings) and stdout (script markers); returns stdout's lines.
// `what` names the script in messages.
std::vector<std::string> readMagicLog(ExtractResult &r, const std::string &out, const std::string &err,
                                      const std::string &what) {
  std::string line;
  int n = 0;
  // Magic reports a bad layout file on stderr ("File X contained format error") and goes on with
  // what it read, so any stderr line that speaks of an error fails the extraction.
  std::stringstream es(readFile(err));
  while (std::getline(es, line)) {
    ++n;
    std::string low = line;
    std::transform(low.begin(), low.end(), low.begin(), [](unsigned char c) { return std::tolower(c); });
    if (low.find("error") != std::string::npos)
      throw Error("in " + err + ", line " + std::to_string(n) + ": magic: " + line + " (layout " + r.mag_path + ")");
    if (line.rfind("Warning:", 0) == 0) {
      std::string w = line.substr(8);
      w.erase(0, w.find_first_not_of(' '));
      if (std::find(r.magic_warnings.begin(), r.magic_warnings.end(), w) == r.magic_warnings.end())
        r.magic_warnings.push_back(w);
    }
  }
  std::vector<std::string> lines;
  std::stringstream ls(readFile(out));
  bool done = false;
  n = 0;
  while (std::getline(ls, line)) {
    ++n;
    if (line.rfind("WULK_ERROR", 0) == 0)
      throw Error("in " + out + ", line " + std::to_string(n) + ": magic: " + line.substr(11));
    if (line == "WULK_DONE") done = true;
    lines.push_back(line);
  }
  if (!done) throw Error("magic did not finish the " + what + " script for " + r.cell + " (log: " + out + ")");
  return lines;
}

// The abutment box that extract.tcl prints.
void readAbutmentBox(ExtractResult &r, const std::vector<std::string> &lines, const std::string &out) {
  bool haveBox = false;
  for (std::size_t n = 0; n < lines.size(); ++n) {
    const std::string &line = lines[n];
    if (line.rfind("WULK_ABUTMENT_UM ", 0) != 0) continue;
    std::string where = "in " + out + ", line " + std::to_string(n + 1);
    std::stringstream bs(line.substr(17));
    std::string w, h;
    bs >> w >> h;
    r.width_um = SpiceSubckt::number(w, where);
    r.height_um = SpiceSubckt::number(h, where);
    if (!(r.width_um > 0.0 && r.height_um > 0.0)) throw Error(where + ": abutment box is empty: " + line);
    haveBox = true;
  }
  if (!haveBox) throw Error("magic printed no abutment box for " + r.cell + " (log: " + out + ")");
  r.area_um2 = r.width_um * r.height_um;
}

// extresist's summary, "Total Nets: 7" and "Nets extracted: 7 (1.000000)", which extract_rc.tcl lets through.
void readExtresistCounts(ExtractResult &r, const std::vector<std::string> &lines, const std::string &out) {
  bool haveTotal = false, haveExtracted = false;
  for (std::size_t n = 0; n < lines.size(); ++n) {
    for (auto [label, value, have] : {std::make_tuple("Total Nets: ", &r.extresist_nets_total, &haveTotal),
                                      std::make_tuple("Nets extracted: ", &r.extresist_nets_extracted, &haveExtracted)}) {
      std::string l(label);
      if (lines[n].rfind(l, 0) != 0) continue;
      std::stringstream vs(lines[n].substr(l.size()));
      if (!(vs >> *value))
        throw Error("in " + out + ", line " + std::to_string(n + 1) + ": no whole number after '" + l + "': " + lines[n]);
      *have = true;
    }
  }
  if (!haveTotal || !haveExtracted)
    throw Error("magic's extresist printed no count of nets for " + r.cell + " (log: " + out + ")");
  // A net left out by extresist would go into the characterised netlist without its resistance.
  if (r.extresist_nets_extracted != r.extresist_nets_total)
    throw Error("magic's extresist extracted the resistance of " + std::to_string(r.extresist_nets_extracted) +
                " of " + std::to_string(r.extresist_nets_total) + " nets of " + r.cell + " (log: " + out + ")");
}

// The sizes and models of the devices of two extractions of one layout, device by device.
void sameDevices(const SpiceSubckt &a, const SpiceSubckt &b) {
  if (a.instances.size() != b.instances.size())
    throw Error(a.path + " holds " + std::to_string(a.instances.size()) + " devices, " + b.path + " holds " +
                std::to_string(b.instances.size()));
  for (std::size_t k = 0; k < a.instances.size(); ++k) {
    const auto &x = a.instances[k], &y = b.instances[k];
    if (x.name != y.name || x.model != y.model || x.params.at("w") != y.params.at("w") ||
        x.params.at("l") != y.params.at("l"))
      throw Error("in " + a.path + ", line " + std::to_string(x.line) + ": device " + x.name + " " + x.model +
                  " differs from device " + y.name + " " + y.model + " at line " + std::to_string(y.line) + " of " +
                  b.path);
  }
}

// Reads Magic's device-only and C-only netlists back and checks them against each other; compares
// devices with the schematic.
struct MagicNetlists {
  SpiceSubckt lvs, conly;
};

MagicNetlists readNetlists(ExtractResult &r, const SpiceSubckt &schematic) {
  const std::string &cell = r.cell;
  MagicNetlists n{SpiceSubckt::read(r.lvs_netlist, cell), SpiceSubckt::read(r.conly_netlist, cell)};
  if (n.lvs.ports != n.conly.ports)
    throw Error("in " + r.conly_netlist + ", line " + std::to_string(n.conly.line) +
                ": port list differs from the one in " + r.lvs_netlist);
  if (!n.lvs.capacitors.empty() || !n.lvs.resistors.empty())
    throw Error("in " + r.lvs_netlist + ": the device-only netlist holds resistors or capacitors");
  if (n.conly.capacitors.empty())
    throw Error("in " + r.conly_netlist + ": the parasitic netlist holds no capacitor");
  if (!n.conly.resistors.empty())
    throw Error("in " + r.conly_netlist + ", line " + std::to_string(n.conly.resistors.front().line) +
                ": the C-only netlist holds resistor " + n.conly.resistors.front().name);
  sameDevices(n.conly, n.lvs);
  r.ports = n.lvs.ports;
  r.devices = n.lvs.instances.size();
  r.device_differences = compareDevices(n.lvs, schematic);
  r.capacitors = n.conly.capacitors.size();
  r.capacitance_total_F = n.conly.totalCapacitance();
  r.capacitance_by_net_F = n.conly.capacitanceByNet();
  return n;
}

// Reads Magic's R+C netlist back and checks it against the device-only one.
SpiceSubckt readRcNetlist(ExtractResult &r, const SpiceSubckt &lvs) {
  SpiceSubckt rc = SpiceSubckt::read(r.rc_magic_netlist, r.cell);
  if (rc.ports != lvs.ports)
    throw Error("in " + r.rc_magic_netlist + ", line " + std::to_string(rc.line) +
                ": port list differs from the one in " + r.lvs_netlist);
  if (rc.resistors.empty()) throw Error("in " + r.rc_magic_netlist + ": the R+C netlist holds no resistor");
  if (rc.capacitors.empty()) throw Error("in " + r.rc_magic_netlist + ": the R+C netlist holds no capacitor");
  sameDevices(rc, lvs);
  r.resistors = rc.resistors.size();
  return rc;
}

// Runs one Magic script of tcl/magic on the layout copy in the work folder; `vars` are set before it.
void runMagic(const Kit &kit, const std::string &magic, const std::string &magicrc, const ExtractResult &r,
              const std::string &script, const std::string &driver, const std::string &vars, const std::string &out,
              const std::string &err, const std::string &what) {
  writeFile(r.work_dir + "/" + driver, vars + "source {" + script + "}\n");
  // The kit's magicrc finds the technology file through $PDK_ROOT.
  ProcessResult pr = runProcess({"env", "PDK_ROOT=" + kit.pdk_root, magic, "-dnull", "-noconsole", "-rcfile",
                                 magicrc, driver},
                                r.work_dir, out, err);
  if (!pr.ok())
    throw Error("magic ended with " + pr.describe() + " in the " + what + " of " + r.cell + " (log: " + out + ")");
}

// The net Magic's extraction declares as the substrate: the `substrate "NAME" ...` line of its .ext
// file. Exactly one such line, else an error naming the file.
std::string magicSubstrate(const std::string &ext_path) {
  std::ifstream in(ext_path);
  if (!in) throw Error("cannot read Magic's extraction " + ext_path);
  std::string line, found;
  int n = 0, at = 0;
  while (std::getline(in, line)) {
    ++n;
    if (line.rfind("substrate ", 0) != 0) continue;
    auto a = line.find('"'), b = a == std::string::npos ? a : line.find('"', a + 1);
    if (b == std::string::npos || !found.empty())
      throw Error("in " + ext_path + ", line " + std::to_string(n) +
                  (found.empty() ? ": substrate line without a quoted net name"
                                 : ": a second substrate line (the first is line " + std::to_string(at) + ")"));
    found = line.substr(a + 1, b - a - 1);
    at = n;
  }
  if (found.empty()) throw Error("in " + ext_path + ": Magic declared no substrate net");
  return found;
}

std::string stressText(const SpiceInstance &d) {
  std::string s;
  for (const auto &k : StressAnnotation::keys()) {
    auto v = d.params.find(k);
    s += (s.empty() ? "" : " ") + k + "=" + (v == d.params.end() ? std::string("(none)") : v->second);
  }
  return s;
}

}  // namespace

std::string magicScriptDir() {
  if (const char *e = std::getenv("WULK_TCL")) return std::string(e) + "/magic";
  return wulk::sourceDir() + "/tcl/magic";
}

std::string areaFileText(const ExtractResult &r) {
  return "area_um2 " + fmt(r.area_um2) + "\nwidth_um " + fmt(r.width_um) + "\nheight_um " + fmt(r.height_um) +
         "\nsource FIXED_BBOX of " + r.mag_path + "\n";
}

double readCellArea(const std::string &path) {
  std::stringstream ss(readFile(path));
  std::string l;
  int n = 0;
  while (std::getline(ss, l)) {
    ++n;
    std::stringstream ls(l);
    std::string key, value;
    ls >> key >> value;
    if (key == "area_um2") {
      double a = SpiceSubckt::number(value, "in " + path + ", line " + std::to_string(n));
      if (!(a > 0.0))
        throw Error("in " + path + ", line " + std::to_string(n) + ": area " + value + " is not positive");
      return a;
    }
  }
  throw Error("in " + path + ": no area_um2");
}

ExtractResult extractCell(const Kit &kit, const Spec &spec, const std::string &cell, const std::string &run_dir,
                          const ExtractOptions &options) {
  if (cell.empty()) throw Error("no cell name given");
  if (run_dir.empty()) throw Error("no run folder given");
  // Everything is checked before the run folder is touched.
  std::string magicrc = kit.file(spec.string("kit.magicrc"));
  std::string mag = options.mag_path.empty() ? kit.file(spec.string("kit.mag_dir") + "/" + cell + ".mag")
                                             : options.mag_path;
  if (!fs::is_regular_file(mag)) throw Error("layout file missing: " + mag);
  std::string spicePath = kit.file(spec.string("kit.spice"));
  SpiceSubckt schematic = SpiceSubckt::read(spicePath, cell);
  std::string cdlPath = kit.file(spec.string("kit.cdl"));
  CdlCell::read(cdlPath, cell);
  std::string netgenSetup = kit.file(spec.string("kit.netgen_setup"));
  std::string script = magicScriptDir() + "/extract.tcl", scriptRc = magicScriptDir() + "/extract_rc.tcl";
  for (const auto &sc : {script, scriptRc})
    if (!fs::is_regular_file(sc)) throw Error("Magic script missing: " + sc);
  std::string magic = resolveProgram(options.magic);
  std::string netgen = resolveProgram(options.netgen);

  ExtractResult r;
  r.cell = cell;
  r.run_dir = fs::absolute(run_dir).lexically_normal().string();
  r.mag_path = fs::absolute(mag).lexically_normal().string();
  r.pex_netlist = r.run_dir + "/" + cell + ".pex.spice";
  r.lvs_netlist = r.run_dir + "/" + cell + ".lvs.spice";
  r.conly_netlist = r.run_dir + "/" + cell + ".conly.spice";
  r.rc_magic_netlist = r.run_dir + "/" + cell + ".rc-magic.spice";
  r.area_file = r.run_dir + "/" + cell + ".area";
  r.work_dir = r.run_dir + "/magic-" + cell;
  if (hasSpace(r.run_dir))
    throw Error("run folder '" + r.run_dir + "' holds a space or brace; Magic's Tcl cannot take it");
  r.schematic_ports = schematic.ports;
  const std::vector<std::string> written{r.pex_netlist, r.lvs_netlist, r.conly_netlist, r.rc_magic_netlist,
                                         r.area_file};

  fs::create_directories(r.work_dir);
  for (const auto &p : written) removeIfExists(p);
  for (const auto &ext : {".ext", ".sim", ".nodes", ".res.ext"}) removeIfExists(r.work_dir + "/" + cell + ext);
  // Magic writes the .ext file next to the layout it loaded, so it loads a copy in the work folder.
  fs::copy_file(mag, r.work_dir + "/" + cell + ".mag", fs::copy_options::overwrite_existing);
  std::string out = r.work_dir + "/magic.stdout", err = r.work_dir + "/magic.stderr";
  std::string outRc = r.work_dir + "/magic-rc.stdout", errRc = r.work_dir + "/magic-rc.stderr";
  try {
    runMagic(kit, magic, magicrc, r, script, "run_extract.tcl",
             "set wulk_cell {" + cell + "}\nset wulk_lvs {" + r.lvs_netlist + "}\nset wulk_conly {" + r.conly_netlist +
                 "}\n",
             out, err, "extraction");
    readAbutmentBox(r, readMagicLog(r, out, err, "extraction"), out);
    MagicNetlists n = readNetlists(r, schematic);

    // Stress parameters: from the CDL device that Netgen matches to each device.
    DeviceCorrespondenceRequest dq;
    dq.cell = cell;
    dq.extracted_netlist = r.lvs_netlist;
    dq.cdl = cdlPath;
    dq.setup = netgenSetup;
    dq.work_dir = r.run_dir + "/cdl-" + cell;
    dq.netgen = netgen;
    DeviceCorrespondence dc = DeviceCorrespondence::run(dq);
    r.cdl_verdict = dc.verdict;
    r.cdl_report = dc.report;
    r.cdl_device_of = dc.cdl_device_of;
    r.cdl_match_via = dc.via;
    // Resistance only of a layout that matches its schematic: Magic 8.3.629's extresist crashes
    // (signal 11) on a layout whose ports are shorted, which LVS reports as it should.
    if (dc.verdict.pass()) {
      runMagic(kit, magic, magicrc, r, scriptRc, "run_extract_rc.tcl",
               "set wulk_cell {" + cell + "}\nset wulk_rc {" + r.rc_magic_netlist + "}\n", outRc, errRc,
               "R+C extraction");
      readExtresistCounts(r, readMagicLog(r, outRc, errRc, "R+C extraction"), outRc);
      SpiceSubckt rc = readRcNetlist(r, n.lvs);

      // Capacitance: Magic's R+C netlist corrected to the C-only one, pair of nets by pair.
      CapacitanceCorrection corr =
          CapacitanceCorrection::apply(rc, n.conly, magicSubstrate(r.work_dir + "/" + cell + ".ext"));
      r.capacitance_correction = corr.pairs;
      // Resistors below 10 ohm shorted: their conductance drowns the leakage currents in rounding.
      ResistorMerge rm = ResistorMerge::apply(corr.corrected);
      r.resistors_shorted = rm.shorted;
      SpiceSubckt pex = rm.merged;
      StressAnnotation::annotate(pex, dc.cdl, dc.cdl_device_of);
      SpiceSubcktWriter::write(
          pex, r.pex_netlist,
          {"Parasitic R+C netlist of " + cell + " for characterisation, written by Wulk (src/layout/CellExtractor.cc):",
           "devices and resistors: Magic's extresist, " + r.rc_magic_netlist + ", with the resistors below " +
               fmt(ResistorMerge::kMinOhm) + " ohm shorted (ResistorMerge);",
           "capacitors: corrected so that each pair of nets has the capacitance of the C-only extraction " +
               r.conly_netlist + " (CapacitanceCorrection);",
           "sa, sb, sd: of each device's matched device in " + cdlPath + " (StressAnnotation)."});
      r.pex_written = true;
      // The written file, read back, is what is checked.
      SpiceSubckt back = SpiceSubckt::read(r.pex_netlist, cell);
      sameDevices(back, n.lvs);
      NetCapacitanceCheck cc = NetCapacitanceCheck::judge(back, n.conly);
      r.capacitance_check = cc.line();
      if (!cc.pass()) throw Error(cc.line() + " (" + r.pex_netlist + " against " + r.conly_netlist + ")");
      auto stress = StressAnnotation::check(back, dc.cdl, dc.cdl_device_of);
      if (!stress.empty()) throw Error("stress parameters of " + cell + ": " + stress.front());
      for (const auto &d : back.instances) r.stress[d.name] = stressText(d);
      r.rc_capacitors = back.capacitors.size();
      r.rc_resistors = back.resistors.size();
    }
    writeFile(r.area_file, areaFileText(r));
  } catch (const Error &) {
    // A failed extraction leaves no netlist or area behind for a later step to pick up.
    for (const auto &p : written) {
      std::error_code ec;
      fs::remove(p, ec);
    }
    throw;
  }
  return r;
}

}  // namespace wulk::layout
