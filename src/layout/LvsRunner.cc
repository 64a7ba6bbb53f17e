#include "layout/LvsRunner.h"

#include <filesystem>

#include "check/Spec.h"
#include "layout/NetgenInput.h"
#include "layout/SpiceSubckt.h"
#include "util/Error.h"
#include "util/Kit.h"
#include "util/Process.h"

namespace fs = std::filesystem;

namespace wulk::layout {

LvsResult runLvs(const Kit &kit, const Spec &spec, const std::string &cell, const std::string &run_dir,
                 const LvsOptions &options) {
  if (cell.empty()) throw Error("no cell name given");
  if (run_dir.empty()) throw Error("no run folder given");
  LvsResult r;
  r.cell = cell;
  std::string run = absolutePath(run_dir);
  r.netlist = absolutePath(options.netlist.empty() ? run + "/" + cell + ".lvs.spice" : options.netlist);
  requireNetgenInput(r.netlist, "extracted netlist");
  r.setup = kit.file(spec.string("kit.netgen_setup"));
  std::string netgen = options.netgen;
  if (netgen.find('/') == std::string::npos) {
    netgen = findOnPath(options.netgen);
    if (netgen.empty()) throw Error("'" + options.netgen + "' is not on PATH");
  } else if (!fs::exists(netgen)) {
    throw Error("program " + netgen + " does not exist");
  }
  SpiceSubckt extracted = SpiceSubckt::read(r.netlist, cell);

  std::string work = run + "/lvs-" + cell;
  std::string schematicText;
  if (options.schematic.empty()) {
    std::string kitSpice = kit.file(spec.string("kit.spice"));
    schematicText = SpiceSubckt::cut(readFile(kitSpice), kitSpice, cell);
    r.schematic = work + "/" + cell + ".sch.spice";
  } else {
    r.schematic = absolutePath(options.schematic);
    requireNetgenInput(r.schematic, "schematic netlist");
  }
  SpiceSubckt schematic = options.schematic.empty() ? SpiceSubckt::parse(schematicText, r.schematic, cell)
                                                    : SpiceSubckt::read(r.schematic, cell);

  fs::create_directories(work);
  if (options.schematic.empty()) writeFile(r.schematic, schematicText);
  r.report = work + "/" + cell + ".lvs.out";
  r.stdout_path = work + "/netgen.stdout";
  r.stderr_path = work + "/netgen.stderr";
  std::error_code ec;
  fs::remove(r.report, ec);
  if (ec) throw Error("cannot remove old report " + r.report + ": " + ec.message());

  LvsEvidence e;
  e.cell = cell;
  e.report_path = r.report;
  e.netgen = runProcess({netgen, "-batch", "lvs", r.netlist + " " + cell, r.schematic + " " + cell, r.setup,
                         r.report},
                        work, r.stdout_path, r.stderr_path);
  if (fs::is_regular_file(r.report)) e.report_text = readFile(r.report);
  e.extracted_ports = extracted.ports;
  e.schematic_ports = schematic.ports;
  r.verdict = LvsVerdict::judge(e);
  return r;
}

}  // namespace wulk::layout
