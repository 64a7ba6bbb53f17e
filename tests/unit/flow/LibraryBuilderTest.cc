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

TEST(CharRun, UnseenPointsAreIntervalMiddlesIncludingTheLastInterval) {
  const std::vector<double> i1{1, 2, 4, 8}, i2{10, 30, 70};
  auto p = wulk::flow::unseenPoints(i1, i2, {{0, 0}, {2, 1}});
  ASSERT_EQ(p.size(), 2u);
  EXPECT_DOUBLE_EQ(p[0].first, 1.5);
  EXPECT_DOUBLE_EQ(p[0].second, 20.0);
  EXPECT_DOUBLE_EQ(p[1].first, 6.0);   // last interval of axis 1
  EXPECT_DOUBLE_EQ(p[1].second, 50.0);  // last interval of axis 2
  EXPECT_THROW(wulk::flow::unseenPoints(i1, i2, {{3, 0}}), wulk::Error);
  EXPECT_THROW(wulk::flow::unseenPoints(i1, i2, {{0, 2}}), wulk::Error);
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

}  // namespace
