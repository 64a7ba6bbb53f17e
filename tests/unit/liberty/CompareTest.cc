#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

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

// Liberty text of one cell `c` with input pins A and B and output Y: `cell_groups` go into the cell
// (leakage groups), `y_groups` into pin Y (timing groups). The numbers are made up.
std::string oneCell(const std::vector<std::string> &cell_groups, const std::vector<std::string> &y_groups) {
  std::string s = "library (w) {\n  cell (c) {\n";
  for (const auto &g : cell_groups) s += "    " + g + "\n";
  s += "    pin (A) { direction : input; }\n    pin (B) { direction : input; }\n"
       "    pin (Y) {\n      direction : output;\n      function : \"A&B\";\n";
  for (const auto &g : y_groups) s += "      " + g + "\n";
  return s + "    }\n  }\n}\n";
}

// A timing group on pin Y; `attrs` holds its attributes besides related_pin, the table its cell_rise.
std::string timing(const std::string &related_pin, const std::string &attrs, const std::string &cell_rise) {
  return "timing () { related_pin : \"" + related_pin + "\"; " + attrs + " cell_rise (scalar) { values(\"" +
         cell_rise + "\"); } }";
}

// Both orders: the differences of (x, y) and of (y, x).
struct BothOrders {
  std::vector<Diff> ab, ba;
};
BothOrders compareText(const std::string &x, const std::string &y) {
  Library a = readLibertyText(x, "a.lib"), b = readLibertyText(y, "b.lib");
  return {Compare::libraries(a, b, Compare::Tolerances()), Compare::libraries(b, a, Compare::Tolerances())};
}

// Two timing groups of pin Y with the same related_pin, told apart only by `when`.
const std::string kWhenB = timing("A", "timing_sense : positive_unate; when : \"B\";", "0.1");
const std::string kWhenNotB = timing("A", "timing_sense : positive_unate; when : \"!B\";", "0.2");

TEST(Compare, TimingGroupsDifferingOnlyInWhenDiffer) {
  const std::string changed = timing("A", "timing_sense : positive_unate; when : \"C\";", "0.1");
  auto d = compareText(oneCell({}, {kWhenB, kWhenNotB}), oneCell({}, {changed, kWhenNotB}));
  ASSERT_EQ(d.ab.size(), 2u) << joined(d.ab);
  EXPECT_EQ(d.ab[0].str(), "cell(c)/pin(Y)/timing(related_pin A, when B): present vs absent");
  EXPECT_EQ(d.ab[1].str(), "cell(c)/pin(Y)/timing(related_pin A, when C): absent vs present");
  ASSERT_EQ(d.ba.size(), 2u) << joined(d.ba);
  EXPECT_EQ(d.ba[0].str(), "cell(c)/pin(Y)/timing(related_pin A, when C): present vs absent");
  EXPECT_EQ(d.ba[1].str(), "cell(c)/pin(Y)/timing(related_pin A, when B): absent vs present");
}

TEST(Compare, TimingGroupWithAndWithoutWhenDiffer) {
  const std::string no_when = timing("A", "timing_sense : positive_unate;", "0.1");
  auto d = compareText(oneCell({}, {kWhenB}), oneCell({}, {no_when}));
  ASSERT_EQ(d.ab.size(), 2u) << joined(d.ab);
  EXPECT_EQ(d.ab[0].str(), "cell(c)/pin(Y)/timing(related_pin A, when B): present vs absent");
  EXPECT_EQ(d.ab[1].str(), "cell(c)/pin(Y)/timing(related_pin A): absent vs present");
  EXPECT_EQ(d.ba.size(), 2u) << joined(d.ba);
}

// Groups are paired by related_pin, timing_type and when, not by position: the same set in another
// order is equal, and a value differing in one group is reported on that group, not on its neighbour.
TEST(Compare, SameTimingGroupsInAnotherOrderAreEqual) {
  auto d = compareText(oneCell({}, {kWhenB, kWhenNotB}), oneCell({}, {kWhenNotB, kWhenB}));
  EXPECT_TRUE(d.ab.empty()) << joined(d.ab);
  EXPECT_TRUE(d.ba.empty()) << joined(d.ba);
  const std::string not_b_changed = timing("A", "timing_sense : positive_unate; when : \"!B\";", "0.25");
  auto e = compareText(oneCell({}, {kWhenB, kWhenNotB}), oneCell({}, {not_b_changed, kWhenB}));
  ASSERT_EQ(e.ab.size(), 1u) << joined(e.ab);
  EXPECT_EQ(e.ab[0].str(), "cell(c)/pin(Y)/timing(related_pin A, when !B)/cell_rise values[0]: 0.2 vs 0.25 (25 %)");
  ASSERT_EQ(e.ba.size(), 1u) << joined(e.ba);
  EXPECT_EQ(e.ba[0].str(), "cell(c)/pin(Y)/timing(related_pin A, when !B)/cell_rise values[0]: 0.25 vs 0.2 (20 %)");
}

// Each identifying or text attribute of a timing group, changed alone, is a difference.
TEST(Compare, EachIdentifyingAttributeOfATimingGroupCounts) {
  const std::string base = timing("A", "timing_sense : positive_unate; timing_type : combinational; when : \"B\"; "
                                       "sdf_cond : \"B == 1'b1\";", "0.1");
  const struct {
    std::string changed, first;
  } cases[] = {
      {timing("B", "timing_sense : positive_unate; timing_type : combinational; when : \"B\"; "
                   "sdf_cond : \"B == 1'b1\";", "0.1"),
       "cell(c)/pin(Y)/timing(related_pin A, when B): present vs absent"},
      {timing("A", "timing_sense : positive_unate; timing_type : combinational_rise; when : \"B\"; "
                   "sdf_cond : \"B == 1'b1\";", "0.1"),
       "cell(c)/pin(Y)/timing(related_pin A, when B): present vs absent"},
      {timing("A", "timing_sense : negative_unate; timing_type : combinational; when : \"B\"; "
                   "sdf_cond : \"B == 1'b1\";", "0.1"),
       "cell(c)/pin(Y)/timing(related_pin A, when B)/timing_sense: positive_unate vs negative_unate"},
      {timing("A", "timing_sense : positive_unate; timing_type : combinational; when : \"B\"; "
                   "sdf_cond : \"B == 1'b0\";", "0.1"),
       "cell(c)/pin(Y)/timing(related_pin A, when B)/sdf_cond: B == 1'b1 vs B == 1'b0"},
  };
  for (const auto &c : cases) {
    auto d = compareText(oneCell({}, {base}), oneCell({}, {c.changed}));
    ASSERT_FALSE(d.ab.empty()) << c.changed;
    EXPECT_EQ(d.ab[0].str(), c.first) << joined(d.ab);
    EXPECT_FALSE(d.ba.empty()) << c.changed;
  }
}

TEST(Compare, LeakagePowerGroupsPairedByWhenAndRelatedPgPin) {
  const std::string a1 = "leakage_power () { when : \"A&B\"; value : 0.5; }";
  const std::string a2 = "leakage_power () { when : \"!A&B\"; value : 0.7; }";
  const std::string a3 = "leakage_power () { when : \"A&B\"; related_pg_pin : \"VPWR\"; value : 0.3; }";
  auto same = compareText(oneCell({a1, a2, a3}, {}), oneCell({a3, a2, a1}, {}));
  EXPECT_TRUE(same.ab.empty()) << joined(same.ab);
  EXPECT_TRUE(same.ba.empty()) << joined(same.ba);
  // Only the when of one group differs.
  const std::string a1_when = "leakage_power () { when : \"A&!B\"; value : 0.5; }";
  auto w = compareText(oneCell({a1, a2}, {}), oneCell({a1_when, a2}, {}));
  ASSERT_EQ(w.ab.size(), 2u) << joined(w.ab);
  EXPECT_EQ(w.ab[0].str(), "cell(c)/leakage_power(when A&B): present vs absent");
  EXPECT_EQ(w.ab[1].str(), "cell(c)/leakage_power(when A&!B): absent vs present");
  EXPECT_EQ(w.ba.size(), 2u) << joined(w.ba);
  // Only the related_pg_pin of one group differs.
  const std::string a3_pin = "leakage_power () { when : \"A&B\"; related_pg_pin : \"KAPWR\"; value : 0.3; }";
  auto p = compareText(oneCell({a1, a3}, {}), oneCell({a1, a3_pin}, {}));
  ASSERT_EQ(p.ab.size(), 2u) << joined(p.ab);
  EXPECT_EQ(p.ab[0].str(), "cell(c)/leakage_power(when A&B, related_pg_pin VPWR): present vs absent");
  EXPECT_EQ(p.ab[1].str(), "cell(c)/leakage_power(when A&B, related_pg_pin KAPWR): absent vs present");
  EXPECT_EQ(p.ba.size(), 2u) << joined(p.ba);
}

// Groups the model keeps as read (leakage_current as Wulk writes it, internal_power, timing groups
// without related_pin) are paired by their when, related_pin, related_pg_pin and timing_type too.
TEST(Compare, KeptGroupsPairedByTheirIdentifyingAttributes) {
  auto lc = [](const std::string &when, const std::string &ma) {
    return "leakage_current () { when : \"" + when + "\"; pg_current (VPWR) { value : " + ma + "; } }";
  };
  auto same = compareText(oneCell({lc("A", "1e-9"), lc("!A", "2e-9")}, {}),
                          oneCell({lc("!A", "2e-9"), lc("A", "1e-9")}, {}));
  EXPECT_TRUE(same.ab.empty()) << joined(same.ab);
  EXPECT_TRUE(same.ba.empty()) << joined(same.ba);
  // The when strings swapped between the two groups (their values stay): two values differ.
  auto swapped = compareText(oneCell({lc("A", "1e-9"), lc("!A", "2e-9")}, {}),
                             oneCell({lc("!A", "1e-9"), lc("A", "2e-9")}, {}));
  ASSERT_EQ(swapped.ab.size(), 2u) << joined(swapped.ab);
  EXPECT_EQ(swapped.ab[0].str(), "cell(c)/leakage_current(when A)/pg_current(VPWR)/value: 1e-09 vs 2e-09 (1e+02 %)");
  EXPECT_EQ(swapped.ab[1].str(), "cell(c)/leakage_current(when !A)/pg_current(VPWR)/value: 2e-09 vs 1e-09 (50 %)");
  EXPECT_EQ(swapped.ba.size(), 2u) << joined(swapped.ba);
  // One group's when changed.
  auto changed = compareText(oneCell({lc("A", "1e-9")}, {}), oneCell({lc("B", "1e-9")}, {}));
  ASSERT_EQ(changed.ab.size(), 2u) << joined(changed.ab);
  EXPECT_EQ(changed.ab[0].str(), "cell(c)/leakage_current(when A): present vs absent");
  EXPECT_EQ(changed.ab[1].str(), "cell(c)/leakage_current(when B): absent vs present");
  // internal_power groups of one pin, paired by related_pin and when.
  auto ip = [](const std::string &rel, const std::string &when, const std::string &v) {
    return "internal_power () { related_pin : \"" + rel + "\"; when : \"" + when + "\"; rise_power (scalar) { values(\"" +
           v + "\"); } }";
  };
  auto ips = compareText(oneCell({}, {ip("A", "B", "1"), ip("A", "!B", "2")}), oneCell({}, {ip("A", "!B", "2"), ip("A", "B", "1")}));
  EXPECT_TRUE(ips.ab.empty()) << joined(ips.ab);
  EXPECT_TRUE(ips.ba.empty()) << joined(ips.ba);
  auto ipw = compareText(oneCell({}, {ip("A", "B", "1")}), oneCell({}, {ip("A", "!B", "1")}));
  ASSERT_EQ(ipw.ab.size(), 2u) << joined(ipw.ab);
  EXPECT_EQ(ipw.ab[0].str(), "cell(c)/pin(Y)/internal_power(related_pin A, when B): present vs absent");
  EXPECT_EQ(ipw.ab[1].str(), "cell(c)/pin(Y)/internal_power(related_pin A, when !B): absent vs present");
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
