#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "liberty/Compare.h"
#include "liberty/LibertyIO.h"

namespace {

using namespace wulk::liberty;
using Diff = Compare::Difference;

std::string casePath(const std::string &name) { return std::string(WULK_TESTS_DIR) + "/cases/liberty/" + name; }

Library small() { return readLibertyFile(casePath("small.lib")); }

double &cellRise(Library &L, std::size_t i, std::size_t j) {
  Table &t = *L.findCell("inv_a")->findPin("Y")->timings.at(0).cell_rise;
  return t.values.at(i * t.index_2.size() + j);
}

std::string joined(const std::vector<Diff> &d) {
  std::string s;
  for (const auto &x : d) s += x.str() + "\n";
  return s;
}

TEST(Compare, SameLibraryHasNoDifference) {
  Library a = small(), b = small();
  EXPECT_TRUE(Compare::libraries(a, b, Compare::Tolerances()).empty());
}

TEST(Compare, MessageNamesSectionAndBothValues) {
  Library a = small(), b = small();
  cellRise(b, 1, 2) = 0.3255;  // 0.31 in a
  auto d = Compare::libraries(a, b, Compare::Tolerances());
  ASSERT_EQ(d.size(), 1u) << joined(d);
  EXPECT_EQ(d[0].kind, Diff::Kind::value);
  EXPECT_EQ(d[0].str(), "cell(inv_a)/pin(Y)/timing(related_pin A)/cell_rise values[1][2]: 0.31 vs 0.3255 (5 %)");
  EXPECT_EQ(d[0].va, 0.31);
  EXPECT_EQ(d[0].vb, 0.3255);
}

// Relative tolerance of 5 % of the larger value: a difference of 4.9 % of the larger value
// passes and 5.1 % fails, with the larger value first or second.
TEST(Compare, RelativeToleranceJustInsideAndJustOutsideOnEachSide) {
  Compare::Tolerances tol;
  tol.time = {0.05, 0.0};
  const double base = 0.31;
  const struct {
    double factor;
    bool inside;
  } cases[] = {{1.0 / (1.0 - 0.049), true}, {1.0 - 0.049, true}, {1.0 / (1.0 - 0.051), false}, {1.0 - 0.051, false}};
  for (const auto &c : cases) {
    double factor = c.factor;
    bool inside = c.inside;
    Library a = small(), b = small();
    cellRise(b, 1, 2) = base * factor;
    auto ab = Compare::libraries(a, b, tol), ba = Compare::libraries(b, a, tol);
    EXPECT_EQ(ab.size(), inside ? 0u : 1u) << "factor " << factor << "\n" << joined(ab);
    EXPECT_EQ(ba.size(), inside ? 0u : 1u) << "factor " << factor << "\n" << joined(ba);
    if (!inside && ab.size() == 1 && ba.size() == 1) {
      EXPECT_EQ(ab[0].va, base);
      EXPECT_EQ(ab[0].vb, base * factor);
      EXPECT_EQ(ba[0].va, base * factor);
      EXPECT_EQ(ba[0].vb, base);
    }
  }
}

TEST(Compare, AbsoluteToleranceJustInsideAndJustOutsideOnEachSide) {
  Compare::Tolerances tol;
  tol.capacitance = {0.0, 1e-4};
  const double base = 0.0021;  // pin A capacitance
  for (double delta : {0.99e-4, -0.99e-4, 1.01e-4, -1.01e-4}) {
    bool inside = std::fabs(delta) < 1e-4;
    Library a = small(), b = small();
    b.findCell("inv_a")->findPin("A")->capacitance = base + delta;
    auto ab = Compare::libraries(a, b, tol), ba = Compare::libraries(b, a, tol);
    EXPECT_EQ(ab.size(), inside ? 0u : 1u) << "delta " << delta << "\n" << joined(ab);
    EXPECT_EQ(ba.size(), inside ? 0u : 1u) << "delta " << delta << "\n" << joined(ba);
    if (!inside && !ab.empty()) {
      EXPECT_EQ(ab[0].path, "cell(inv_a)/pin(A)/capacitance");
    }
  }
}

TEST(Compare, KindsUseTheirOwnTolerance) {
  Compare::Tolerances tol;
  tol.time = {0.5, 0.0};
  Library a = small(), b = small();
  b.findCell("inv_a")->area = 3.6;
  cellRise(b, 0, 0) = 0.035;
  b.findCell("inv_a")->leakage_powers[0].value = 0.0012;
  auto d = Compare::libraries(a, b, tol);
  ASSERT_EQ(d.size(), 2u) << joined(d);
  EXPECT_EQ(d[0].path, "cell(inv_a)/area");
  EXPECT_EQ(d[1].path, "cell(inv_a)/leakage_power(when A, related_pg_pin VDD)/value");
}

TEST(Compare, MissingAndExtraCellsPinsArcsAndAttributes) {
  Library a = small(), b = small();
  b.cells.erase(b.cells.begin() + 1);                         // dff_b only in a
  Cell &inv = *b.findCell("inv_a");
  inv.pins.erase(inv.pins.begin());                           // pin A only in a
  inv.findPin("Y")->timings.push_back(inv.findPin("Y")->timings[0]);
  inv.findPin("Y")->timings.back().related_pin = "B";         // an arc only in b
  inv.area.reset();                                           // area only in a
  inv.findPin("Y")->function = "(A)";                         // text differs
  auto d = Compare::libraries(a, b, Compare::Tolerances());
  std::string all = joined(d);
  EXPECT_NE(all.find("cell(inv_a)/area: 3.5 vs absent\n"), std::string::npos) << all;
  EXPECT_NE(all.find("cell(inv_a)/pin(A): present vs absent\n"), std::string::npos) << all;
  EXPECT_NE(all.find("cell(inv_a)/pin(Y)/function: (!A) vs (A)\n"), std::string::npos) << all;
  EXPECT_NE(all.find("cell(inv_a)/pin(Y)/timing(related_pin B): absent vs present\n"), std::string::npos) << all;
  EXPECT_NE(all.find("cell(dff_b): present vs absent\n"), std::string::npos) << all;
  EXPECT_EQ(d.size(), 5u) << all;
  // The other way round, missing and extra swap.
  auto r = Compare::libraries(b, a, Compare::Tolerances());
  std::string rall = joined(r);
  EXPECT_NE(rall.find("cell(inv_a)/area: absent vs 3.5\n"), std::string::npos) << rall;
  EXPECT_NE(rall.find("cell(dff_b): absent vs present\n"), std::string::npos) << rall;
  EXPECT_NE(rall.find("cell(inv_a)/pin(Y)/timing(related_pin B): present vs absent\n"), std::string::npos) << rall;
}

TEST(Compare, TableShapesAndExtras) {
  Library a = small(), b = small();
  Table &t = *b.findCell("inv_a")->findPin("Y")->timings.at(0).cell_fall;
  t.index_2.push_back(0.5);
  t.values = {1, 2, 3, 4, 5, 6, 7, 8};
  ast::Node &ip = b.findCell("inv_a")->findPin("A")->extras.nodes.at(0);
  ip.children.at(0).children.at(1).values.at(0).text = "0.003, 0.0045";
  auto d = Compare::libraries(a, b, Compare::Tolerances());
  std::string all = joined(d);
  EXPECT_NE(all.find("cell(inv_a)/pin(Y)/timing(related_pin A)/cell_fall index_2: 3 entries vs 4 entries\n"),
            std::string::npos) << all;
  EXPECT_NE(all.find("cell(inv_a)/pin(Y)/timing(related_pin A)/cell_fall values: 6 entries vs 8 entries\n"),
            std::string::npos) << all;
  EXPECT_NE(all.find("cell(inv_a)/pin(A)/internal_power()/rise_power(pwr_2)/values[1]: 0.004 vs 0.0045"),
            std::string::npos) << all;
  Compare::Tolerances no_extras;
  no_extras.extras = false;
  auto e = Compare::libraries(a, b, no_extras);
  EXPECT_EQ(e.size(), 2u) << joined(e);
}

TEST(Compare, LibraryLevelItems) {
  Library a = small(), b = small();
  b.time_unit = Unit{1000, "ps"};
  b.voltage_map[1].second = 0.1;
  b.nom_voltage = 1.6;
  auto d = Compare::libraries(a, b, Compare::Tolerances());
  std::string all = joined(d);
  ASSERT_EQ(d.size(), 2u) << all;
  EXPECT_EQ(d[0].str(), "library/nom_voltage: 1.5 vs 1.6 (6.7 %)");
  EXPECT_EQ(d[1].str(), "library/voltage_map(VSS): 0 vs 0.1");
  b.time_unit = Unit{1, "ps"};
  auto e = Compare::libraries(a, b, Compare::Tolerances());
  EXPECT_EQ(e.at(0).str(), "library/time_unit: 1ns vs 1ps");
}

TEST(Compare, AgreeAtTheEdges) {
  EXPECT_TRUE(Compare::agree(1.0, 1.0, {}));
  EXPECT_FALSE(Compare::agree(1.0, 1.0 + 1e-15, {}));
  EXPECT_TRUE(Compare::agree(100.0, 101.0, {0.01, 0.0}));
  EXPECT_TRUE(Compare::agree(101.0, 100.0, {0.01, 0.0}));
  EXPECT_FALSE(Compare::agree(100.0, 101.5, {0.01, 0.0}));
  EXPECT_FALSE(Compare::agree(101.5, 100.0, {0.01, 0.0}));
  EXPECT_TRUE(Compare::agree(0.0, 0.5, {0.0, 0.5}));
  EXPECT_FALSE(Compare::agree(0.0, 0.5000001, {0.0, 0.5}));
}

}  // namespace
