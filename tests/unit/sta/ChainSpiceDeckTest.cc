#include "sta/ChainSpiceDeck.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include <unistd.h>

#include "check/Spec.h"
#include "liberty/LibertyIO.h"
#include "util/Error.h"
#include "util/Process.h"
#include "spice/DeckTemplate.h"

namespace {

using namespace wulk::sta;

const std::string kCases = std::string(WULK_TESTS_DIR) + "/cases/sta/";

// Made-up subcircuits with the kit's port names in another order, one continued on a "+" line.
const char *kCells = R"(* test cells
.subckt sky130_fd_sc_hd__lpflow_clkbufkapwr_1 A KAPWR VGND VNB VPB VPWR X
R1 A X 1k
.ends
.SUBCKT sky130_fd_sc_hd__lpflow_clkinvkapwr_1 Y A VGND
+ VNB VPB VPWR KAPWR
R1 A Y 1k
.ends
)";

TEST(ChainSpiceDeck, SubcktPortsKeepOrderAndJoinContinuations) {
  EXPECT_EQ(ChainSpiceDeck::subcktPorts(kCells, "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"),
            (std::vector<std::string>{"Y", "A", "VGND", "VNB", "VPB", "VPWR", "KAPWR"}));
  EXPECT_TRUE(ChainSpiceDeck::subcktPorts(kCells, "nokit_cell").empty());
}

TEST(ChainSpiceDeck, DeckConnectsPortsByNameAndCarriesTheLadders) {
  auto dir = (std::filesystem::temp_directory_path() / ("wulk_chain_deck_test_" + std::to_string(getpid()))).string();
  wulk::writeFile(dir + "/cells.spice", kCells);
  auto lib = wulk::liberty::readLibertyFile(kCases + "wulk_sta_test.lib");
  auto setup = TimedPathSetup::fromSpec(wulk::Spec::load(kCases + "timed_path_spec.json"),
                                        wulk::Spec::load(wulk::Spec::defaultPath()));
  auto design = ChainDesign::build(setup, lib);
  ChainSpiceInputs in;
  in.model_lib = "/models.lib";
  in.model_section = "tt";
  in.cell_netlists = {dir + "/cells.spice"};
  in.netlist_kind = "plain";
  auto d = ChainSpiceDeck::build(design, lib, in, dir + "/chain.cir.sp", "chain_meas.txt");
  EXPECT_NE(d.circuit.find("Xu2 n2_0 n1_3 vgnd vnb vpb vpwr kapwr sky130_fd_sc_hd__lpflow_clkinvkapwr_1"),
            std::string::npos)
      << d.circuit;
  EXPECT_NE(d.circuit.find("Rn1_0 n1_0 n1_1 333.333333"), std::string::npos) << d.circuit;
  EXPECT_NE(d.circuit.find("Cn1_3 n1_3 0 1.66666667e-15"), std::string::npos) << d.circuit;
  EXPECT_NE(d.circuit.find("VKAPWR kapwr 0 1.8"), std::string::npos) << d.circuit;
  EXPECT_NE(d.circuit.find("CLOAD out 0 1e-14"), std::string::npos) << d.circuit;
  EXPECT_NE(d.control.find("set num_threads=1"), std::string::npos);
  EXPECT_EQ(d.pin_node.at("u2/A"), "n1_3");
  EXPECT_EQ(d.pin_node.at("u1/X"), "n1_0");
  // 0.1 ns between 20 % and 80 % of the swing: the full ramp lasts 0.1 / 0.6 ns.
  EXPECT_NEAR(d.ramp_s, 0.1e-9 / 0.6, 1e-18);
  EXPECT_DOUBLE_EQ(d.vdd, 1.8);
  // The window of each edge is the ramp and 5 ns; the step 1 ps (the ramp / 50 is longer).
  EXPECT_NEAR(d.fall_start_s, 0.1e-9 + d.ramp_s + 5e-9, 1e-21);
  EXPECT_NEAR(d.stop_s, d.fall_start_s + d.ramp_s + 5e-9, 1e-21);
  EXPECT_DOUBLE_EQ(d.max_step_s, 1e-12);
}

TEST(ChainSpiceDeck, ControlMeasuresEachPinWithMeasAndChecksSettling) {
  auto dir = (std::filesystem::temp_directory_path() / ("wulk_chain_deck_test3_" + std::to_string(getpid()))).string();
  wulk::writeFile(dir + "/cells.spice", kCells);
  auto lib = wulk::liberty::readLibertyFile(kCases + "wulk_sta_test.lib");
  // Output thresholds other than the input's, so that the deck shows which one each level uses.
  lib.output_threshold_pct_rise = 40.0;
  lib.output_threshold_pct_fall = 60.0;
  auto setup = TimedPathSetup::fromSpec(wulk::Spec::load(kCases + "timed_path_spec.json"),
                                        wulk::Spec::load(wulk::Spec::defaultPath()));
  auto design = ChainDesign::build(setup, lib);
  ChainSpiceInputs in;
  in.cell_netlists = {dir + "/cells.spice"};
  auto d = ChainSpiceDeck::build(design, lib, in, dir + "/chain.cir.sp", "chain_meas.txt");
  // u1 buffers, u2 inverts: when the input rises, n1 rises and n2 falls.
  EXPECT_TRUE(d.node_rises.at("n1_0"));
  EXPECT_TRUE(d.node_rises.at("n1_3"));
  EXPECT_FALSE(d.node_rises.at("n2_0"));
  EXPECT_NE(d.control.find("source " + dir + "/chain.cir.sp\nshell sh " + wulk::spice::DeckTemplate::cpuProbePath() + "\n"),
            std::string::npos)
      << d.control;
  EXPECT_NE(d.control.find("meas tran tin_rise when v(in)=0.9 rise=LAST from=0 to="), std::string::npos) << d.control;
  // A rising node is timed at 40 % of 1.8 V, a falling one at 60 %.
  EXPECT_NE(d.control.find("meas tran t_rise_n1_3 when v(n1_3)=0.72 rise=LAST from=0 to="), std::string::npos)
      << d.control;
  EXPECT_NE(d.control.find("meas tran t_rise_n2_0 when v(n2_0)=1.08 fall=LAST from=0 to="), std::string::npos)
      << d.control;
  EXPECT_NE(d.control.find("meas tran t_fall_n2_0 when v(n2_0)=0.72 rise=LAST from="), std::string::npos) << d.control;
  EXPECT_NE(d.control.find("let " + ChainSpiceDeck::arrivalName("fall", "out") + " = t_fall_out - tin_fall"),
            std::string::npos)
      << d.control;
  EXPECT_NE(d.control.find("if abs(vend_rise_n2_0 - 0) > 0.036\n  echo \"error: node n2_0 did not settle"),
            std::string::npos)
      << d.control;
  EXPECT_NE(d.control.find("print a_rise_n1_0 > chain_meas.txt"), std::string::npos) << d.control;
}

TEST(ChainSpiceDeck, RefusesASubcktPortTheCellLacks) {
  auto dir = (std::filesystem::temp_directory_path() / ("wulk_chain_deck_test2_" + std::to_string(getpid()))).string();
  std::string cells = kCells;
  cells.replace(cells.find("VPWR X"), 6, "VPWR X EXTRA");
  wulk::writeFile(dir + "/cells.spice", cells);
  auto lib = wulk::liberty::readLibertyFile(kCases + "wulk_sta_test.lib");
  auto setup = TimedPathSetup::fromSpec(wulk::Spec::load(kCases + "timed_path_spec.json"),
                                        wulk::Spec::load(wulk::Spec::defaultPath()));
  ChainSpiceInputs in;
  in.cell_netlists = {dir + "/cells.spice"};
  EXPECT_THROW(ChainSpiceDeck::build(ChainDesign::build(setup, lib), lib, in, dir + "/c.sp", "w"), wulk::Error);
}

}  // namespace

namespace {

using namespace wulk::sta;

// Made-up subcircuits of the isolation chain's cells with the kit's port names; the isolation
// cells have VPWR and no KAPWR.
const char *kIsoCells = R"(* test cells
.subckt sky130_fd_sc_hd__lpflow_clkbufkapwr_1 A KAPWR VGND VNB VPB VPWR X
R1 A X 1k
.ends
.subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A KAPWR VGND VNB VPB VPWR Y
R1 A Y 1k
.ends
.subckt sky130_fd_sc_hd__lpflow_inputiso0p_1 A SLEEP VGND VNB VPB VPWR X
R1 A X 1k
.ends
.subckt sky130_fd_sc_hd__lpflow_isobufsrc_1 A SLEEP VGND VNB VPB VPWR X
R1 A X 1k
.ends
)";

struct IsoDeck {
  std::string dir;
  wulk::liberty::Library lib;
  TimedPathSetup setup;
  ChainSpiceInputs in;
};

IsoDeck isoDeck(const std::string &name, const std::string &cells = kIsoCells) {
  IsoDeck d;
  d.dir = (std::filesystem::temp_directory_path() / ("wulk_chain_deck_iso_" + name + "_" + std::to_string(getpid())))
              .string();
  wulk::writeFile(d.dir + "/cells.spice", cells);
  d.lib = wulk::liberty::readLibertyFile(kCases + "wulk_sta_test_iso.lib");
  auto spec = wulk::Spec::load(wulk::Spec::defaultPath());
  d.setup = TimedPathSetup::fromSpec(spec, spec, "timed_path_isolation");
  d.in.cell_netlists = {d.dir + "/cells.spice"};
  d.in.netlist_kind = "plain";
  return d;
}

TEST(ChainSpiceDeck, SideInputsHeldAtTheirRelatedGroundAndEachCellOnItsOwnPgPins) {
  auto t = isoDeck("ground");
  auto d = ChainSpiceDeck::build(ChainDesign::build(t.setup, t.lib), t.lib, t.in, t.dir + "/c.sp", "m.txt");
  // SLEEP = 0: a DC source at the voltage of related_ground_pin VGND.
  EXPECT_NE(d.circuit.find("Vu2_SLEEP u2_sleep 0 0\nVu4_SLEEP u4_sleep 0 0\n"), std::string::npos) << d.circuit;
  EXPECT_NE(d.circuit.find("Xu2 n1_3 u2_sleep vgnd vnb vpb vpwr n2_0 sky130_fd_sc_hd__lpflow_inputiso0p_1"),
            std::string::npos)
      << d.circuit;
  // A KAPWR cell on kapwr and vpwr; one source per pg_pin name of the chain.
  EXPECT_NE(d.circuit.find("Xu3 n2_3 kapwr vgnd vnb vpb vpwr n3_0 sky130_fd_sc_hd__lpflow_clkinvkapwr_1"),
            std::string::npos)
      << d.circuit;
  EXPECT_NE(d.circuit.find("VKAPWR kapwr 0 1.8\nVVGND vgnd 0 0\nVVNB vnb 0 0\nVVPB vpb 0 1.8\nVVPWR vpwr 0 1.8\n"),
            std::string::npos)
      << d.circuit;
  // The side inputs are not timed: only the path's nodes have a measurement.
  EXPECT_EQ(d.control.find("u2_sleep"), std::string::npos) << d.control;
  // u3 inverts: n3 falls when the input rises; the isolation stages follow their data pin.
  EXPECT_TRUE(d.node_rises.at("n2_0"));
  EXPECT_FALSE(d.node_rises.at("n3_0"));
  EXPECT_FALSE(d.node_rises.at("out"));
}

TEST(ChainSpiceDeck, ASideInputAtOneIsHeldAtItsRelatedPower) {
  auto t = isoDeck("power");
  // The enable made active-high in the data path: X = A & SLEEP needs SLEEP = 1.
  auto *x = t.lib.findCell("sky130_fd_sc_hd__lpflow_isobufsrc_1")->findPin("X");
  x->function = "(A&SLEEP)";
  t.lib.findCell("sky130_fd_sc_hd__lpflow_isobufsrc_1")->findPin("SLEEP")->related_power_pin = "VPB";
  auto d = ChainSpiceDeck::build(ChainDesign::build(t.setup, t.lib), t.lib, t.in, t.dir + "/c.sp", "m.txt");
  EXPECT_NE(d.circuit.find("Vu4_SLEEP u4_sleep 0 1.8\n"), std::string::npos) << d.circuit;
}

TEST(ChainSpiceDeck, RefusesASideInputWithoutItsRail) {
  auto t = isoDeck("norail");
  t.lib.findCell("sky130_fd_sc_hd__lpflow_inputiso0p_1")->findPin("SLEEP")->related_ground_pin.reset();
  try {
    ChainSpiceDeck::build(ChainDesign::build(t.setup, t.lib), t.lib, t.in, t.dir + "/c.sp", "m.txt");
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()),
              "inside library(wulk_sta_test_iso)/cell(sky130_fd_sc_hd__lpflow_inputiso0p_1)/pin(SLEEP): no "
              "related_ground_pin with a voltage, so side input SLEEP of stage u2 cannot be held at 0");
  }
}

TEST(ChainSpiceDeck, RefusesASubcktWithoutTheSideInput) {
  std::string cells = kIsoCells;
  const std::string with = "isobufsrc_1 A SLEEP VGND";
  cells.replace(cells.find(with), with.size(), "isobufsrc_1 A VGND");
  auto t = isoDeck("noside", cells);
  try {
    ChainSpiceDeck::build(ChainDesign::build(t.setup, t.lib), t.lib, t.in, t.dir + "/c.sp", "m.txt");
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_NE(std::string(e.what()).find(": .subckt sky130_fd_sc_hd__lpflow_isobufsrc_1 lacks port SLEEP (side input "
                                         "of stage u4)"),
              std::string::npos)
        << e.what();
  }
}

}  // namespace
