#include "sta/StaLeakage.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <string>

#include <unistd.h>

#include "util/Error.h"
#include "util/Process.h"

namespace {

using wulk::sta::StaLeakage;
using wulk::sta::StaLeakageQuery;

const std::string kLeak = std::string(WULK_TESTS_DIR) + "/cases/sta/leakage/";
const char *kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

double staLeakage(const std::string &lib, const std::string &state) {
  StaLeakageQuery q;
  q.liberty = kLeak + lib + ".lib";
  q.cell = kInv;
  q.state = StaLeakage::parseState(state);
  q.run_dir = (std::filesystem::temp_directory_path() /
               ("wulk_sta_leakage_" + lib + "_" + std::to_string(getpid()))).string();
  return StaLeakage::run(q);
}

void expectNw(const std::string &lib, const std::string &state, double want_nw) {
  double got = staLeakage(lib, state) * 1e9;
  EXPECT_NEAR(got, want_nw, 1e-4 * std::max(1.0, want_nw)) << lib << ".lib, state " << state << ": OpenSTA "
                                                          << got << " nW, expected " << want_nw << " nW";
}

TEST(StaLeakage, ParseState) {
  auto s = StaLeakage::parseState(" A=1, B = 0");
  ASSERT_EQ(s.size(), 2u);
  EXPECT_EQ(s[0], (std::pair<std::string, int>{"A", 1}));
  EXPECT_EQ(s[1], (std::pair<std::string, int>{"B", 0}));
  EXPECT_THROW(StaLeakage::parseState("A=2"), wulk::Error);
  EXPECT_THROW(StaLeakage::parseState("A"), wulk::Error);
  EXPECT_THROW(StaLeakage::parseState("A=1,A=0"), wulk::Error);
  EXPECT_THROW(StaLeakage::parseState(""), wulk::Error);
}

// Limit 1 %: expected 100 nW, so the edges are 99 and 101 nW; both sides, just inside and just past.
TEST(StaLeakage, WithinJustInsideAndJustPastOnEachSide) {
  double err = 0.0;
  EXPECT_TRUE(StaLeakage::within(100.99e-9, 100e-9, 1.0, err)) << err;
  EXPECT_FALSE(StaLeakage::within(101.01e-9, 100e-9, 1.0, err)) << err;
  EXPECT_NEAR(err, 1.01, 1e-9);
  EXPECT_TRUE(StaLeakage::within(99.01e-9, 100e-9, 1.0, err)) << err;
  EXPECT_FALSE(StaLeakage::within(98.99e-9, 100e-9, 1.0, err)) << err;
  EXPECT_NEAR(err, -1.01, 1e-9);
  EXPECT_THROW(StaLeakage::within(1e-9, 0.0, 1.0, err), wulk::Error);
  EXPECT_THROW(StaLeakage::within(1e-9, 1e-9, -1.0, err), wulk::Error);
}

// Written by OpenSTA 3.1.0: report_power -instances u1 -format json -digits 8.
// Gate g's comparison with limits.sta_leakage_rel 0.1 % and the floor 2e-16 W.
constexpr double kRel = 0.001, kFloorW = 2e-16;

TEST(StaLeakage, JudgeRelativeToleranceJustInsideAndJustPastOnEachSide) {
  EXPECT_TRUE(StaLeakage::judge(100.099e-12, 100e-12, kRel, kFloorW).pass);
  EXPECT_TRUE(StaLeakage::judge(99.901e-12, 100e-12, kRel, kFloorW).pass);
  auto above = StaLeakage::judge(100.101e-12, 100e-12, kRel, kFloorW);
  EXPECT_FALSE(above.pass);
  EXPECT_NEAR(above.err_pct, 0.101, 1e-9);
  EXPECT_EQ(above.reason, "differs by more than the relative tolerance 0.001");
  EXPECT_FALSE(StaLeakage::judge(99.899e-12, 100e-12, kRel, kFloorW).pass);
}

// Two equal totals just past the floor below zero fail; just inside it they pass.
TEST(StaLeakage, JudgeEqualTotalsBelowZeroPastTheFloorFail) {
  const double past = -kFloorW * 1.01, inside = -kFloorW * 0.99;
  auto v = StaLeakage::judge(past, past, kRel, kFloorW);
  EXPECT_FALSE(v.pass);
  EXPECT_EQ(v.reason, "Wulk's total -2.020000e-16 W is below zero by more than the floor 2e-16 W");
  EXPECT_TRUE(StaLeakage::judge(inside, inside, kRel, kFloorW).pass) << StaLeakage::judge(inside, inside, kRel, kFloorW).reason;
  // The -0.76 pW of the issue, agreed on by OpenSTA.
  EXPECT_FALSE(StaLeakage::judge(-0.76e-12, -0.76e-12, kRel, kFloorW).pass);
}

// One value past the floor and the other inside it, in both roles; a wide tolerance (100 %) so that
// only the sign can fail.
TEST(StaLeakage, JudgeEitherValueBelowZeroPastTheFloorFailsInBothOrders) {
  const double past = -kFloorW * 1.01, inside = -kFloorW * 0.99;
  auto ours_past = StaLeakage::judge(inside, past, 1.0, kFloorW);
  EXPECT_FALSE(ours_past.pass);
  EXPECT_EQ(ours_past.reason, "Wulk's total -2.020000e-16 W is below zero by more than the floor 2e-16 W");
  auto sta_past = StaLeakage::judge(past, inside, 1.0, kFloorW);
  EXPECT_FALSE(sta_past.pass);
  EXPECT_EQ(sta_past.reason, "OpenSTA's leakage -2.020000e-16 W is below zero by more than the floor 2e-16 W");
  EXPECT_TRUE(StaLeakage::judge(inside, inside * 0.5, 1.0, kFloorW).pass);
  EXPECT_TRUE(StaLeakage::judge(inside * 0.5, inside, 1.0, kFloorW).pass);
}

TEST(StaLeakage, JudgeRefusesGarbledNumbers) {
  const double nan = std::nan("");
  EXPECT_THROW(StaLeakage::judge(nan, 1e-12, kRel, kFloorW), wulk::Error);
  EXPECT_THROW(StaLeakage::judge(1e-12, nan, kRel, kFloorW), wulk::Error);
  EXPECT_THROW(StaLeakage::judge(1e-12, 1e-12, -kRel, kFloorW), wulk::Error);
  EXPECT_THROW(StaLeakage::judge(1e-12, 1e-12, kRel, -kFloorW), wulk::Error);
  EXPECT_THROW(StaLeakage::judge(1e-12, 1e-12, kRel, nan), wulk::Error);
}

TEST(StaLeakage, ParseReport) {
  std::string f = std::string(WULK_TESTS_DIR) + "/fixtures/sta/report_power_u1.json";
  EXPECT_NEAR(StaLeakage::parseReport(wulk::readFile(f), f), 2e-8, 1e-15);
  EXPECT_THROW(StaLeakage::parseReport("[]", "x"), wulk::Error);
  EXPECT_THROW(StaLeakage::parseReport(R"([{"name": "u2", "leakage": 1e-9}])", "x"), wulk::Error);
  EXPECT_THROW(StaLeakage::parseReport(R"([{"name": "u1"}])", "x"), wulk::Error);
}

TEST(StaLeakage, StateMustHoldEveryInputOfTheCell) {
  StaLeakageQuery q;
  q.liberty = kLeak + "when_only.lib";
  q.cell = kInv;
  q.run_dir =
      (std::filesystem::temp_directory_path() / ("wulk_sta_leakage_state_" + std::to_string(getpid()))).string();
  q.state = {{"Y", 1}};
  EXPECT_THROW(StaLeakage::run(q), wulk::Error);
  q.cell = "nokit_cell";
  q.state = {{"A", 1}};
  EXPECT_THROW(StaLeakage::run(q), wulk::Error);
}

// What OpenSTA 3.1.0 does with leakage_power groups, one Liberty per question.
TEST(StaLeakage, WhenGroupOfTheStateIsUsed) {
  expectNw("when_only", "A=1", 1);
  expectNw("when_only", "A=0", 2);
  expectNw("when_primary_power", "A=1", 1);
  expectNw("when_primary_power", "A=0", 2);
}

TEST(StaLeakage, BackupPowerGroupsAreDropped) {
  expectNw("when_kapwr", "A=1", 0);
  expectNw("when_kapwr", "A=0", 0);
  expectNw("when_kapwr_cell_leakage", "A=1", 16);
  expectNw("when_kapwr_cell_leakage", "A=0", 16);
}

TEST(StaLeakage, OnlyPrimaryPowerAndUnrelatedGroupsCount) {
  expectNw("split_all_pg_pins", "A=1", 1);
  expectNw("split_all_pg_pins", "A=0", 16);
}

TEST(StaLeakage, CellLeakagePowerOnlyWithoutAMatchingGroup) {
  expectNw("cell_leakage_only", "A=1", 16);
  expectNw("when_and_cell_leakage", "A=1", 1);
  expectNw("when_and_cell_leakage", "A=0", 2);
}

// Within one related_pg_pin the last matching group replaces earlier ones (neither sum nor max):
// both orders of unequal values.
TEST(StaLeakage, SameStateTwiceKeepsTheLastGroup) {
  expectNw("same_state_twice", "A=1", 1);
  expectNw("same_state_twice", "A=0", 16);
  expectNw("same_state_twice_reversed", "A=1", 2);
  expectNw("same_state_twice_reversed", "A=0", 32);
}

TEST(StaLeakage, GroupsOfDifferentPgPinsAreSummed) {
  expectNw("total_and_vpwr", "A=1", 9);
  expectNw("total_and_vpwr", "A=0", 144);
}

TEST(StaLeakage, UnconditionalGroupIgnoredBesideWhenGroups) {
  expectNw("unconditional_and_when", "A=1", 1);
  expectNw("unconditional_and_when", "A=0", 2);
}

// A state that no group matches gets every group weighted by a duty of 0.5 and cell_leakage_power
// by the rest, although set_case_analysis holds the input: 0.5 * 1 + 0.5 * 16.
TEST(StaLeakage, UncoveredStateMixesGroupsByDuty) {
  expectNw("partial_cover", "A=1", 1);
  expectNw("partial_cover", "A=0", 8.5);
}

TEST(StaLeakage, ProposedEncodingsGiveTheStateTotal) {
  expectNw("encoding_current", "A=1", 4);
  expectNw("encoding_current", "A=0", 64);
  expectNw("encoding_split_power", "A=1", 4);
  expectNw("encoding_split_power", "A=0", 64);
}

// The split-power encoding counts VPWR twice when VPWR draws current: totals 6 and 72 come out as
// 8 and 80, so a comparison with the state totals fails.
TEST(StaLeakage, SplitPowerEncodingOvercountsVpwr) {
  expectNw("encoding_split_power_vpwr", "A=1", 8);
  expectNw("encoding_split_power_vpwr", "A=0", 80);
}

// A group without related_pg_pin read as the KAPWR share, beside VPWR and VPB groups: OpenSTA sums
// the unrelated group and VPWR and drops VPB, so it reports 4.5 and 72 where the totals are 5.5 and 88.
TEST(StaLeakage, NoPgGroupAsBackupPowerLosesTheVpbShare) {
  expectNw("no_pg_as_backup", "A=1", 4.5);
  expectNw("no_pg_as_backup", "A=0", 72);
}

}  // namespace
