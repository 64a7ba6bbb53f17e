#include "layout/CellExtractor.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <tuple>

#include "check/Spec.h"
#include "layout/SpiceSubckt.h"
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

// Reads Magic's stderr (errors, warnings) and stdout (script markers, abutment box size).
void readMagicOutput(ExtractResult &r, const std::string &out, const std::string &err) {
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
  std::stringstream ls(readFile(out));
  bool done = false, haveBox = false;
  n = 0;
  while (std::getline(ls, line)) {
    ++n;
    std::string where = "in " + out + ", line " + std::to_string(n);
    if (line.rfind("WULK_ERROR", 0) == 0) throw Error(where + ": magic: " + line.substr(11));
    if (line == "WULK_DONE") done = true;
    if (line.rfind("WULK_ABUTMENT_UM ", 0) == 0) {
      std::stringstream bs(line.substr(17));
      std::string w, h;
      bs >> w >> h;
      r.width_um = SpiceSubckt::number(w, where);
      r.height_um = SpiceSubckt::number(h, where);
      if (!(r.width_um > 0.0 && r.height_um > 0.0)) throw Error(where + ": abutment box is empty: " + line);
      haveBox = true;
    }
  }
  if (!done) throw Error("magic did not finish the extraction script for " + r.cell + " (log: " + out + ")");
  if (!haveBox) throw Error("magic printed no abutment box for " + r.cell + " (log: " + out + ")");
  r.area_um2 = r.width_um * r.height_um;
}

// Reads both netlists back, checks them against each other and compares devices with the schematic.
void checkNetlists(ExtractResult &r, const SpiceSubckt &schematic) {
  const std::string &cell = r.cell;
  SpiceSubckt lvs = SpiceSubckt::read(r.lvs_netlist, cell);
  SpiceSubckt pex = SpiceSubckt::read(r.pex_netlist, cell);
  if (lvs.ports != pex.ports)
    throw Error("in " + r.pex_netlist + ", line " + std::to_string(pex.line) +
                ": port list differs from the one in " + r.lvs_netlist);
  if (!lvs.capacitors.empty())
    throw Error("in " + r.lvs_netlist + ", line " + std::to_string(lvs.capacitors.front().line) +
                ": the device-only netlist holds capacitor " + lvs.capacitors.front().name);
  if (pex.capacitors.empty())
    throw Error("in " + r.pex_netlist + ": the parasitic netlist holds no capacitor");
  if (pex.instances.size() != lvs.instances.size())
    throw Error(r.pex_netlist + " holds " + std::to_string(pex.instances.size()) + " devices, " + r.lvs_netlist +
                " holds " + std::to_string(lvs.instances.size()));
  r.ports = pex.ports;
  r.devices = pex.instances.size();
  r.device_differences = compareDevices(pex, schematic);
  r.capacitors = pex.capacitors.size();
  r.capacitance_total_F = pex.totalCapacitance();
  r.capacitance_by_net_F = pex.capacitanceByNet();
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
  std::string script = magicScriptDir() + "/extract.tcl";
  if (!fs::is_regular_file(script)) throw Error("Magic script missing: " + script);
  std::string magic = resolveProgram(options.magic);

  ExtractResult r;
  r.cell = cell;
  r.run_dir = fs::absolute(run_dir).lexically_normal().string();
  r.mag_path = fs::absolute(mag).lexically_normal().string();
  r.pex_netlist = r.run_dir + "/" + cell + ".pex.spice";
  r.lvs_netlist = r.run_dir + "/" + cell + ".lvs.spice";
  r.area_file = r.run_dir + "/" + cell + ".area";
  r.work_dir = r.run_dir + "/magic-" + cell;
  if (hasSpace(r.run_dir))
    throw Error("run folder '" + r.run_dir + "' holds a space or brace; Magic's Tcl cannot take it");
  r.schematic_ports = schematic.ports;

  fs::create_directories(r.work_dir);
  for (const auto &p : {r.pex_netlist, r.lvs_netlist, r.area_file, r.work_dir + "/" + cell + ".ext"})
    removeIfExists(p);
  // Magic writes the .ext file next to the layout it loaded, so it loads a copy in the work folder.
  fs::copy_file(mag, r.work_dir + "/" + cell + ".mag", fs::copy_options::overwrite_existing);
  std::string driver = r.work_dir + "/run_extract.tcl";
  writeFile(driver, "set wulk_cell {" + cell + "}\nset wulk_lvs {" + r.lvs_netlist + "}\nset wulk_pex {" +
                        r.pex_netlist + "}\nsource {" + script + "}\n");
  std::string out = r.work_dir + "/magic.stdout", err = r.work_dir + "/magic.stderr";
  // The kit's magicrc finds the technology file through $PDK_ROOT.
  ProcessResult pr = runProcess({"env", "PDK_ROOT=" + kit.pdk_root, magic, "-dnull", "-noconsole", "-rcfile",
                                 magicrc, "run_extract.tcl"},
                                r.work_dir, out, err);
  try {
    if (!pr.ok()) throw Error("magic ended with " + pr.describe() + " extracting " + cell + " (log: " + out + ")");
    readMagicOutput(r, out, err);
    checkNetlists(r, schematic);
    writeFile(r.area_file, areaFileText(r));
  } catch (const Error &) {
    // A failed extraction leaves no netlist or area behind for a later step to pick up.
    for (const auto &p : {r.pex_netlist, r.lvs_netlist, r.area_file}) {
      std::error_code ec;
      fs::remove(p, ec);
    }
    throw;
  }
  return r;
}

}  // namespace wulk::layout
