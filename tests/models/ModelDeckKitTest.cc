// Kit test of spice::ModelDeck (CTest label `models`; needs ngspice and the kit in $PDK_ROOT): for
// each cell of spec.json and each model set compared, the same transient of the cell runs once with
// `.lib <kit file> <section>` and once with the trimmed deck, and every vector of the two runs must
// be equal within relative 1e-6 at every time point. It prints the load times ngspice measured.
// Shared with the main path: the kit header (pg_pins, input, output) and the cell's subckt cut from
// the kit netlist (char::CellNetlist); the deck templates and the comparison are its own.

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "char/BoolFunction.h"
#include "char/KitHeader.h"
#include "char/KitSetup.h"
#include "check/Spec.h"
#include "liberty/LibertyIO.h"
#include "spice/DeckTemplate.h"
#include "spice/ModelDeck.h"
#include "spice/NgspiceRunner.h"
#include "spice/Waveforms.h"
#include "util/Error.h"
#include "util/Kit.h"
#include "util/Process.h"

namespace {

namespace fs = std::filesystem;
namespace ch = wulk::characterisation;
using wulk::spice::DeckTemplate;
using wulk::spice::Waveforms;

constexpr double kRelTol = 1e-6;  // the figure: equal results, relative 1e-6

struct Case {
  std::string model_set, cell;
};
void PrintTo(const Case &c, std::ostream *os) { *os << c.model_set << " " << c.cell; }

std::vector<Case> specCases() {
  auto spec = wulk::Spec::load(wulk::Spec::defaultPath());
  std::vector<Case> out;
  for (const auto &set : spec.strings("model_sets_compared"))
    for (const auto &cell : spec.strings("cells")) out.push_back({set, cell});
  return out;
}

// What ngspice's `rusage netloadtime netpreptime netparsetime` printed, in seconds.
struct LoadTimes {
  double load_s = -1, prep_s = -1, parse_s = -1;
};

double logNumber(const std::string &log, const std::string &label, const std::string &what) {
  std::size_t p = log.find(label);
  if (p == std::string::npos) throw wulk::Error(what + ": no '" + label + "' in the ngspice log");
  if (log.find(label, p + 1) != std::string::npos) throw wulk::Error(what + ": '" + label + "' twice in the ngspice log");
  std::istringstream in(log.substr(p + label.size()));
  double v = 0;
  if (!(in >> v)) throw wulk::Error(what + ": no number after '" + label + "' in the ngspice log");
  return v;
}

struct DeckRun {
  Waveforms waves;
  LoadTimes times;
  std::string log_path;
};

// Linear interpolation of (xs, ys) at x, xs ascending; x within [xs.front(), xs.back()].
double interpolate(const std::vector<double> &xs, const std::vector<double> &ys, double x) {
  auto it = std::lower_bound(xs.begin(), xs.end(), x);
  if (it == xs.end()) return ys.back();
  std::size_t i = static_cast<std::size_t>(it - xs.begin());
  if (*it == x || i == 0) return ys[i];
  double t = (x - xs[i - 1]) / (xs[i] - xs[i - 1]);
  return ys[i - 1] + t * (ys[i] - ys[i - 1]);
}

class ModelDeckKit : public ::testing::TestWithParam<Case> {};

TEST(ModelDeckKitSpec, NamesCellsAndModelSets) {
  // The parameterised cases below come from these lists; an empty list would run no case.
  auto spec = wulk::Spec::load(wulk::Spec::defaultPath());
  EXPECT_FALSE(spec.strings("cells").empty());
  EXPECT_FALSE(spec.strings("model_sets_compared").empty());
}

TEST_P(ModelDeckKit, TransientOnFullSectionEqualsTrimmedDeck) {
  const Case &c = GetParam();
  auto spec = wulk::Spec::load(wulk::Spec::defaultPath());
  auto kit = wulk::Kit::locate(spec);
  const std::string run_dir = std::string(WULK_MODEL_DECK_RUNS) + "/" + c.model_set + "_" + c.cell;
  fs::remove_all(run_dir);
  fs::create_directories(run_dir);

  auto lib = wulk::liberty::readLibertyFile(kit.file(spec.string("kit.liberty")));
  auto header = ch::readKitHeader(lib, {c.cell});
  const ch::KitCell &kc = header.cell(c.cell);
  ASSERT_FALSE(kc.inputs.empty()) << c.cell << " has no input";
  auto netlist = ch::netlistForCell(kc, kit.file(spec.string("kit.spice")));
  std::string cell_path = netlist.extractTo(run_dir + "/" + c.cell + ".spice");

  const std::string model_lib = kit.file(spec.string("kit.models." + c.model_set));
  const std::string section = spec.string("corner.model_section");
  auto deck = wulk::spice::ModelDeck::write({model_lib, section, {cell_path}, run_dir + "/models_" + section + ".lib"});

  // The circuit and its vectors: supplies at the pg_pins' voltages, the input between the output's
  // related ground and power voltages.
  auto supply = DeckTemplate::named("model_deck_check.supply.sp");
  std::string supplies, vectors = "v(" + kc.inputs.front() + ") v(" + kc.output + ")";
  double low = 0, high = 0;
  bool have_low = false, have_high = false;
  for (const auto &p : kc.pg_pins) {
    supplies += supply.fill({{"PIN", p.name}, {"VOLTS", std::to_string(p.voltage_V)}});
    vectors += " i(v" + p.name + ")";
    if (p.name == kc.related_ground_pin) low = p.voltage_V, have_low = true;
    if (p.name == kc.related_power_pin) high = p.voltage_V, have_high = true;
  }
  ASSERT_TRUE(have_low && have_high) << c.cell << ": related_power_pin or related_ground_pin is not a pg_pin";
  std::string ports;
  for (const auto &p : netlist.ports) ports += (ports.empty() ? "" : " ") + p;
  // The first input is driven; the others are held where the output follows it (the function's
  // Boolean difference), so that the transient switches the cell in either deck.
  std::string sides;
  for (const auto &[pin, v] : ch::BoolFunction(kc.function, c.cell).sensitize(kc.inputs.front(), kc.inputs))
    sides += "VSIDE_" + pin + " " + pin + " 0 " + std::to_string(v ? high : low) + "\n";
  if (sides.empty()) sides = "* (none)\n";
  std::ostringstream temp;
  temp << spec.number("corner.temperature_C");

  wulk::spice::NgspiceRunner runner("ngspice", run_dir, kit.file(spec.string("kit.spinit." + c.model_set)));
  auto runOne = [&](const std::string &name, const std::string &models) {
    std::string title = c.cell + ", " + c.model_set + " " + section + ", " + name;
    std::string circuit = DeckTemplate::named("model_deck_check.cir.sp")
                              .fill({{"TITLE", title},
                                     {"MODEL_LIB", models},
                                     {"MODEL_SECTION", section},
                                     {"CELL_NETLIST", cell_path},
                                     {"TEMP_C", temp.str()},
                                     {"SUPPLIES", supplies},
                                     {"INPUT", kc.inputs.front()},
                                     {"SIDE_INPUTS", sides},
                                     {"LOW", std::to_string(low)},
                                     {"HIGH", std::to_string(high)},
                                     {"OUTPUT", kc.output},
                                     {"PORTS", ports},
                                     {"SUBCKT", netlist.subckt}});
    wulk::writeFile(run_dir + "/" + name + ".cir", circuit);
    std::string control = DeckTemplate::named("model_deck_check.control.sp")
                              .fill({{"TITLE", title},
                                     {"CIRCUIT", name + ".cir"},
                                     {"OUTFILE", name + ".txt"},
                                     {"VECTORS", vectors}});
    auto r = runner.run(name + ".sp", control, {name + ".txt"});
    std::string what = "ngspice deck " + r.deck_path + " (log " + r.log_path + ")";
    LoadTimes t{logNumber(r.log, "Netlist loading time=", what), logNumber(r.log, "Subckt and Param expansion time=", what),
                logNumber(r.log, "Netlist parsing time=", what)};
    return DeckRun{Waveforms::readWrdata(run_dir + "/" + name + ".txt"), t, r.log_path};
  };
  DeckRun full = runOne("full", model_lib);
  DeckRun trimmed = runOne("trimmed", deck.path);

  std::ostringstream report;
  report << c.model_set << " " << section << ", " << c.cell << ":\n"
         << "  full section " << model_lib << ": load " << full.times.load_s << " s, subckt and param expansion "
         << full.times.prep_s << " s, parse " << full.times.parse_s << " s\n"
         << "  trimmed deck " << deck.path << ": load " << trimmed.times.load_s << " s, subckt and param expansion "
         << trimmed.times.prep_s << " s, parse " << trimmed.times.parse_s << " s\n  devices:";
  for (const auto &d : deck.devices) report << " " << d;
  report << "\n  files included whole:\n";
  for (const auto &f : deck.files_included) report << "    " << f << "\n";
  report << "  statements copied from:\n";
  for (const auto &f : deck.files_copied_from) report << "    " << f << "\n";
  report << "  files left out: " << deck.files_left_out.size() << "\n";
  std::cout << report.str();
  wulk::writeFile(run_dir + "/load_times.txt", report.str());

  // The two runs against each other, vector by vector and point by point.
  ASSERT_EQ(full.waves.names(), trimmed.waves.names()) << full.log_path << " vs " << trimmed.log_path;
  const auto &tf = full.waves.scale(), &tt = trimmed.waves.scale();
  std::vector<double> times = tf;
  bool same_points = tf == tt;
  if (!same_points) {
    ADD_FAILURE() << "time points differ (" << tf.size() << " full, " << tt.size() << " trimmed); compared on their union";
    times.insert(times.end(), tt.begin(), tt.end());
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    double lo = std::max(tf.front(), tt.front()), hi = std::min(tf.back(), tt.back());
    times.erase(std::remove_if(times.begin(), times.end(), [&](double x) { return x < lo || x > hi; }), times.end());
  }
  int misses = 0;
  double worst = 0;
  for (std::size_t k = 1; k < full.waves.names().size(); ++k) {
    const std::string &name = full.waves.names()[k];
    const auto &a = full.waves.column(name), &b = trimmed.waves.column(name);
    for (std::size_t i = 0; i < times.size(); ++i) {
      double va = same_points ? a[i] : interpolate(tf, a, times[i]);
      double vb = same_points ? b[i] : interpolate(tt, b, times[i]);
      double diff = std::fabs(va - vb), scale = std::max(std::fabs(va), std::fabs(vb));
      if (scale > 0) worst = std::max(worst, diff / scale);
      if (diff > kRelTol * scale) {
        if (++misses <= 10)
          ADD_FAILURE() << name << " at t=" << times[i] << " s: full " << va << ", trimmed " << vb << " (relative "
                        << diff / scale << " > " << kRelTol << ")";
      }
    }
  }
  EXPECT_EQ(misses, 0) << "points outside relative " << kRelTol << "; runs in " << run_dir;
  std::cout << "  " << times.size() << " time points, " << full.waves.names().size() - 1
            << " vectors, largest relative difference " << worst << " (limit " << kRelTol << ")\n";
}

INSTANTIATE_TEST_SUITE_P(Spec, ModelDeckKit, ::testing::ValuesIn(specCases()),
                         [](const ::testing::TestParamInfo<Case> &i) { return i.param.model_set + "_" + i.param.cell; });

}  // namespace
