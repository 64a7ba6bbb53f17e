#include <gtest/gtest.h>

#include <set>

#include "liberty/Model.h"
#include "util/Error.h"

namespace {

using namespace wulk::liberty;

TEST(Model, TimingSenseWords) {
  for (TimingSense s : {TimingSense::positive_unate, TimingSense::negative_unate, TimingSense::non_unate})
    EXPECT_EQ(timingSenseFromString(toString(s)), s);
  EXPECT_STREQ(toString(TimingSense::negative_unate), "negative_unate");
  EXPECT_FALSE(timingSenseFromString("unate"));
  EXPECT_FALSE(timingSenseFromString(""));
}

TEST(Model, UnitsInSi) {
  struct Case {
    Unit u;
    double si;
  };
  const Case cases[] = {
      {{1, "ns"}, 1e-9},   {{100, "ps"}, 1e-10}, {{1, "pf"}, 1e-12}, {{1, "ff"}, 1e-15}, {{1, "pF"}, 1e-12},
      {{1, "nW"}, 1e-9},   {{10, "uW"}, 1e-5},   {{1, "mW"}, 1e-3},  {{1, "mA"}, 1e-3},  {{100, "uA"}, 1e-4},
      {{1, "kohm"}, 1e3},  {{1, "ohm"}, 1.0},    {{1, "V"}, 1.0},    {{10, "mV"}, 1e-2}, {{1, "Mohm"}, 1e6},
  };
  for (const auto &c : cases) EXPECT_NEAR(c.u.si(), c.si, c.si * 1e-12) << c.u.scale << c.u.suffix;
  EXPECT_THROW((Unit{1, "parsec"}.si()), wulk::Error);
  EXPECT_THROW((Unit{1, "xs"}.si()), wulk::Error);
  EXPECT_THROW((Unit{1, ""}.si()), wulk::Error);
}

TEST(Model, FindAndVoltageOf) {
  Library L;
  L.cells.resize(2);
  L.cells[0].name = "a";
  L.cells[1].name = "b";
  L.cells[1].pins.resize(1);
  L.cells[1].pins[0].name = "Y";
  L.cells[1].pg_pins.resize(1);
  L.cells[1].pg_pins[0].name = "VPWR";
  L.voltage_map = {{"VPWR", 1.8}, {"VGND", 0.0}};
  EXPECT_EQ(L.findCell("b"), &L.cells[1]);
  EXPECT_EQ(L.findCell("c"), nullptr);
  const Library &cl = L;
  EXPECT_EQ(cl.findCell("a"), &L.cells[0]);
  EXPECT_EQ(L.cells[1].findPin("Y"), &L.cells[1].pins[0]);
  EXPECT_EQ(L.cells[1].findPin("A"), nullptr);
  EXPECT_EQ(cl.cells[1].findPin("Y"), &L.cells[1].pins[0]);
  EXPECT_EQ(L.cells[1].findPgPin("VPWR"), &L.cells[1].pg_pins[0]);
  EXPECT_EQ(L.cells[1].findPgPin("VGND"), nullptr);
  EXPECT_EQ(L.voltageOf("VPWR").value_or(-1), 1.8);
  EXPECT_EQ(L.voltageOf("VGND").value_or(-1), 0.0);
  EXPECT_FALSE(L.voltageOf("KAPWR"));
  L.lu_table_templates.resize(2);
  L.lu_table_templates[0].name = "del_1_7_7";
  L.lu_table_templates[1].name = "vio_3_3_1";
  EXPECT_EQ(L.findTemplate("vio_3_3_1"), &L.lu_table_templates[1]);
  EXPECT_EQ(L.findTemplate("scalar"), nullptr);
}

TEST(Model, ArcIdOrderEqualityAndText) {
  ArcId a{"inv", "A", "Y", "combinational", ArcId::Edge::rise};
  ArcId b{"inv", "A", "Y", "combinational", ArcId::Edge::fall};
  ArcId c{"inv", "B", "Y", "combinational", ArcId::Edge::rise};
  EXPECT_TRUE(a == a);
  EXPECT_FALSE(a == b);
  EXPECT_TRUE(a < b);   // rise before fall
  EXPECT_FALSE(b < a);
  EXPECT_TRUE(a < c);
  EXPECT_FALSE(c < a);
  std::set<ArcId> s = {c, b, a, a};
  EXPECT_EQ(s.size(), 3u);
  EXPECT_EQ(a.str(), "inv/A->Y combinational rise");
  EXPECT_EQ(b.str(), "inv/A->Y combinational fall");
}

}  // namespace
