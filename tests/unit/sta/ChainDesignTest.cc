#include "sta/ChainDesign.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <map>

#include "check/Spec.h"
#include "liberty/LibertyIO.h"
#include "util/Error.h"

namespace {

using namespace wulk::sta;

const std::string kCases = std::string(WULK_TESTS_DIR) + "/cases/sta/";

TimedPathSetup setup() {
  return TimedPathSetup::fromSpec(wulk::Spec::load(kCases + "timed_path_spec.json"),
                                  wulk::Spec::load(wulk::Spec::defaultPath()));
}

TEST(ChainDesign, StagesNetsAndNetlist) {
  auto lib = wulk::liberty::readLibertyFile(kCases + "wulk_sta_test.lib");
  auto d = ChainDesign::build(setup(), lib);
  ASSERT_EQ(d.stages().size(), 6u);
  EXPECT_EQ(d.stages()[0].in_net, "in");
  EXPECT_EQ(d.stages()[1].in_pin, "A");
  EXPECT_EQ(d.stages()[1].out_pin, "Y");
  EXPECT_EQ(d.stages()[5].out_net, "out");
  auto nets = d.nets();
  ASSERT_EQ(nets.size(), 5u);
  EXPECT_EQ(nets[0].driver.spefName(), "u1:X");
  EXPECT_EQ(nets[0].load.spefName(), "u2:A");
  EXPECT_NEAR(nets[0].totalRes(), 1000.0, 1e-9);
  EXPECT_NEAR(nets[0].totalCap(), 0.01, 1e-15);
  std::string v = d.verilog();
  EXPECT_NE(v.find("sky130_fd_sc_hd__lpflow_clkinvkapwr_1 u2 (.A(n1), .Y(n2));"), std::string::npos) << v;
  EXPECT_NE(d.sdc().find("set_load 0.01 [get_ports out]"), std::string::npos) << d.sdc();
}

TEST(ChainDesign, RefusesACellNotInTheLibrary) {
  auto lib = wulk::liberty::readLibertyFile(kCases + "wulk_sta_test.lib");
  auto s = setup();
  s.cells[2] = "nokit_cell";
  try {
    ChainDesign::build(s, lib);
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "timed path timed_path stage 3: cell nokit_cell is not in library wulk_sta_test");
  }
}

}  // namespace

namespace {

using namespace wulk::sta;

// Two-input cells with the functions of the isolation family and plain AND/OR; pin order A, B/SLEEP.
wulk::liberty::Library gates() {
  return wulk::liberty::readLibertyText(R"lib(library (g) {
  cell (and2) { pin (A) { direction : input; } pin (B) { direction : input; }
    pin (X) { direction : output; function : "A&B"; } }
  cell (or2) { pin (A) { direction : input; } pin (SLEEP) { direction : input; }
    pin (X) { direction : output; function : "(A) | (SLEEP)"; } }
  cell (andnot) { pin (A) { direction : input; } pin (SLEEP) { direction : input; }
    pin (X) { direction : output; function : "(A&!SLEEP)"; } }
  cell (notand) { pin (SLEEP) { direction : input; } pin (A) { direction : input; }
    pin (X) { direction : output; function : "(!SLEEP&A)"; } }
  cell (a21) { pin (A) { direction : input; } pin (B) { direction : input; } pin (C) { direction : input; }
    pin (X) { direction : output; function : "A&(B|C)"; } }
  cell (ignores) { pin (A) { direction : input; } pin (B) { direction : input; }
    pin (X) { direction : output; function : "B"; } }
  cell (nofunc) { pin (A) { direction : input; } pin (B) { direction : input; } pin (X) { direction : output; } }
  cell (stranger) { pin (A) { direction : input; } pin (B) { direction : input; }
    pin (X) { direction : output; function : "A&Q"; } }
  cell (iso) { pin (SLEEP) { direction : input; isolation_cell_enable_pin : true; }
    pin (A) { direction : input; isolation_cell_data_pin : true; }
    pin (X) { direction : output; function : "A&!SLEEP"; } }
  cell (buf) { pin (A) { direction : input; } pin (X) { direction : output; function : "A"; } }
}
)lib", "gates.lib");
}

std::map<std::string, int> side(const std::string &cell, const std::string &pin) {
  static const auto lib = gates();
  return ChainDesign::sideValues(*lib.findCell(cell), pin, "X", "cell(" + cell + ")");
}

using Values = std::map<std::string, int>;

// The side input takes the value at which the output follows the path pin: 1 for AND, 0 for OR and
// for the enable of AND-NOT, whichever input the path takes and in either pin order.
TEST(ChainDesign, SideValuesOfAnAndHoldTheOtherInputAtOne) {
  EXPECT_EQ(side("and2", "A"), (Values{{"B", 1}}));
  EXPECT_EQ(side("and2", "B"), (Values{{"A", 1}}));
}

TEST(ChainDesign, SideValuesOfAnOrHoldTheOtherInputAtZero) {
  EXPECT_EQ(side("or2", "A"), (Values{{"SLEEP", 0}}));
  EXPECT_EQ(side("or2", "SLEEP"), (Values{{"A", 0}}));
}

TEST(ChainDesign, SideValuesOfAnAndNotHoldTheEnableAtZeroInEitherPinOrder) {
  EXPECT_EQ(side("andnot", "A"), (Values{{"SLEEP", 0}}));
  EXPECT_EQ(side("notand", "A"), (Values{{"SLEEP", 0}}));
  // Through the inverted input, the data input must be 1.
  EXPECT_EQ(side("andnot", "SLEEP"), (Values{{"A", 1}}));
}

TEST(ChainDesign, SideValuesOfThreeInputsAreTheFirstThatSensitize) {
  // A&(B|C): counting up over B, C (pin order), B=1 C=0 is the first pair with B|C = 1.
  EXPECT_EQ(side("a21", "A"), (Values{{"B", 1}, {"C", 0}}));
  EXPECT_EQ(side("a21", "C"), (Values{{"A", 1}, {"B", 0}}));
  EXPECT_TRUE(side("buf", "A").empty());
}

TEST(ChainDesign, SideValuesRefuseWhatCannotBeSensitized) {
  EXPECT_THROW(side("ignores", "A"), wulk::Error);
  try {
    side("nofunc", "A");
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "cell(nofunc)/pin(X): no function to find the values of the side inputs from");
  }
  try {
    side("stranger", "A");
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "cell(stranger)/pin(X): function \"A&Q\" names Q, which is not an input pin of the cell");
  }
}

TEST(ChainDesign, PathPinFromTheSpecTheOnlyInputOrTheIsolationDataPin) {
  const auto lib = gates();
  EXPECT_EQ(ChainDesign::pathPin(*lib.findCell("and2"), "B", "w"), "B");
  EXPECT_EQ(ChainDesign::pathPin(*lib.findCell("buf"), "", "w"), "A");
  EXPECT_EQ(ChainDesign::pathPin(*lib.findCell("iso"), "", "w"), "A");
  EXPECT_EQ(ChainDesign::pathPin(*lib.findCell("iso"), "SLEEP", "w"), "SLEEP");
  try {
    ChainDesign::pathPin(*lib.findCell("and2"), "", "w");
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "w: the cell has 2 input pins and 0 with isolation_cell_data_pin : true; the "
                                     "specification must name the path pin of this stage (key pins)");
  }
  try {
    ChainDesign::pathPin(*lib.findCell("and2"), "X", "w");
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "w: the specification's path pin X is not an input pin of the cell");
  }
}

TimedPathSetup isolationSetup() {
  auto spec = wulk::Spec::load(wulk::Spec::defaultPath());
  return TimedPathSetup::fromSpec(spec, spec, "timed_path_isolation");
}

TEST(ChainDesign, IsolationChainTiesEachEnableThroughAPortAndCaseAnalysis) {
  auto lib = wulk::liberty::readLibertyFile(kCases + "wulk_sta_test_iso.lib");
  auto d = ChainDesign::build(isolationSetup(), lib);
  ASSERT_EQ(d.stages().size(), 5u);
  for (std::size_t k : {0u, 2u, 4u}) EXPECT_TRUE(d.stages()[k].ties.empty()) << k;
  for (std::size_t k : {1u, 3u}) {
    ASSERT_EQ(d.stages()[k].ties.size(), 1u);
    EXPECT_EQ(d.stages()[k].in_pin, "A");
    EXPECT_EQ(d.stages()[k].ties[0].pin, "SLEEP");
    EXPECT_EQ(d.stages()[k].ties[0].value, 0);
  }
  EXPECT_EQ(d.stages()[3].ties[0].port, "u4_SLEEP");
  const std::string v = d.verilog();
  EXPECT_NE(v.find("module chain (in, u2_SLEEP, u4_SLEEP, out);"), std::string::npos) << v;
  EXPECT_NE(v.find("  input u4_SLEEP;\n"), std::string::npos) << v;
  EXPECT_NE(v.find("sky130_fd_sc_hd__lpflow_inputiso0p_1 u2 (.A(n1), .SLEEP(u2_SLEEP), .X(n2));"), std::string::npos) << v;
  const std::string sdc = d.sdc();
  EXPECT_NE(sdc.find("set_case_analysis 0 [get_ports u2_SLEEP]\nset_case_analysis 0 [get_ports u4_SLEEP]\n"),
            std::string::npos)
      << sdc;
  const std::string spef = d.spef();
  EXPECT_NE(spef.find("*PORTS\nin I\nu2_SLEEP I\nu4_SLEEP I\nout O\n"), std::string::npos) << spef;
  // The SPEF's nets end on the path pins, never on a side input.
  EXPECT_EQ(spef.find("u2:SLEEP"), std::string::npos) << spef;
  EXPECT_EQ(d.pathPins(), (std::vector<std::string>{"in", "u1/A", "u1/X", "u2/A", "u2/X", "u3/A", "u3/Y", "u4/A", "u4/X",
                                                    "u5/A", "u5/X", "out"}));
}

TEST(ChainDesign, WithoutSpecPinsTheIsolationDataPinIsThePath) {
  auto lib = wulk::liberty::readLibertyFile(kCases + "wulk_sta_test_iso.lib");
  auto s = isolationSetup();
  s.pins.clear();
  auto d = ChainDesign::build(s, lib);
  EXPECT_EQ(d.stages()[1].in_pin, "A");
  EXPECT_EQ(d.stages()[3].in_pin, "A");
}

TEST(ChainDesign, FirstPathHasNoSideInputs) {
  auto lib = wulk::liberty::readLibertyFile(kCases + "wulk_sta_test.lib");
  auto d = ChainDesign::build(setup(), lib);
  for (const auto &s : d.stages()) EXPECT_TRUE(s.ties.empty());
  EXPECT_NE(d.sdc().find("# (no side inputs)\n"), std::string::npos) << d.sdc();
  EXPECT_EQ(d.sdc().find("set_case_analysis"), std::string::npos);
}

TEST(ChainDesign, MissingNamesEachStageWhoseCellOrArcIsNotThere) {
  auto full = wulk::liberty::readLibertyFile(kCases + "wulk_sta_test_iso.lib");
  EXPECT_EQ(ChainDesign::missing(isolationSetup(), full), "");
  auto lib = full;
  lib.cells.erase(std::find_if(lib.cells.begin(), lib.cells.end(),
                               [](const auto &c) { return c.name == "sky130_fd_sc_hd__lpflow_isobufsrc_1"; }));
  // The arc A -> X of the other isolation cell left out, its SLEEP -> X arc kept.
  auto *x = lib.findCell("sky130_fd_sc_hd__lpflow_inputiso0p_1")->findPin("X");
  x->timings.erase(std::find_if(x->timings.begin(), x->timings.end(),
                                [](const auto &t) { return t.related_pin == "A"; }));
  EXPECT_EQ(ChainDesign::missing(isolationSetup(), lib),
            "stage 2: cell sky130_fd_sc_hd__lpflow_inputiso0p_1 has no timing arc from pin A to pin X with a "
            "positive_unate or negative_unate timing_sense in library wulk_sta_test_iso; stage 4: cell "
            "sky130_fd_sc_hd__lpflow_isobufsrc_1 is not in library wulk_sta_test_iso");
}

}  // namespace
