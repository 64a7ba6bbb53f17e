#include <gtest/gtest.h>

#include <limits>
#include <string>

#include "TestCells.h"
#include "char/Leakage.h"
#include "util/Error.h"

namespace {

using namespace wulk::characterisation;

constexpr double kFloor = 2e-16;  // W, spec.json limits.self_check_floor_power_W

LeakageState state(double total_W) {
  LeakageState s;
  s.when = "A";
  s.total_W = total_W;
  return s;
}

std::string message(double total_W, const std::optional<double> &floor_W) {
  try {
    checkStateTotal("inv", state(total_W), floor_W, "run/leak.txt");
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "";
}

TEST(LeakageFloor, TotalJustPastTheFloorBelowZeroIsAnError) {
  EXPECT_EQ(message(-kFloor * 1.01, kFloor),
            "in run/leak.txt: leakage of inv when \"A\": total -2.02e-16 W is below zero by more than the solver "
            "floor 2e-16 W (limits.self_check_floor_power_W): a leakage power below zero is no measurement");
  EXPECT_NE(message(-7.6e-13, kFloor), "");
}

TEST(LeakageFloor, TotalJustInsideTheFloorOrAboveZeroPasses) {
  EXPECT_EQ(message(-kFloor * 0.99, kFloor), "");
  EXPECT_EQ(message(-kFloor, kFloor), "");
  EXPECT_EQ(message(0.0, kFloor), "");
  EXPECT_EQ(message(kFloor * 1.01, kFloor), "");
  EXPECT_EQ(message(3.2e-12, kFloor), "");
}

TEST(LeakageFloor, NoFloorSetJudgesEveryNegativeTotalAnError) {
  EXPECT_EQ(message(-1e-30, std::nullopt),
            "in run/leak.txt: leakage of inv when \"A\": total -1e-30 W is below zero and no leakage floor is set "
            "to judge it");
  EXPECT_EQ(message(0.0, std::nullopt), "");
  EXPECT_EQ(message(1e-12, std::nullopt), "");
}

TEST(LeakageFloor, NonFiniteTotalOrFloorIsAnError) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_EQ(message(nan, kFloor), "in run/leak.txt: leakage of inv when \"A\": the total is not a finite number");
  EXPECT_NE(message(1e-12, nan), "");
  EXPECT_NE(message(1e-12, -kFloor), "");
}

// rc_inv with KAPWR at -0.9 V and VPB at 0 V: in state A the 1 uS source pushes 1.8 uA out of the
// KAPWR node against its 0.9 uA through 1 Meg, so KAPWR takes in 0.81 uW (-V*i = -0.9 V * 0.9 uA)
// and nothing else delivers power: ngspice gives a total of -0.81 uW, which the characterisation
// must refuse, naming cell, state and value.
TEST(LeakageFloor, CharacterisationStopsOnANegativeStateTotal) {
  auto s = test::rcSetup("leak_negative");
  s.supply_V["KAPWR"] = -0.9;
  s.supply_V["VPB"] = 0.0;
  s.leakage_floor_W = kFloor;
  try {
    characteriseLeakage(s, test::rcCell("rc_inv", "(!A)"));
    FAIL() << "a total of -0.81 uW was accepted";
  } catch (const wulk::Error &e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("leakage of rc_inv when \"A\": total -8.1e-07 W is below zero by more than the solver floor "
                     "2e-16 W"),
              std::string::npos)
        << m;
    EXPECT_NE(m.find("char_leak_negative/leakage_rc_inv_states2_gmin1e-15_abstol1e-18.txt: "), std::string::npos) << m;
  }
}

}  // namespace
