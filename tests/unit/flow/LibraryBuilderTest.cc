// LibraryBuilder and GateInputs on a stand-in kit library (tests/cases/sta/wulk_sta_test.lib, made-up
// values with the kit's structure) and made-up measurements.
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "flow/GateInputs.h"
#include "flow/LibraryBuilder.h"
#include "flow/CharRun.h"
#include "liberty/LibertyIO.h"
#include "util/Error.h"

namespace {

using wulk::flow::Measurements;
const std::string kBuf = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";
const std::string kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

wulk::liberty::Library standInKit() {
  return wulk::liberty::readLibertyFile(std::string(WULK_TESTS_DIR) + "/cases/sta/wulk_sta_test.lib");
}

wulk::flow::CellMeasurement cellMeasurement(const std::string &cell, const std::string &out, const std::string &sense,
                                            double scale) {
  wulk::flow::CellMeasurement cm;
  cm.cell = cell;
  wulk::flow::NldmArc a;
  a.related_pin = "A";
  a.pin = out;
  a.timing_sense = sense;
  a.index_1_s = {0.01e-9, 1.5e-9};
  a.index_2_F = {0.5e-15, 130e-15};
  // Every entry differs, and rise differs from fall.
  a.tables_s["cell_rise"] = {10e-12 * scale, 20e-12 * scale, 30e-12 * scale, 45e-12 * scale};
  a.tables_s["cell_fall"] = {11e-12 * scale, 23e-12 * scale, 37e-12 * scale, 52e-12 * scale};
  a.tables_s["rise_transition"] = {5e-12 * scale, 40e-12 * scale, 9e-12 * scale, 70e-12 * scale};
  a.tables_s["fall_transition"] = {4e-12 * scale, 35e-12 * scale, 8e-12 * scale, 66e-12 * scale};
  cm.arcs.push_back(a);
  cm.pin_caps["A"] = {2.0e-15, 2.2e-15};
  for (int st = 0; st < 2; ++st) {
    wulk::flow::LeakageState s;
    s.when = st ? "A" : "!A";
    s.inputs["A"] = st;
    s.pg_pin_current_A = {{"KAPWR", (1 + st) * 1e-12}, {"VPB", 2e-12}, {"VPWR", 0.0},
                          {"VGND", -(3 + st) * 1e-12}, {"VNB", 0.0}};
    for (const auto &[pg, i] : s.pg_pin_current_A) {
      double v = (pg == "VGND" || pg == "VNB") ? 0.0 : 1.8;
      s.pg_pin_power_W[pg] = v * i;
      s.total_W += v * i;
    }
    cm.leakage.push_back(s);
  }
  return cm;
}

Measurements measurements() {
  Measurements m;
  m.corner = "tt_025C_1v80";
  m.model_set = "set";
  m.char_results["set"]["extracted"][kBuf] = cellMeasurement(kBuf, "X", "positive_unate", 1.0);
  m.char_results["set"]["extracted"][kInv] = cellMeasurement(kInv, "Y", "negative_unate", 0.5);
  m.layout[kBuf].area_um2 = 3.75;
  m.layout[kInv].area_um2 = 3.5;
  return m;
}

wulk::flow::BuildChoice choice() {
  wulk::flow::BuildChoice c;
  c.library_name = "wulk_test";
  c.model_set = "set";
  c.cells = {kBuf, kInv};
  return c;
}

TEST(LibraryBuilder, TablesInLibraryUnitsOnTheMeasuredGrid) {
  auto lib = wulk::flow::buildLibrary(standInKit(), measurements(), choice());
  const auto *c = lib.findCell(kBuf);
  ASSERT_NE(c, nullptr);
  EXPECT_DOUBLE_EQ(*c->area, 3.75);
  const auto *x = c->findPin("X");
  ASSERT_EQ(x->timings.size(), 1u);
  const auto &t = x->timings[0];
  EXPECT_EQ(t.related_pin, "A");
  EXPECT_EQ(*t.timing_sense, wulk::liberty::TimingSense::positive_unate);
  ASSERT_TRUE(t.cell_rise && t.cell_fall && t.rise_transition && t.fall_transition);
  EXPECT_NEAR(t.cell_rise->at(1, 0), 0.030, 1e-12);   // ns
  EXPECT_NEAR(t.cell_fall->at(1, 0), 0.037, 1e-12);   // not swapped with rise
  EXPECT_NEAR(t.rise_transition->at(0, 1), 0.040, 1e-12);
  EXPECT_NEAR(t.fall_transition->at(0, 1), 0.035, 1e-12);
  EXPECT_NEAR(t.cell_rise->index_1[1], 1.5, 1e-12);
  EXPECT_NEAR(t.cell_rise->index_2[1], 0.130, 1e-12);  // pF
  EXPECT_NEAR(*x->max_capacitance, 0.130, 1e-12);
  const auto *inv = lib.findCell(kInv);
  EXPECT_EQ(*inv->findPin("Y")->timings[0].timing_sense, wulk::liberty::TimingSense::negative_unate);
  const auto *a = c->findPin("A");
  EXPECT_NEAR(*a->rise_capacitance, 0.0020, 1e-15);
  EXPECT_NEAR(*a->fall_capacitance, 0.0022, 1e-15);
  EXPECT_NEAR(*a->capacitance, 0.0021, 1e-15);
}

TEST(LibraryBuilder, LeakageTotalPerStateAndSplitPerPgPin) {
  auto lib = wulk::flow::buildLibrary(standInKit(), measurements(), choice());
  const auto *c = lib.findCell(kBuf);
  ASSERT_EQ(c->leakage_powers.size(), 2u);
  for (const auto &lp : c->leakage_powers) EXPECT_FALSE(lp.related_pg_pin.has_value());
  // State "A": KAPWR 2 pA and VPB 2 pA at 1.8 V = 7.2 pW = 0.0072 nW; state "!A": 5.4 pW.
  EXPECT_NEAR(c->leakage_powers[1].value, 0.0072, 1e-12);
  EXPECT_NEAR(c->leakage_powers[0].value, 0.0054, 1e-12);
  EXPECT_NEAR(*c->cell_leakage_power, 0.0063, 1e-12);
  // Written, read back: the split per pg_pin in amperes (current_unit 1mA in the kit).
  const std::string path = ::testing::TempDir() + "/builder_leakage.lib";
  wulk::liberty::writeLibertyFile(lib, path);
  auto back = wulk::liberty::readLibertyFile(path);
  auto cur = wulk::flow::writtenPgCurrents(back);
  EXPECT_NEAR(cur.at(kBuf).at("A").at("KAPWR"), 2e-12, 1e-24);
  EXPECT_NEAR(cur.at(kBuf).at("!A").at("KAPWR"), 1e-12, 1e-24);
  EXPECT_NEAR(cur.at(kBuf).at("A").at("VGND"), -4e-12, 1e-24);
  EXPECT_NEAR(cur.at(kBuf).at("A").at("VPB"), 2e-12, 1e-24);
  auto tot = wulk::flow::writtenStateLeakage(back);
  EXPECT_NEAR(tot.at(kBuf).at("A"), 7.2e-12, 1e-20);
  EXPECT_NEAR(tot.at(kBuf).at("!A"), 5.4e-12, 1e-20);
}

TEST(LibraryBuilder, LeftOutArcIsNotWritten) {
  auto ch = choice();
  ch.left_out_arcs.insert(wulk::flow::arcKey(kInv, "A", "Y"));
  auto lib = wulk::flow::buildLibrary(standInKit(), measurements(), ch);
  EXPECT_TRUE(lib.findCell(kInv)->findPin("Y")->timings.empty());
  EXPECT_EQ(lib.findCell(kBuf)->findPin("X")->timings.size(), 1u);
}

TEST(LibraryBuilder, LeftOutLeakageStateIsNotWrittenNorTheCellMean) {
  auto ch = choice();
  ch.left_out_states.insert(wulk::flow::stateKey(kBuf, "!A"));
  auto lib = wulk::flow::buildLibrary(standInKit(), measurements(), ch);
  const auto *buf = lib.findCell(kBuf);
  ASSERT_EQ(buf->leakage_powers.size(), 1u);
  EXPECT_EQ(*buf->leakage_powers[0].when, "A");
  EXPECT_FALSE(buf->cell_leakage_power);   // the mean over every state cannot be written
  int currents = 0;
  for (const auto &n : buf->extras.nodes) currents += n.name == "leakage_current" ? 1 : 0;
  EXPECT_EQ(currents, 1);
  // The other cell keeps both states and its mean.
  EXPECT_EQ(lib.findCell(kInv)->leakage_powers.size(), 2u);
  EXPECT_TRUE(lib.findCell(kInv)->cell_leakage_power);
}

TEST(LibraryBuilder, MissingMeasurementIsAnErrorNamingIt) {
  auto m = measurements();
  m.char_results["set"]["extracted"].erase(kInv);
  try {
    wulk::flow::buildLibrary(standInKit(), m, choice());
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_NE(std::string(e.what()).find("no extracted/set results for cell " + kInv), std::string::npos) << e.what();
  }
  m = measurements();
  m.char_results["set"]["extracted"][kBuf].arcs[0].tables_s.erase("fall_transition");
  EXPECT_THROW(wulk::flow::buildLibrary(standInKit(), m, choice()), wulk::Error);
  m = measurements();
  m.char_results["set"]["extracted"][kBuf].leakage[0].pg_pin_current_A.erase("VPB");
  EXPECT_THROW(wulk::flow::buildLibrary(standInKit(), m, choice()), wulk::Error);
}

TEST(GateInputs, UnseenPointsInterpolateTheWrittenTable) {
  auto lib = wulk::flow::buildLibrary(standInKit(), measurements(), choice());
  auto m = measurements();
  wulk::flow::DirectPoint d;
  d.cell = kBuf;
  d.related_pin = "A";
  d.pin = "X";
  d.table = "cell_fall";
  d.transition_s = 0.755e-9;     // middle of index_1
  d.load_F = 65.25e-15;          // middle of index_2
  d.value_s = 30e-12;
  m.unseen.push_back(d);
  auto pts = wulk::flow::unseenGatePoints(lib, m);
  ASSERT_EQ(pts.size(), 1u);
  // Bilinear middle of 11, 23, 37, 52 ps = 30.75 ps; the direct value is 30 ps.
  EXPECT_NEAR(pts[0].ours, 0.03075, 1e-9);
  EXPECT_NEAR(pts[0].direct, 0.030, 1e-12);
  EXPECT_EQ(pts[0].id.kind, wulk::check::TableKind::cell_fall);
}

// An arc on the stand-in kit's 7x7 grid (in SI) with one breakpoint added in the last interval of
// each axis (1.075 ns, 0.0912 pF) and one inside (0.0877 ns): 9x8. Entry (i, j) of table k is
// value(k, x1, x2), a function whose bilinear interpolation is not exact, so that every corner of
// every cell differs.
const std::vector<double> kKitI1{0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
const std::vector<double> kKitI2{0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093};
double value(int k, double x1_ns, double x2_pF) {
  return 1e-12 * (10 + k + 30 * x1_ns + 900 * x2_pF + 50 * x1_ns * x1_ns + 200 * x1_ns * x2_pF);
}
wulk::flow::NldmArc refinedArc(const std::string &out, const std::string &sense) {
  wulk::flow::NldmArc a;
  a.related_pin = "A";
  a.pin = out;
  a.timing_sense = sense;
  std::vector<double> i1 = kKitI1, i2 = kKitI2;
  i1.insert(i1.begin() + 6, 1.075);
  i1.insert(i1.begin() + 3, 0.0877);
  i2.insert(i2.begin() + 6, 0.0912);
  for (double x : i1) a.index_1_s.push_back(x * 1e-9);
  for (double x : i2) a.index_2_F.push_back(x * 1e-12);
  int k = 0;
  for (const char *name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    for (double x1 : i1)
      for (double x2 : i2) a.tables_s[name].push_back(value(k, x1, x2));
    ++k;
  }
  wulk::flow::AddedBreakpoint b;
  b.axis = 1;
  b.value = 1.075e-9;
  b.lower = 0.650743e-9;
  b.upper = 1.5e-9;
  b.tables = {"cell_fall"};
  a.added_breakpoints.push_back(b);
  return a;
}

Measurements refinedMeasurements() {
  Measurements m = measurements();
  m.char_results["set"]["extracted"][kBuf].arcs[0] = refinedArc("X", "positive_unate");
  m.char_results["set"]["extracted"][kInv].arcs[0] = refinedArc("Y", "negative_unate");
  m.netlist_kinds = {"extracted"};
  return m;
}

TEST(LibraryBuilder, WritesEachTableWithItsOwnIndexesWhereBreakpointsWereAdded) {
  auto lib = wulk::flow::buildLibrary(standInKit(), refinedMeasurements(), choice());
  const std::string path = ::testing::TempDir() + "/builder_own_index.lib";
  wulk::liberty::writeLibertyFile(lib, path);
  auto back = wulk::liberty::readLibertyFile(path);
  const auto &t = back.findCell(kInv)->findPin("Y")->timings.at(0);
  for (const auto *tab : {&*t.cell_rise, &*t.cell_fall, &*t.rise_transition, &*t.fall_transition}) {
    // A 9x8 table takes a template of its own size, named after the kit's 7x7 one.
    EXPECT_EQ(tab->template_name, "del_1_7_7_9x8");
    ASSERT_EQ(tab->index_1.size(), 9u) << path;
    ASSERT_EQ(tab->index_2.size(), 8u) << path;
    EXPECT_NEAR(tab->index_1[3], 0.0877, 1e-12);
    EXPECT_NEAR(tab->index_1[7], 1.075, 1e-12);
    EXPECT_NEAR(tab->index_1[8], 1.5, 1e-12);
    EXPECT_NEAR(tab->index_2[6], 0.0912, 1e-12);
    EXPECT_NEAR(tab->index_2[7], 0.13093, 1e-12);
  }
  // The added row and column hold their own values (cell_fall is table 1).
  EXPECT_NEAR(t.cell_fall->at(7, 6), value(1, 1.075, 0.0912) * 1e9, 1e-9);
  EXPECT_NEAR(t.cell_fall->at(8, 7), value(1, 1.5, 0.13093) * 1e9, 1e-9);
  EXPECT_NEAR(t.rise_transition->at(3, 0), value(2, 0.0877, 0.0005) * 1e9, 1e-9);
  // The derived template has the table's size and the kit template's variables; the kit's own
  // template is still written for the buffer's 7x7 tables.
  const auto *tpl = back.findTemplate("del_1_7_7_9x8");
  ASSERT_NE(tpl, nullptr);
  EXPECT_EQ(tpl->index_1.size(), 9u);
  EXPECT_EQ(tpl->index_2.size(), 8u);
  EXPECT_EQ(tpl->variable_1, "input_net_transition");
  EXPECT_EQ(tpl->variable_2, "total_output_net_capacitance");
  for (const auto &c : back.cells)
    for (const auto &p : c.pins)
      for (const auto &tm : p.timings)
        for (const auto *tab : {&*tm.cell_rise, &*tm.cell_fall, &*tm.rise_transition, &*tm.fall_transition}) {
          const auto *own = back.findTemplate(tab->template_name);
          ASSERT_NE(own, nullptr) << tab->template_name;
          EXPECT_EQ(own->index_1.size(), tab->index_1.size()) << c.name;
          EXPECT_EQ(own->index_2.size(), tab->index_2.size()) << c.name;
        }
  EXPECT_NEAR(*back.findCell(kInv)->findPin("Y")->max_capacitance, 0.13093, 1e-12);
}

TEST(LibraryBuilder, BreakpointsThatDoNotIncreaseAreAnError) {
  auto m = refinedMeasurements();
  std::swap(m.char_results["set"]["extracted"][kBuf].arcs[0].index_2_F[1],
            m.char_results["set"]["extracted"][kBuf].arcs[0].index_2_F[2]);
  try {
    wulk::flow::buildLibrary(standInKit(), m, choice());
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "cell(" + kBuf + ")/pin(X)/timing(related_pin A): index_2 of cell_rise does not increase at entry 2");
  }
}

TEST(LibraryBuilder, TemplateWhoseAxesAreNotTransitionByLoadIsAnError) {
  auto kit = standInKit();
  for (auto &t : kit.lu_table_templates)
    if (t.name == "del_1_7_7") std::swap(t.variable_1, t.variable_2);
  try {
    wulk::flow::buildLibrary(kit, refinedMeasurements(), choice());
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "cell(" + kBuf +
                                         ")/pin(X)/timing(related_pin A): lu_table_template del_1_7_7 has variable_1 "
                                         "'total_output_net_capacitance' and variable_2 'input_net_transition'; the "
                                         "measured tables are input_net_transition by total_output_net_capacitance");
  }
}

// Bilinear interpolation on the refined grid (ns, pF), table k, written out here apart from liberty::Table.
double bilinear(int k, double a1, double b1, double a2, double b2, double x1, double x2) {
  double f1 = (x1 - a1) / (b1 - a1), f2 = (x2 - a2) / (b2 - a2);
  return (1 - f1) * (1 - f2) * value(k, a1, a2) + f1 * (1 - f2) * value(k, b1, a2) + (1 - f1) * f2 * value(k, a1, b2) +
         f1 * f2 * value(k, b1, b2);
}

TEST(GateInputs, UnseenPointsInterpolateATableWithAddedBreakpointsOffTheGrid) {
  const auto m0 = refinedMeasurements();
  auto lib = wulk::flow::buildLibrary(standInKit(), m0, choice());
  struct Case {
    const char *table;
    int k;
    double x1, x2;                 // ns, pF
    double a1, b1, a2, b2;         // the cell of the refined grid that holds it
  };
  const std::vector<Case> cases{
      // The last interval of both axes: past the added breakpoints 1.075 ns and 0.0912 pF.
      {"cell_fall", 1, 1.3, 0.11, 1.075, 1.5, 0.0912, 0.13093},
      // The last kit interval of index_1 below its added breakpoint, an inner interval of index_2.
      {"cell_rise", 0, 0.9, 0.03, 0.650743, 1.075, 0.0204652, 0.0517641},
      // Beside the inner added breakpoint 0.0877 ns, on each side of it.
      {"rise_transition", 2, 0.07, 0.002, 0.0531329, 0.0877, 0.00126468, 0.00319885},
      {"fall_transition", 3, 0.1, 0.06, 0.0877, 0.122474, 0.0517641, 0.0912},
  };
  for (const auto &c : cases) {
    auto m = m0;
    wulk::flow::DirectPoint d;
    d.cell = kInv;
    d.related_pin = "A";
    d.pin = "Y";
    d.table = c.table;
    d.transition_s = c.x1 * 1e-9;
    d.load_F = c.x2 * 1e-12;
    d.value_s = 50e-12;
    m.unseen.push_back(d);
    auto pts = wulk::flow::unseenGatePoints(lib, m);
    ASSERT_EQ(pts.size(), 1u);
    const double want = bilinear(c.k, c.a1, c.b1, c.a2, c.b2, c.x1, c.x2) * 1e9;  // ns
    EXPECT_NEAR(pts[0].ours, want, 1e-12) << c.table << " at " << c.x1 << " ns, " << c.x2 << " pF";
    // Not the value on the kit's grid alone: the added breakpoints change it.
    EXPECT_NE(pts[0].ours, value(c.k, c.x1, c.x2) * 1e9);
  }
}

TEST(GateInputs, KitMedianPicksTheKitsBreakpointsByValue) {
  const auto kit = standInKit();
  auto pairs = wulk::flow::kitMedianPairs(kit, refinedMeasurements(), {"extracted"});
  ASSERT_EQ(pairs.size(), 8u);
  for (const auto &p : pairs) {
    ASSERT_EQ(p.ours.index_1.size(), 7u) << p.id.str();
    ASSERT_EQ(p.ours.index_2.size(), 7u) << p.id.str();
    ASSERT_EQ(p.ours.values.size(), 49u) << p.id.str();
    const int k = static_cast<int>(p.id.kind);
    for (std::size_t i = 0; i < 7; ++i) {
      EXPECT_NEAR(p.ours.index_1[i], kKitI1[i], 1e-12);
      EXPECT_NEAR(p.ours.index_2[i], kKitI2[i], 1e-12);
      for (std::size_t j = 0; j < 7; ++j)
        EXPECT_NEAR(p.ours.at(i, j), value(k, kKitI1[i], kKitI2[j]) * 1e9, 1e-12)
            << p.id.str() << " [" << i << "][" << j << "]";
    }
  }
  // A grid without one of the kit's breakpoints is an error naming it.
  auto m = refinedMeasurements();
  auto &a = m.char_results["set"]["extracted"][kBuf].arcs[0];
  a.index_1_s[1] *= 1.001;
  try {
    wulk::flow::kitMedianPairs(kit, m, {"extracted"});
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()),
              kBuf + "/A->X cell_rise (extracted): our table lacks the kit's index_1 breakpoint 0.0230506");
  }
}

TEST(GateInputs, IndependentPointsAreFoundInTheWrittenTableByValue) {
  auto m = refinedMeasurements();
  auto lib = wulk::flow::buildLibrary(standInKit(), m, choice());
  // Kit grid point [6][6] (1.5 ns, 0.13093 pF) is [8][7] in the written 9x8 table; [5][1] stays [5][1]
  // only when no breakpoint lies below it: 0.650743 ns is row 6 there.
  wulk::flow::IndependentValue v;
  v.cell = kInv;
  v.kind = "table";
  v.entry = "pin(Y)/timing(A)/cell_fall[6][6]";
  v.transition_s = 1.5e-9;
  v.load_F = 0.13093e-12;
  v.value = value(1, 1.5, 0.13093);
  m.independent.push_back(v);
  v.entry = "pin(Y)/timing(A)/rise_transition[5][1]";
  v.transition_s = 0.650743e-9;
  v.load_F = 0.00126468e-12;
  v.value = 2 * value(2, 0.650743, 0.00126468);
  m.independent.push_back(v);
  // The cell's pin capacitance runs, which gate g requires of every cell it judges.
  for (const char *k : {"rise_capacitance", "fall_capacitance"}) {
    wulk::flow::IndependentValue c;
    c.cell = kInv;
    c.kind = "capacitance";
    c.entry = std::string("pin(A)/") + k;
    c.value = std::string(k) == "rise_capacitance" ? 2.0e-15 : 2.2e-15;
    m.independent.insert(m.independent.begin(), c);
  }
  auto all = wulk::flow::selfCheckEntries(lib, m);
  std::vector<wulk::check::SelfCheckGate::Entry> e;
  for (const auto &x : all)
    if (x.name.find("/timing(") != std::string::npos) e.push_back(x);
  ASSERT_EQ(e.size(), 2u);
  EXPECT_EQ(e[0].name, "cell(" + kInv + ")/pin(Y)/timing(A)/cell_fall[8][7]");
  EXPECT_NEAR(e[0].written, value(1, 1.5, 0.13093), 1e-21);
  EXPECT_EQ(e[1].name, "cell(" + kInv + ")/pin(Y)/timing(A)/rise_transition[6][1]");
  EXPECT_NEAR(e[1].written, value(2, 0.650743, 0.00126468), 1e-21);
  EXPECT_NEAR(e[1].rerun, 2 * e[1].written, 1e-21);
  // A point that is no breakpoint of the written table is an error.
  m.independent.resize(m.independent.size() - 1);
  v.transition_s = 0.7e-9;
  m.independent.push_back(v);
  try {
    wulk::flow::selfCheckEntries(lib, m);
    FAIL();
  } catch (const wulk::Error &x) {
    EXPECT_EQ(std::string(x.what()), "cell(" + kInv +
                                         ")/pin(Y)/timing(A)/rise_transition[5][1]: the independent run's point (0.7, "
                                         "0.00126468) is not a breakpoint of the written table");
  }
}

}  // namespace
