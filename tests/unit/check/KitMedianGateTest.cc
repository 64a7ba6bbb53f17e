#include <gtest/gtest.h>

#include <limits>
#include <vector>

#include "GateReport.h"
#include "check/KitMedianGate.h"
#include "check/Spec.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using wulk::check::KitMedianGate;
using wulk::check::NetlistKind;
using wulk::check::TableId;
using wulk::check::TableKind;
using wulk::check::test::lineWith;
using wulk::check::test::report;

const KitMedianGate::Limits kLimits{10.0, 25.0};
constexpr double kNs = 1e-9;

TableId id(const std::string &cell, TableKind k = TableKind::cell_rise, NetlistKind n = NetlistKind::extracted) {
  return TableId{cell, "A", "Y", k, n};
}

// A 2x2 table on the kit's first breakpoints, values in ns.
wulk::liberty::Table table(const std::vector<double> &values) {
  wulk::liberty::Table t;
  t.index_1 = {0.01, 0.0230506};
  t.index_2 = {0.0005, 0.00134725};
  t.values = values;
  return t;
}

const std::vector<double> kKit = {0.1, 0.2, 0.3, 0.4};

// Our table: every kit value times (1 + pct/100), so the median |error| is |pct|.
KitMedianGate::TablePair scaled(const TableId &tid, double pct) {
  std::vector<double> ours;
  for (double v : kKit) ours.push_back(v * (1.0 + pct / 100.0));
  return {tid, table(ours), table(kKit)};
}

// Our table with the given relative error (in %) per entry.
KitMedianGate::TablePair withErrors(const TableId &tid, const std::vector<double> &pct) {
  std::vector<double> ours;
  for (std::size_t i = 0; i < kKit.size(); ++i) ours.push_back(kKit[i] * (1.0 + pct[i] / 100.0));
  return {tid, table(ours), table(kKit)};
}

TEST(KitMedianGate, ExtractedJustInsidePassesBothSides) {
  for (double pct : {9.99, -9.99}) {
    auto r = KitMedianGate::run({scaled(id("c"), pct)}, kLimits, kNs);
    EXPECT_TRUE(r.pass) << "median " << pct << " % against limit 10 %\n" << report(r);
    EXPECT_TRUE(r.misses.empty());
  }
}

TEST(KitMedianGate, ExtractedJustPastFailsBothSides) {
  for (double pct : {10.01, -10.01}) {
    auto r = KitMedianGate::run({scaled(id("c"), pct)}, kLimits, kNs);
    EXPECT_FALSE(r.pass) << "median " << pct << " % against limit 10 %\n" << report(r);
    ASSERT_EQ(r.misses.size(), 1u);
    EXPECT_EQ(r.misses[0].name, id("c").str());
    EXPECT_NE(r.misses[0].reason.find("median |err| 10.010 %"), std::string::npos) << r.misses[0].reason;
  }
}

TEST(KitMedianGate, PlainNetlistUsesItsOwnLimit) {
  auto plain = id("c", TableKind::cell_fall, NetlistKind::plain);
  for (double pct : {24.99, -24.99, 20.0}) {
    auto r = KitMedianGate::run({scaled(plain, pct)}, kLimits, kNs);
    EXPECT_TRUE(r.pass) << "plain median " << pct << " % against limit 25 %\n" << report(r);
  }
  for (double pct : {25.01, -25.01}) {
    auto r = KitMedianGate::run({scaled(plain, pct)}, kLimits, kNs);
    EXPECT_FALSE(r.pass) << "plain median " << pct << " % against limit 25 %\n" << report(r);
  }
  auto r = KitMedianGate::run({scaled(id("c"), 20.0)}, kLimits, kNs);
  EXPECT_FALSE(r.pass) << "extracted median 20 % against limit 10 %\n" << report(r);
}

TEST(KitMedianGate, VerdictIsOnTheMedianNotTheWorst) {
  // |errors| {0, 0, 1, 50} %: median 0.5 %, worst 50 %.
  for (auto errs : {std::vector<double>{0, 0, 1, 50}, std::vector<double>{50, 1, 0, 0}}) {
    auto r = KitMedianGate::run({withErrors(id("c"), errs)}, kLimits, kNs);
    EXPECT_TRUE(r.pass) << report(r);
    EXPECT_NE(lineWith(r, "PASS").find("median |err| 0.500 %"), std::string::npos) << report(r);
    EXPECT_NE(lineWith(r, "PASS").find("worst +50.000 %"), std::string::npos) << report(r);
  }
}

TEST(KitMedianGate, MedianOfEvenCountOnUnequalErrorsBothOrders) {
  // |errors| {1, 3, 20, 30} %: median 11.5 % fails; the lower middle value (3 %) would pass.
  for (auto errs : {std::vector<double>{1, -3, 20, -30}, std::vector<double>{-30, 20, -3, 1}}) {
    auto r = KitMedianGate::run({withErrors(id("c"), errs)}, kLimits, kNs);
    EXPECT_FALSE(r.pass) << report(r);
    EXPECT_NE(lineWith(r, "FAIL").find("median |err| 11.500 %"), std::string::npos) << report(r);
  }
  // |errors| {1, 3, 16, 30} %: median 9.5 % passes; the upper middle value (16 %) would fail.
  for (auto errs : {std::vector<double>{1, -3, 16, -30}, std::vector<double>{-30, 16, -3, 1}}) {
    auto r = KitMedianGate::run({withErrors(id("c"), errs)}, kLimits, kNs);
    EXPECT_TRUE(r.pass) << report(r);
  }
}

TEST(KitMedianGate, ReportGivesMedianAndWorstInPercentAndPicoseconds) {
  // Entry (index_1 0.0230506, index_2 0.0005) is 0.3 ns in the kit; ours 0.33 ns: +10 %, +30 ps.
  auto r = KitMedianGate::run({{id("c"), table({0.1, 0.2, 0.33, 0.4}), table(kKit)}}, kLimits, kNs);
  ASSERT_TRUE(r.pass) << report(r);
  const std::string l = lineWith(r, "PASS " + id("c").str());
  EXPECT_NE(l.find("median |err| 0.000 % (0.000 ps)"), std::string::npos) << l;
  EXPECT_NE(l.find("worst +10.000 % at (index_1 0.0230506, index_2 0.0005)"), std::string::npos) << l;
  EXPECT_NE(l.find("worst +30.000 ps at (index_1 0.0230506, index_2 0.0005)"), std::string::npos) << l;
  EXPECT_NE(l.find("limit 10.000 %"), std::string::npos) << l;
  EXPECT_EQ(r.lines.back(), "GATE kit_median: PASS (1 of 1 tables within limit)");
}

TEST(KitMedianGate, WorstEntryFoundInBothOrders) {
  auto a = KitMedianGate::run({{id("c"), table({0.09, 0.21, 0.3, 0.4}), table(kKit)}}, kLimits, kNs);
  EXPECT_NE(lineWith(a, "PASS").find("worst -10.000 % at (index_1 0.01, index_2 0.0005)"), std::string::npos)
      << report(a);
  auto b = KitMedianGate::run({{id("c"), table({0.1, 0.2, 0.3, 0.44}), table(kKit)}}, kLimits, kNs);
  EXPECT_NE(lineWith(b, "PASS").find("worst +10.000 % at (index_1 0.0230506, index_2 0.00134725)"),
            std::string::npos)
      << report(b);
  EXPECT_NE(lineWith(b, "PASS").find("worst +40.000 ps"), std::string::npos) << report(b);
}

TEST(KitMedianGate, OneTableMissesAmongSeveralEachSide) {
  for (double pct : {10.01, -10.01}) {
    std::vector<KitMedianGate::TablePair> ts = {scaled(id("a"), 5.0), scaled(id("b"), pct), scaled(id("c"), -5.0)};
    auto r = KitMedianGate::run(ts, kLimits, kNs);
    EXPECT_FALSE(r.pass) << report(r);
    ASSERT_EQ(r.misses.size(), 1u) << report(r);
    EXPECT_EQ(r.misses[0].name, id("b").str());
    EXPECT_EQ(r.misses[0].kind, wulk::check::UnmetKind::arc);
    EXPECT_EQ(r.lines.back(), "GATE kit_median: FAIL (2 of 3 tables within limit)");
  }
  for (double pct : {25.01, -25.01}) {
    auto plain = id("b", TableKind::fall_transition, NetlistKind::plain);
    std::vector<KitMedianGate::TablePair> ts = {scaled(id("a"), 5.0), scaled(plain, pct),
                                                scaled(id("c", TableKind::rise_transition, NetlistKind::plain), 24.0)};
    auto r = KitMedianGate::run(ts, kLimits, kNs);
    EXPECT_FALSE(r.pass) << report(r);
    ASSERT_EQ(r.misses.size(), 1u) << report(r);
    EXPECT_EQ(r.misses[0].name, plain.str());
  }
}

TEST(KitMedianGate, OneDimensionalTable) {
  wulk::liberty::Table k, o;
  k.index_1 = {0.01, 0.1, 1.0};
  k.values = {1, 2, 3};
  o = k;
  o.values = {1.05, 2.0, 3.3};
  auto r = KitMedianGate::run({{id("c"), o, k}}, kLimits, kNs);
  EXPECT_TRUE(r.pass) << report(r);
  EXPECT_NE(lineWith(r, "PASS").find("worst +10.000 % at (index_1 1)"), std::string::npos) << report(r);
}

TEST(KitMedianGate, DifferentGridsAreAnError) {
  auto p = scaled(id("c"), 1.0);
  p.ours.index_2[1] = 0.0013;
  try {
    KitMedianGate::run({p}, kLimits, kNs);
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "kit median gate, table " + id("c").str() +
                                         ": grids differ at index_2[1]: ours 0.0013, the kit's 0.00134725");
  }
  auto q = scaled(id("c"), 1.0);
  q.kit.index_1.push_back(0.05);
  EXPECT_THROW(KitMedianGate::run({q}, kLimits, kNs), wulk::Error);
}

TEST(KitMedianGate, GarbledInputIsAnError) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(KitMedianGate::run({}, kLimits, kNs), wulk::Error);
  auto a = scaled(id("c"), 1.0);
  a.ours.values[2] = nan;
  EXPECT_THROW(KitMedianGate::run({a}, kLimits, kNs), wulk::Error);
  auto b = scaled(id("c"), 1.0);
  b.ours.values.pop_back();
  EXPECT_THROW(KitMedianGate::run({b}, kLimits, kNs), wulk::Error);
  auto c = scaled(id("c"), 1.0);
  c.kit.values[0] = 0.0;
  EXPECT_THROW(KitMedianGate::run({c}, kLimits, kNs), wulk::Error);
  auto d = scaled(id("c"), 1.0);
  d.kit.index_1[0] = nan;
  d.ours.index_1[0] = nan;
  EXPECT_THROW(KitMedianGate::run({d}, kLimits, kNs), wulk::Error);
  EXPECT_THROW(KitMedianGate::run({scaled(id("c"), 1.0), scaled(id("c"), 2.0)}, kLimits, kNs), wulk::Error);
  EXPECT_THROW(KitMedianGate::run({scaled(id("c"), 1.0)}, {nan, 25.0}, kNs), wulk::Error);
  EXPECT_THROW(KitMedianGate::run({scaled(id("c"), 1.0)}, {10.0, 0.0}, kNs), wulk::Error);
  EXPECT_THROW(KitMedianGate::run({scaled(id("c"), 1.0)}, kLimits, 0.0), wulk::Error);
}

TEST(KitMedianGate, LimitsFromSpec) {
  std::string p = ::testing::TempDir() + "/kit_median_spec.json";
  wulk::writeFile(p, R"({"limits":{"kit_median_extracted_pct":7.5,"kit_median_plain_pct":21}})");
  auto l = KitMedianGate::Limits::fromSpec(wulk::Spec::load(p));
  EXPECT_DOUBLE_EQ(l.extracted_pct, 7.5);
  EXPECT_DOUBLE_EQ(l.plain_pct, 21.0);
  wulk::writeFile(p, R"({"limits":{"kit_median_extracted_pct":7.5}})");
  EXPECT_THROW(KitMedianGate::Limits::fromSpec(wulk::Spec::load(p)), wulk::Error);
}

TEST(KitMedianGate, WiderBoundForAClassWithinTwiceTheLimit) {
  const std::string p = ::testing::TempDir() + "/kit_median_wider.json";
  auto spec = [&](const std::string &wider) {
    wulk::writeFile(p, R"({"limits":{"kit_median_extracted_pct":10,"kit_median_plain_pct":25},)"
                       R"("wider_bounds":{"kit_median_extracted_pct":)" + wider + "}}");
    return wulk::Spec::load(p);
  };
  const std::string rest = R"(,"class":"c","reason":"r","applies_to":{"cells":["c"],"netlist_kind":"extracted"}})";
  auto l = KitMedianGate::Limits::fromSpec(spec(R"({"value":20)" + rest));
  EXPECT_DOUBLE_EQ(l.extracted_pct, 10.0);
  ASSERT_TRUE(l.extracted_class);
  EXPECT_DOUBLE_EQ(l.extracted_class->value, 20.0);
  EXPECT_DOUBLE_EQ(l.plain_pct, 25.0);
  // Just past twice the limit, and not above the limit: refused.
  EXPECT_THROW(KitMedianGate::Limits::fromSpec(spec(R"({"value":20.01)" + rest)), wulk::Error);
  EXPECT_THROW(KitMedianGate::Limits::fromSpec(spec(R"({"value":10)" + rest)), wulk::Error);
  // No measured reason written: refused.
  EXPECT_THROW(KitMedianGate::Limits::fromSpec(spec(R"({"value":15,"class":"c","applies_to":{"cells":["c"]}})")),
               wulk::Error);
  // No class in machine form, an empty one, or an unknown netlist kind or key: refused.
  EXPECT_THROW(KitMedianGate::Limits::fromSpec(spec(R"({"value":15,"class":"c","reason":"r"})")), wulk::Error);
  EXPECT_THROW(KitMedianGate::Limits::fromSpec(spec(R"({"value":15,"class":"c","reason":"r","applies_to":{"cells":[]}})")),
               wulk::Error);
  EXPECT_THROW(KitMedianGate::Limits::fromSpec(
                   spec(R"({"value":15,"class":"c","reason":"r","applies_to":{"cells":["c"],"netlist_kind":"cdl"}})")),
               wulk::Error);
  EXPECT_THROW(KitMedianGate::Limits::fromSpec(
                   spec(R"({"value":15,"class":"c","reason":"r","applies_to":{"cells":["c"],"timing":"x"}})")),
               wulk::Error);
}

// The wider bound is enforced where its class is named: a table of another cell, or of the other
// netlist kind, is judged by the specification's own limit.
TEST(KitMedianGate, WiderBoundAppliesOnlyToItsClass) {
  KitMedianGate::Limits l{10.0, 25.0};
  wulk::check::ClassBound b;
  b.value = 20.0;
  b.cells = {"c"};
  b.netlist = NetlistKind::extracted;
  l.extracted_class = b;
  auto in_class = scaled(id("c"), 15.0);   // 15 % off: within the class bound, past the limit
  auto other_cell = scaled(id("d"), 15.0);
  auto r = KitMedianGate::run({in_class, other_cell}, l, kNs);
  EXPECT_FALSE(r.pass);
  ASSERT_EQ(r.misses.size(), 1u);
  EXPECT_EQ(r.misses[0].name, id("d").str());
  ASSERT_TRUE(r.misses[0].subject);
  EXPECT_EQ(r.misses[0].subject->cell, "d");
  EXPECT_EQ(r.misses[0].subject->related_pin, "A");
  // Past the class bound itself: a miss for the class too.
  for (double pct : {20.01, -20.01}) EXPECT_FALSE(KitMedianGate::run({scaled(id("c"), pct)}, l, kNs).pass) << pct;
  for (double pct : {19.99, -19.99}) EXPECT_TRUE(KitMedianGate::run({scaled(id("c"), pct)}, l, kNs).pass) << pct;
  // The plain netlist of the class's cell is not in the class (extracted only): 25 % holds there.
  TableId plain = id("c");
  plain.netlist = NetlistKind::plain;
  EXPECT_FALSE(KitMedianGate::run({scaled(plain, 25.01)}, l, kNs).pass);
  EXPECT_TRUE(KitMedianGate::run({scaled(plain, 24.99)}, l, kNs).pass);
}

}  // namespace
