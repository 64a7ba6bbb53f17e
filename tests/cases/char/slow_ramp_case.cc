// Slow-ramp case of the arc sweep on a kit cell: one ngspice session with the kit's models (the deck
// trimmed to the cell's devices) and the kit's netlist, one point at the cell's largest input_net_transition and largest load, with
// the driver waveform's times multiplied by --ramp-scale: the mutation that once aborted ngspice
// ("Timestep too small" at the end of the 1.5 ns ramp made 1.25x slower). The point must finish,
// switch and settle within 2 % of the rail before the falling ramp and at the stop time
// (runArcSweep throws otherwise). Prints the point and a verdict line; exits 1 on any failure,
// naming the deck and its log.
//
// usage: wulk_slow_ramp_case --cell C --run DIR --ramp-scale S [--models ngspice|combined]

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

#include "char/ArcSweep.h"
#include "char/KitHeader.h"
#include "char/KitSetup.h"
#include "check/Spec.h"
#include "liberty/LibertyIO.h"
#include "spice/ModelDeck.h"
#include "spice/Waveforms.h"
#include "util/Error.h"
#include "util/Kit.h"
#include "util/OptionList.h"

namespace ch = wulk::characterisation;

namespace {

// The deck's node of a port, as runArcSweep names it.
std::string node(const std::string &port) {
  std::string s = "n_" + port;
  for (auto &c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::string fmt(const char *f, double x) {
  char b[64];
  std::snprintf(b, sizeof b, f, x);
  return b;
}

int run(const std::vector<std::string> &args) {
  const char *usage = "usage: wulk_slow_ramp_case --cell C --run DIR --ramp-scale S [--models ngspice|combined]";
  wulk::OptionList o("slow_ramp_case", args, {"cell", "run", "ramp-scale", "models"}, usage);
  const std::string cell_name = o.required("cell");
  const std::string scale_text = o.required("ramp-scale");
  char *end = nullptr;
  const double scale = std::strtod(scale_text.c_str(), &end);
  if (end == scale_text.c_str() || *end || !(scale > 0.0)) throw wulk::Error("--ramp-scale '" + scale_text + "' is not a positive number");
  auto spec = wulk::Spec::load(wulk::Spec::defaultPath());
  auto kit = wulk::Kit::locate(spec);
  const std::string models = o.get("models", spec.string("model_set"));
  auto lib = wulk::liberty::readLibertyFile(kit.file(spec.string("kit.liberty")));
  auto header = ch::readKitHeader(lib, {cell_name});
  const auto &kc = header.cell(cell_name);
  auto setup = ch::setupForCell(header, kc, kit, spec, models, o.required("run"));
  for (auto &t : setup.driver.times_s) t *= scale;
  auto cell = ch::netlistForCell(kc, kit.file(spec.string("kit.spice")));
  // The models the cell uses, trimmed from the kit's section as the main job does.
  wulk::spice::ModelDeckRequest deck;
  deck.lib_file = kit.file(spec.string("kit.models." + models));
  deck.section = setup.model_section;
  deck.netlists = {cell.extractTo(o.required("run") + "/" + cell_name + ".cell.spice")};
  deck.out_path = o.required("run") + "/models.lib.spice";
  setup.model_lib = wulk::spice::ModelDeck::write(deck).path;
  if (kc.arcs.empty()) throw wulk::Error("cell " + cell_name + " has no arc");
  const auto &arc = kc.arcs.front();

  std::vector<ch::SweepPoint> points{{arc.index_1_s.back(), arc.index_2_F.back()}};
  std::string label = "slowramp_" + cell_name + "_" + arc.related_pin + "-" + arc.pin + "_x" + scale_text;
  auto res = ch::runArcSweep(setup, cell, arc.related_pin, arc.pin, points, label);

  const double swing = setup.logic_high_V - setup.logic_low_V;
  for (std::size_t k = 0; k < res.points.size(); ++k) {
    const auto &p = res.points[k];
    // What runArcSweep's 2 % check saw, as fractions of the swing: each edge's run's output at its
    // stop time, against the rail it went to.
    auto atStop = [&](const std::string &path) {
      auto w = wulk::spice::Waveforms::readWrdata(path);
      return wulk::spice::valueAt(w.scale(), w.column("v(" + node(arc.pin) + ")"), p.timing.stop_s);
    };
    double rise_stop = atStop(p.wave_path), fall_stop = atStop(p.wave_path_fall);
    double rail1 = p.input_rise.edge.output_edge == wulk::spice::Edge::rise ? setup.logic_high_V : setup.logic_low_V;
    double rail2 = p.input_fall.edge.output_edge == wulk::spice::Edge::rise ? setup.logic_high_V : setup.logic_low_V;
    std::cout << "ramp x" << scale_text << ": kit transition " << fmt("%.6g", p.point.transition_s * 1e9)
              << " ns, its ramp made " << scale_text << "x slower: " << fmt("%.6g", p.timing.ramp_s * 1e9) << " ns; load " << fmt("%.6g", p.point.load_F * 1e12)
              << " pF, TMAX " << fmt("%.6g", p.timing.tmax_s * 1e12) << " ps, settle "
              << fmt("%.6g", p.timing.settle_s * 1e9) << " ns, stop " << fmt("%.6g", p.timing.stop_s * 1e9)
              << " ns; delay rise-in " << fmt("%.6g", p.input_rise.edge.delay * 1e12) << " ps, fall-in "
              << fmt("%.6g", p.input_fall.edge.delay * 1e12) << " ps; off the rail "
              << fmt("%.3g", std::fabs(rise_stop - rail1) / swing * 100) << " % at the input-rise run's stop, "
              << fmt("%.3g", std::fabs(fall_stop - rail2) / swing * 100) << " % at the input-fall run's stop\n";
  }
  std::cout << "slow ramp x" << scale_text << " " << cell_name << ": PASS (deck " << res.control_path << ")\n";
  return 0;
}

}  // namespace

int main(int argc, char **argv) {
  try {
    return run(std::vector<std::string>(argv + 1, argv + argc));
  } catch (const std::exception &e) {
    std::cout << "slow ramp: FAIL: " << e.what() << "\n";
    return 1;
  }
}
