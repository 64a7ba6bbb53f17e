#include <gtest/gtest.h>

#include "check/TableId.h"
#include "check/UnmetRow.h"

namespace {

using namespace wulk::check;

TEST(TableId, NamesAndOrder) {
  TableId a{"c", "A", "Y", TableKind::fall_transition, NetlistKind::plain};
  EXPECT_EQ(a.str(), "c/A->Y fall_transition (plain)");
  TableId b = a;
  EXPECT_TRUE(a == b);
  b.netlist = NetlistKind::extracted;
  EXPECT_FALSE(a == b);
  EXPECT_TRUE(b < a || a < b);
}

TEST(TableId, KindsReadBackFromTheirNames) {
  for (TableKind k : {TableKind::cell_rise, TableKind::cell_fall, TableKind::rise_transition,
                      TableKind::fall_transition})
    EXPECT_EQ(tableKindFromString(toString(k)), k);
  for (NetlistKind k : {NetlistKind::extracted, NetlistKind::plain}) EXPECT_EQ(netlistKindFromString(toString(k)), k);
  for (UnmetKind k : {UnmetKind::cell, UnmetKind::arc, UnmetKind::corner, UnmetKind::format, UnmetKind::fault,
                      UnmetKind::figure, UnmetKind::gate})
    EXPECT_EQ(unmetKindFromString(toString(k)), k);
  EXPECT_FALSE(tableKindFromString("rise_constraint").has_value());
  EXPECT_FALSE(netlistKindFromString("cdl").has_value());
  EXPECT_FALSE(unmetKindFromString("command").has_value());
}

}  // namespace
