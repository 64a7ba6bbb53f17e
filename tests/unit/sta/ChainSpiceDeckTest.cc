#include "sta/ChainSpiceDeck.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include <unistd.h>

#include "check/Spec.h"
#include "liberty/LibertyIO.h"
#include "util/Error.h"
#include "util/Process.h"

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
  auto d = ChainSpiceDeck::build(design, lib, in, dir + "/chain.cir.sp", "chain.wrdata");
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
