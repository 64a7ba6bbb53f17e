// Gate g's pin capacitance entries (rise_capacitance, fall_capacitance, capacitance) from a written
// library and a run's independent values, judged with the specification's tolerances.
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <string>
#include <vector>

#include "check/SelfCheckGate.h"
#include "check/Spec.h"
#include "flow/GateInputs.h"
#include "liberty/LibertyIO.h"
#include "util/Error.h"

namespace {

using wulk::check::SelfCheckGate;
using wulk::flow::IndependentValue;
using wulk::flow::Measurements;

// A written library with the kit's units and one input pin whose capacitances are given in pF.
wulk::liberty::Library written(double rise_pF, double fall_pF, double cap_pF) {
  char pin[256];
  std::snprintf(pin, sizeof pin,
                "pin (A) { direction : input; capacitance : %.9g; rise_capacitance : %.9g; fall_capacitance : %.9g; }",
                cap_pF, rise_pF, fall_pF);
  return wulk::liberty::readLibertyText(R"(library (w) {
  time_unit : "1ns"; capacitive_load_unit (1, pf); leakage_power_unit : "1nW"; current_unit : "1mA";
  cell (inv) { )" + std::string(pin) + R"( pin (Y) { direction : output; function : "!A"; } }
}
)", "gate_inputs_test.lib");
}

IndependentValue cap(const std::string &edge, double F) {
  IndependentValue v;
  v.cell = "inv";
  v.kind = "capacitance";
  v.entry = "pin(A)/" + edge + "_capacitance";
  v.value = F;
  return v;
}

// Independent runs of 3.2 fF on the rise and 3.0 fF on the fall (6.7 % apart), in either order.
Measurements runs(bool rise_first) {
  Measurements m;
  m.independent = {cap("rise", 3.2e-15), cap("fall", 3.0e-15)};
  if (!rise_first) std::swap(m.independent[0], m.independent[1]);
  return m;
}

SelfCheckGate::Tolerances tolerances() {
  return SelfCheckGate::Tolerances::fromSpec(wulk::Spec::load(std::string(WULK_SOURCE_DIR) + "/spec/spec.json"));
}

const SelfCheckGate::Entry &entry(const std::vector<SelfCheckGate::Entry> &es, const std::string &name) {
  auto it = std::find_if(es.begin(), es.end(), [&](const SelfCheckGate::Entry &e) { return e.name == name; });
  if (it == es.end()) throw wulk::Error("no entry " + name);
  return *it;
}

bool passes(const wulk::check::GateResult &g, const std::string &name) {
  for (const auto &l : g.lines)
    if (l.rfind("PASS " + name + " ", 0) == 0) return true;
  return false;
}

TEST(GateInputs, PinCapacitanceEntriesEachEdgeAndTheMeanInBothOrders) {
  for (bool rise_first : {true, false}) {
    auto es = wulk::flow::selfCheckEntries(written(0.0032, 0.0030, 0.0031), runs(rise_first));
    ASSERT_EQ(es.size(), 3u);
    const auto &r = entry(es, "cell(inv)/pin(A)/rise_capacitance");
    const auto &f = entry(es, "cell(inv)/pin(A)/fall_capacitance");
    const auto &c = entry(es, "cell(inv)/pin(A)/capacitance");
    EXPECT_NEAR(r.written, 3.2e-15, 1e-24);
    EXPECT_NEAR(r.rerun, 3.2e-15, 1e-24);
    EXPECT_NEAR(f.written, 3.0e-15, 1e-24);
    EXPECT_NEAR(f.rerun, 3.0e-15, 1e-24);
    EXPECT_NEAR(c.written, 3.1e-15, 1e-24);
    EXPECT_NEAR(c.rerun, 3.1e-15, 1e-24);   // the mean of the two independent edges
    for (const auto *e : {&r, &f, &c}) {
      EXPECT_EQ(e->quantity, SelfCheckGate::Quantity::capacitance);
      ASSERT_TRUE(e->subject.has_value());
      EXPECT_TRUE(e->subject->wholeCell());   // a pin capacitance miss leaves the cell out
    }
    EXPECT_TRUE(SelfCheckGate::run(es, tolerances()).pass);
  }
}

TEST(GateInputs, RiseAndFallCapacitanceSwappedInTheWrittenLibraryFail) {
  auto g = SelfCheckGate::run(wulk::flow::selfCheckEntries(written(0.0030, 0.0032, 0.0031), runs(true)), tolerances());
  EXPECT_FALSE(g.pass);
  EXPECT_FALSE(passes(g, "cell(inv)/pin(A)/rise_capacitance"));
  EXPECT_FALSE(passes(g, "cell(inv)/pin(A)/fall_capacitance"));
  // The mean cannot see a swap; the two edges do.
  EXPECT_TRUE(passes(g, "cell(inv)/pin(A)/capacitance"));
  ASSERT_EQ(g.misses.size(), 2u);
  EXPECT_TRUE(g.misses[0].subject->wholeCell());
  EXPECT_EQ(g.misses[0].subject->cell, "inv");
}

TEST(GateInputs, CapacitanceWrittenAsTheLargerEdgeFails) {
  // 3.2 fF against the mean 3.1 fF: + 3.2 %, outside 1 %.
  auto g = SelfCheckGate::run(wulk::flow::selfCheckEntries(written(0.0032, 0.0030, 0.0032), runs(false)), tolerances());
  EXPECT_FALSE(passes(g, "cell(inv)/pin(A)/capacitance"));
  EXPECT_TRUE(passes(g, "cell(inv)/pin(A)/rise_capacitance"));
  EXPECT_TRUE(passes(g, "cell(inv)/pin(A)/fall_capacitance"));
}

TEST(GateInputs, EachCapacitanceJustPastTheToleranceOnEachSideFails) {
  // The specification's 1 % (its floor, 1e-18 F, is below 1 % of 3 fF): 0.99 % passes, 1.01 % fails.
  const auto tol = tolerances();
  ASSERT_LT(tol.floor_capacitance_F, 0.01 * 3.0e-15);
  for (double k : {1.0101, 1.0099, 0.9901, 0.9899}) {
    const bool inside = k > 0.99 && k < 1.01;
    for (int which = 0; which < 3; ++which) {
      double r = 0.0032, f = 0.0030, c = 0.0031;
      (which == 0 ? r : which == 1 ? f : c) *= k;
      auto g = SelfCheckGate::run(wulk::flow::selfCheckEntries(written(r, f, c), runs(true)), tol);
      const char *names[] = {"rise_capacitance", "fall_capacitance", "capacitance"};
      EXPECT_EQ(passes(g, std::string("cell(inv)/pin(A)/") + names[which]), inside) << names[which] << " x" << k;
      EXPECT_EQ(g.pass, inside) << names[which] << " x" << k;
    }
  }
}

TEST(GateInputs, CapacitanceWithoutBothIndependentEdgesIsAnError) {
  Measurements m;
  m.independent = {cap("rise", 3.2e-15)};
  try {
    wulk::flow::selfCheckEntries(written(0.0032, 0.0030, 0.0031), m);
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "cell(inv)/pin(A)/fall_capacitance: no independent run");
  }
  // Written without capacitance: the entry is not written, which is an error, not a pass.
  auto lib = written(0.0032, 0.0030, 0.0031);
  lib.cells[0].pins[0].capacitance.reset();
  EXPECT_THROW(wulk::flow::selfCheckEntries(lib, runs(true)), wulk::Error);
}

}  // namespace
