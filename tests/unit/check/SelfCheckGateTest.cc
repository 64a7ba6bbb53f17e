#include <gtest/gtest.h>

#include <limits>
#include <vector>

#include "GateReport.h"
#include "check/SelfCheckGate.h"
#include "check/Spec.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using Q = wulk::check::SelfCheckGate::Quantity;
using wulk::check::SelfCheckGate;
using wulk::check::test::lineWith;
using wulk::check::test::report;

// 1 %, with floors 0.1 ps, 0.01 fF and 1e-15 W (1 fW).
const SelfCheckGate::Tolerances kTol{1.0, 0.1e-12, 0.01e-15, 1e-15, 1e-16};
constexpr double ps = 1e-12;

SelfCheckGate::Entry num(const std::string &name, Q q, double written, double rerun) {
  SelfCheckGate::Entry e;
  e.name = name;
  e.quantity = q;
  e.written = written;
  e.rerun = rerun;
  return e;
}

SelfCheckGate::Entry sense(const std::string &name, const std::string &written, const std::string &rerun) {
  SelfCheckGate::Entry e;
  e.name = name;
  e.quantity = Q::timing_sense;
  e.written_sense = written;
  e.rerun_sense = rerun;
  return e;
}

bool passes(const SelfCheckGate::Entry &e) { return SelfCheckGate::run({e}, kTol).pass; }

TEST(SelfCheckGate, RelativeTermJustPastFailsBothSides) {
  EXPECT_FALSE(passes(num("cell_rise[0,0]", Q::time, 101.01 * ps, 100 * ps))) << "written 101.01 ps, rerun 100 ps";
  EXPECT_FALSE(passes(num("cell_rise[0,0]", Q::time, 98.99 * ps, 100 * ps))) << "written 98.99 ps, rerun 100 ps";
}

TEST(SelfCheckGate, RelativeTermJustInsidePassesBothSides) {
  EXPECT_TRUE(passes(num("cell_rise[0,0]", Q::time, 100.99 * ps, 100 * ps))) << "written 100.99 ps, rerun 100 ps";
  EXPECT_TRUE(passes(num("cell_rise[0,0]", Q::time, 99.01 * ps, 100 * ps))) << "written 99.01 ps, rerun 100 ps";
}

TEST(SelfCheckGate, AbsoluteFloorJustPastFailsBothSidesForEachQuantity) {
  // At 1 ps, 1 % is 0.01 ps: the 0.1 ps floor decides.
  EXPECT_FALSE(passes(num("t", Q::time, 1.1001 * ps, 1 * ps)));
  EXPECT_FALSE(passes(num("t", Q::time, 0.8999 * ps, 1 * ps)));
  EXPECT_TRUE(passes(num("t", Q::time, 1.0999 * ps, 1 * ps)));
  EXPECT_TRUE(passes(num("t", Q::time, 0.9001 * ps, 1 * ps)));
  EXPECT_FALSE(passes(num("c", Q::capacitance, 0.11001e-15, 0.1e-15)));
  EXPECT_FALSE(passes(num("c", Q::capacitance, 0.08999e-15, 0.1e-15)));
  EXPECT_TRUE(passes(num("c", Q::capacitance, 0.10999e-15, 0.1e-15)));
  EXPECT_FALSE(passes(num("p", Q::power, 3.001e-15, 2e-15)));
  EXPECT_FALSE(passes(num("p", Q::power, 0.999e-15, 2e-15)));
  EXPECT_TRUE(passes(num("p", Q::power, 2.999e-15, 2e-15)));
}

TEST(SelfCheckGate, FactorOfTwoMisses) {
  for (double f : {2.0, 0.5}) {
    EXPECT_FALSE(passes(num("cell_fall[3,3]", Q::time, f * 120 * ps, 120 * ps))) << "factor " << f;
    EXPECT_FALSE(passes(num("pin(A)/capacitance", Q::capacitance, f * 3.017e-15, 3.017e-15))) << "factor " << f;
    EXPECT_FALSE(passes(num("leakage_power(A)", Q::power, f * 2.9e-12, 2.9e-12))) << "factor " << f;
  }
}

TEST(SelfCheckGate, RiseFallSwapMisses) {
  // cell_rise and cell_fall of the inverter at one grid point differ by 30 %: written swapped, both miss.
  const double rise = 70 * ps, fall = 91 * ps;
  auto r = SelfCheckGate::run({num("cell_rise[2,2]", Q::time, fall, rise), num("cell_fall[2,2]", Q::time, rise, fall)},
                              kTol);
  EXPECT_FALSE(r.pass) << report(r);
  EXPECT_EQ(r.misses.size(), 2u) << report(r);
}

TEST(SelfCheckGate, MinForMaxAndForAverageMisses) {
  // cell_leakage_power is the average over states; per-state values 2.8987 pW and 0.2364 pW.
  const double hi = 2.8987e-12, lo = 0.2364e-12, avg = 0.5 * (hi + lo);
  EXPECT_TRUE(passes(num("cell_leakage_power", Q::power, avg, avg)));
  EXPECT_FALSE(passes(num("cell_leakage_power", Q::power, lo, avg))) << "min written for the average";
  EXPECT_FALSE(passes(num("cell_leakage_power", Q::power, hi, avg))) << "max written for the average";
  EXPECT_FALSE(passes(num("max_capacitance", Q::capacitance, 0.0005e-12, 0.1913e-12))) << "min written for max";
}

TEST(SelfCheckGate, TimingSenseMustBeEqual) {
  EXPECT_TRUE(passes(sense("timing(A)/timing_sense", "negative_unate", "negative_unate")));
  EXPECT_FALSE(passes(sense("timing(A)/timing_sense", "positive_unate", "negative_unate")));
  EXPECT_FALSE(passes(sense("timing(A)/timing_sense", "negative_unate", "non_unate")));
  EXPECT_THROW(passes(sense("timing(A)/timing_sense", "", "negative_unate")), wulk::Error);
  EXPECT_THROW(passes(sense("timing(A)/timing_sense", "negative_unate", "negative")), wulk::Error);
}

TEST(SelfCheckGate, OneEntryMissesAmongSeveralEachSideAndTerm) {
  const std::vector<SelfCheckGate::Entry> bad = {
      num("x", Q::time, 101.01 * ps, 100 * ps), num("x", Q::time, 98.99 * ps, 100 * ps),
      num("x", Q::time, 1.1001 * ps, 1 * ps), num("x", Q::time, 0.8999 * ps, 1 * ps),
      sense("x", "positive_unate", "negative_unate")};
  for (const auto &b : bad) {
    std::vector<SelfCheckGate::Entry> es = {num("a", Q::time, 50.2 * ps, 50 * ps),
                                            num("b", Q::capacitance, 3.01e-15, 3e-15),
                                            num("c", Q::power, 2.9e-12, 2.91e-12), b,
                                            sense("s", "negative_unate", "negative_unate")};
    auto r = SelfCheckGate::run(es, kTol);
    EXPECT_FALSE(r.pass) << report(r);
    ASSERT_EQ(r.misses.size(), 1u) << report(r);
    EXPECT_EQ(r.misses[0].name, "x");
    EXPECT_EQ(r.lines.back(), "GATE self_check: FAIL (4 of 5 entries within tolerance)");
  }
}

TEST(SelfCheckGate, ReportGivesBothValuesAndCountsFloorDominatedEntries) {
  auto r = SelfCheckGate::run({num("cell_rise[0,0]", Q::time, 101.5 * ps, 100 * ps),
                               num("leakage_power(!A)/VGND", Q::power, 1e-15, 1.5e-15)},
                              kTol);
  EXPECT_EQ(lineWith(r, "cell_rise[0,0]"),
            "FAIL cell_rise[0,0] (time): written 1.015e-10 s, rerun 1e-10 s, error 1.5e-12 s (+1.500 %), "
            "allowed 1e-12 s");
  EXPECT_NE(lineWith(r, "tolerance:").find("1 numeric entries where the floor is half the rerun value or more"),
            std::string::npos)
      << report(r);
}

TEST(SelfCheckGate, LooseTolerancesAreRefused) {
  auto e = num("t", Q::time, 1 * ps, 1 * ps);
  EXPECT_THROW(SelfCheckGate::run({e}, {50.0, 1e-13, 1e-17, 1e-15}), wulk::Error);
  EXPECT_THROW(SelfCheckGate::run({e}, {0.0, 1e-13, 1e-17, 1e-15}), wulk::Error);
  EXPECT_THROW(SelfCheckGate::run({e}, {1.0, 0.0, 1e-17, 1e-15}), wulk::Error);
  EXPECT_THROW(SelfCheckGate::run({e}, {1.0, 1e-13, -1.0, 1e-15}), wulk::Error);
  EXPECT_THROW(SelfCheckGate::run({e}, {1.0, 1e-13, 1e-17, std::numeric_limits<double>::infinity()}),
               wulk::Error);
}

TEST(SelfCheckGate, GarbledInputIsAnError) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(SelfCheckGate::run({}, kTol), wulk::Error);
  EXPECT_THROW(passes(num("t", Q::time, nan, 1 * ps)), wulk::Error);
  EXPECT_THROW(passes(num("t", Q::time, 1 * ps, nan)), wulk::Error);
  EXPECT_THROW(passes(num("", Q::time, 1 * ps, 1 * ps)), wulk::Error);
  EXPECT_THROW(SelfCheckGate::run({num("t", Q::time, 1 * ps, 1 * ps), num("t", Q::time, 1 * ps, 1 * ps)}, kTol),
               wulk::Error);
}

TEST(SelfCheckGate, TolerancesFromSpec) {
  std::string p = ::testing::TempDir() + "/self_check_spec.json";
  wulk::writeFile(p, R"({"limits":{"self_check_rel_pct":2,"self_check_floor_time_s":1e-13,)"
                     R"("self_check_floor_capacitance_F":1e-17,"self_check_floor_power_W":1e-15,)"
                     R"("self_check_floor_current_A":1e-16}})");
  auto t = SelfCheckGate::Tolerances::fromSpec(wulk::Spec::load(p));
  EXPECT_DOUBLE_EQ(t.rel_pct, 2.0);
  EXPECT_DOUBLE_EQ(t.floor_time_s, 1e-13);
  EXPECT_DOUBLE_EQ(t.floor_capacitance_F, 1e-17);
  EXPECT_DOUBLE_EQ(t.floor_power_W, 1e-15);
  EXPECT_DOUBLE_EQ(t.floor_current_A, 1e-16);
  wulk::writeFile(p, R"({"limits":{"self_check_rel_pct":2}})");
  EXPECT_THROW(SelfCheckGate::Tolerances::fromSpec(wulk::Spec::load(p)), wulk::Error);
}

}  // namespace
