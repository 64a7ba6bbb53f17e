// The limits, derates, SDC values and corner-RC pair in use (read through the same functions the
// gates use) against the specification document's values (docs/SPEC.md).
#include <gtest/gtest.h>

#include <map>
#include <regex>
#include <string>
#include <vector>

#include "check/KitMedianGate.h"
#include "check/LeakageGate.h"
#include "check/SelfCheckGate.h"
#include "check/Spec.h"
#include "check/TimedPathGate.h"
#include "check/UnseenPointsGate.h"
#include "flow/VddSweep.h"
#include "sta/TimedPathSetup.h"
#include "util/Process.h"

namespace {

const std::string kSpecJson = std::string(WULK_SOURCE_DIR) + "/spec/spec.json";
const std::string kSpecDoc = std::string(WULK_SOURCE_DIR) + "/docs/SPEC.md";

/// The document must state `text` (a row of its tables) literally.
void expectDocSays(const std::string &text) {
  static const std::string doc = wulk::readFile(kSpecDoc);
  EXPECT_NE(doc.find(text), std::string::npos) << "docs/SPEC.md does not say: " << text;
}

TEST(SpecConsistency, GateLimitsInUseEqualTheDocument) {
  const auto spec = wulk::Spec::load(kSpecJson);
  const auto km = wulk::check::KitMedianGate::Limits::fromSpec(spec);
  EXPECT_DOUBLE_EQ(spec.number("limits.kit_median_extracted_pct"), 10.0);
  EXPECT_DOUBLE_EQ(km.plain_pct, 25.0);
  EXPECT_DOUBLE_EQ(km.extracted_pct, 10.0);
  EXPECT_FALSE(km.extracted_class);  // no wider bound (section 5)
  EXPECT_FALSE(km.plain_class);
  EXPECT_FALSE(spec.json().contains("wider_bounds"));
  expectDocSays("extracted 10 % (`limits.kit_median_extracted_pct`)");
  expectDocSays("plain 25 % (`limits.kit_median_plain_pct`)");
  expectDocSays("extracted 10 % (`limits.kit_median_extracted_pct`), the verdict; plain 25 % (`limits.kit_median_plain_pct`), each table beyond it listed (section 5); no wider bound");
  const auto un = wulk::check::UnseenPointsGate::Limits::fromSpec(spec);
  EXPECT_DOUBLE_EQ(spec.number("limits.unseen_worst_pct"), 5.0);
  EXPECT_DOUBLE_EQ(un.worst_pct, 5.0);
  EXPECT_FALSE(un.pct_class);  // no wider bound for unseen points (section 5)
  EXPECT_FALSE(un.ps_class);
  expectDocSays("That wider bound is gone");
  EXPECT_DOUBLE_EQ(un.worst_ps, 2.0);
  expectDocSays("worst error <= max(5 %, 2 ps)");
  EXPECT_DOUBLE_EQ(wulk::check::TimedPathGate::Limits::fromSpec(spec).timed_path_pct, 10.0);
  expectDocSays("| e. timed paths | `gate_e_timed_path*`, `timed_path_*`, `gate_e_spec_check*`, `gate_e_planted_stage_*` | "
                "10 % (`limits.timed_path_pct`) on each path and input edge |");
  EXPECT_DOUBLE_EQ(wulk::check::LeakageGate::boundFromSpec(spec).bound_nW, 0.003);
  expectDocSays("0.003 nW absolute (`limits.leakage_abs_nW`");
  const auto sc = wulk::check::SelfCheckGate::Tolerances::fromSpec(spec);
  EXPECT_DOUBLE_EQ(sc.rel_pct, 1.0);
  EXPECT_DOUBLE_EQ(sc.floor_time_s, 1e-13);
  EXPECT_DOUBLE_EQ(sc.floor_capacitance_F, 1e-18);
  EXPECT_DOUBLE_EQ(sc.floor_power_W, 2e-16);
  EXPECT_DOUBLE_EQ(sc.floor_current_A, 1e-16);
  expectDocSays("1 % with floors 0.1 ps, 1e-18 F, 2e-16 W, 1e-16 A (section 6); OpenSTA leakage within 0.1 %");
  EXPECT_DOUBLE_EQ(spec.number("limits.sta_leakage_rel"), 0.001);
  EXPECT_DOUBLE_EQ(spec.number("limits.sample_rel"), 0.02);
  expectDocSays("within 2 % per value (`limits.sample_rel`)");
}

TEST(SpecConsistency, BreakpointRefinementAndUnseenFractionEqualTheDocument) {
  const auto spec = wulk::Spec::load(kSpecJson);
  EXPECT_DOUBLE_EQ(spec.number("refinement.max_added_per_axis"), 6.0);
  expectDocSays("At most 6 breakpoints per axis (`refinement.max_added_per_axis`)");
  EXPECT_DOUBLE_EQ(spec.number("refinement.miss_share_of_unseen_limit"), 0.5);
  expectDocSays("max(2.5 %, 1 ps) (`refinement.miss_share_of_unseen_limit` 0.5");
  EXPECT_DOUBLE_EQ(spec.number("unseen.fraction"), 1.0 / 3.0);
  expectDocSays("point at 1/3 of the interval from its lower breakpoint in both axes");
}

TEST(SpecConsistency, TimedPathSdcDeratesAndRcEqualTheDocument) {
  const auto spec = wulk::Spec::load(kSpecJson);
  const auto tp = wulk::sta::TimedPathSetup::fromSpec(spec, spec);
  ASSERT_EQ(tp.cells.size(), 6u);
  for (std::size_t i = 0; i < tp.cells.size(); ++i)
    EXPECT_EQ(tp.cells[i], i % 2 == 0 ? "sky130_fd_sc_hd__lpflow_clkbufkapwr_1" : "sky130_fd_sc_hd__lpflow_clkinvkapwr_1");
  expectDocSays("| chain | buf, inv, buf, inv, buf, inv (six stages) |");
  EXPECT_DOUBLE_EQ(tp.input_transition_ns, 0.1);
  EXPECT_DOUBLE_EQ(tp.clock_period_ns, 10.0);
  EXPECT_DOUBLE_EQ(tp.input_delay_ns, 0.0);
  expectDocSays("`set_input_transition 0.1` ns, input delay 0 against a virtual clock of period 10 ns");
  EXPECT_DOUBLE_EQ(tp.output_load_pf, 0.01);
  EXPECT_DOUBLE_EQ(tp.output_delay_ns, 0.0);
  expectDocSays("`set_load 0.01` pF, output delay 0");
  EXPECT_DOUBLE_EQ(tp.wire_res_ohm, 1000.0);
  EXPECT_DOUBLE_EQ(tp.wire_cap_pf, 0.01);
  EXPECT_EQ(tp.wire_segments, 3);
  expectDocSays("1000 ohm and 0.01 pF, as a 3-segment RC ladder");
  EXPECT_DOUBLE_EQ(tp.derate, 1.0);
  expectDocSays("1.0 early and late (`set_timing_derate`)");
  EXPECT_EQ(spec.string("corner.name"), "tt_025C_1v80");
  expectDocSays("timing corner tt_025C_1v80 with the nominal wire RC above (one pair)");
}

TEST(SpecConsistency, IsolationTimedPathEqualsTheDocument) {
  const auto spec = wulk::Spec::load(kSpecJson);
  EXPECT_EQ(wulk::sta::TimedPathSetup::pathKeys(spec), (std::vector<std::string>{"timed_path", "timed_path_isolation"}));
  expectDocSays("each path that `timed_paths` lists (`timed_path`, `timed_path_isolation`)");
  const auto first = wulk::sta::TimedPathSetup::fromSpec(spec, spec);
  const auto tp = wulk::sta::TimedPathSetup::fromSpec(spec, spec, "timed_path_isolation");
  EXPECT_EQ(tp.cells, (std::vector<std::string>{"sky130_fd_sc_hd__lpflow_clkbufkapwr_1", "sky130_fd_sc_hd__lpflow_inputiso0p_1",
                                                "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "sky130_fd_sc_hd__lpflow_isobufsrc_1",
                                                "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"}));
  expectDocSays("| chain | buf, inputiso0p, inv, isobufsrc, buf (five stages: clkbufkapwr_1, inputiso0p_1, clkinvkapwr_1, "
                "isobufsrc_1, clkbufkapwr_1) |");
  EXPECT_EQ(tp.pins, std::vector<std::string>(5, "A"));
  expectDocSays("| path pins | A of every stage (`pins`)");
  const std::vector<std::map<std::string, int>> cases{{}, {{"SLEEP", 0}}, {}, {{"SLEEP", 0}}, {}};
  EXPECT_EQ(tp.case_analysis, cases);
  expectDocSays("| side inputs | SLEEP of inputiso0p and of isobufsrc held at 0 (`case_analysis`) |");
  // Constraints and RC as the first path's.
  EXPECT_DOUBLE_EQ(tp.input_transition_ns, first.input_transition_ns);
  EXPECT_DOUBLE_EQ(tp.output_load_pf, first.output_load_pf);
  EXPECT_DOUBLE_EQ(tp.wire_res_ohm, first.wire_res_ohm);
  EXPECT_DOUBLE_EQ(tp.wire_cap_pf, first.wire_cap_pf);
  EXPECT_EQ(tp.wire_segments, first.wire_segments);
  EXPECT_DOUBLE_EQ(tp.clock_period_ns, first.clock_period_ns);
  EXPECT_DOUBLE_EQ(tp.input_delay_ns, first.input_delay_ns);
  EXPECT_DOUBLE_EQ(tp.output_delay_ns, first.output_delay_ns);
  EXPECT_DOUBLE_EQ(tp.derate, first.derate);
  expectDocSays("| input, output, wire, derates, corner-RC pair | as the first path: 0.1 ns, 0.01 pF, 1000 ohm and 0.01 pF "
                "in 3 segments, 1.0, tt_025C_1v80 |");
}

TEST(SpecConsistency, CornerAndModelSetEqualTheDocument) {
  const auto spec = wulk::Spec::load(kSpecJson);
  EXPECT_EQ(spec.string("corner.model_section"), "tt");
  EXPECT_DOUBLE_EQ(spec.number("corner.temperature_C"), 25.0);
  EXPECT_DOUBLE_EQ(spec.number("corner.voltage_V"), 1.8);
  expectDocSays("`tt_025C_1v80`: model section `tt`, 25 degC, 1.8 V");
  EXPECT_EQ(spec.string("model_set"), "ngspice");
  expectDocSays("**The library uses the ngspice set** (`model_set`)");
  EXPECT_DOUBLE_EQ(spec.number("ngspice.gmin_S"), 1e-15);
  expectDocSays("gmin 1e-15 S");
}

TEST(SpecConsistency, VddFitEqualsTheDocument) {
  const auto spec = wulk::Spec::load(kSpecJson);
  const auto f = wulk::flow::VddFitSpec::fromSpec(spec);
  EXPECT_EQ(f.corner_family, "ss_n40C");
  EXPECT_EQ(f.model_section, "ss");
  EXPECT_DOUBLE_EQ(f.temperature_C, -40.0);
  expectDocSays("| corner family | `ss_n40C`: model section `ss`, -40 degC |");
  ASSERT_EQ(f.samples.size(), 4u);
  const double v[] = {1.28, 1.44, 1.60, 1.76}, settle[] = {3, 2, 2, 1.5}, step[] = {4e-12, 3e-12, 2e-12, 2e-12};
  for (int k = 0; k < 4; ++k) {
    EXPECT_DOUBLE_EQ(f.samples[k].voltage_V, v[k]);
    EXPECT_DOUBLE_EQ(f.samples[k].settle_scale, settle[k]);
    EXPECT_DOUBLE_EQ(f.samples[k].max_step_s, step[k]);
  }
  expectDocSays("| sample voltages (`samples`) | 1.28, 1.44, 1.60, 1.76 V, each read from its kit Liberty "
                "`libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib` (and `_1v44`, `_1v60`, `_1v76`) |");
  expectDocSays("| settle scale and largest step (`settle_scale`, `max_step_s`) | 1.28 V: 3, 4 ps; 1.44 V: 2, 3 ps; "
                "1.60 V: 2, 2 ps; 1.76 V: 1.5, 2 ps; target 1.50 V: 2, 3 ps |");
  EXPECT_DOUBLE_EQ(f.grid_sample_V, 1.44);
  EXPECT_EQ(f.refine_at_V, (std::vector<double>{1.76}));
  expectDocSays("| common grid (`grid_sample_V`, `refine_at_V`) | per cell and arc, the kit grid at 1.44 V with every "
                "breakpoint that its refinement at 1.76 V adds |");
  EXPECT_EQ(spec.at("vdd_fit.unseen_intervals"), nlohmann::json::parse("[[0,0],[2,2],[5,5],[0,5],[5,0]]"));
  expectDocSays("| unseen intervals (`unseen_intervals`) | (0, 0), (2, 2), (5, 5), (0, 5), (5, 0) of the 1.44 V kit "
                "grid, at `unseen.fraction` (1/3) of each in both axes |");
  EXPECT_EQ(f.forms, (std::vector<std::string>{"exponential", "inverse_overdrive", "alpha_power"}));
  expectDocSays("| forms compared (`forms`) | exponential, inverse_overdrive, alpha_power |");
  EXPECT_DOUBLE_EQ(f.target.voltage_V, 1.5);
  EXPECT_EQ(f.target.corner, "ss_n40C_1v50");
  EXPECT_EQ(f.library_name, "wulk_sky130_fd_sc_hd__ss_n40C_1v50");
  EXPECT_DOUBLE_EQ(f.target.settle_scale, 2.0);
  EXPECT_DOUBLE_EQ(f.target.max_step_s, 3e-12);
  expectDocSays("| target (`target`, `library_name`) | 1.50 V, corner `ss_n40C_1v50`, library "
                "`wulk_sky130_fd_sc_hd__ss_n40C_1v50` |");
  ASSERT_EQ(f.unseen.size(), 3u);
  const double uv[] = {1.36, 1.50, 1.68}, us[] = {5, 4, 3};
  for (int k = 0; k < 3; ++k) {
    EXPECT_DOUBLE_EQ(f.unseen[k].voltage_V, uv[k]);
    EXPECT_DOUBLE_EQ(f.unseen[k].settle_scale, us[k]);
  }
  expectDocSays("| unseen voltages (`unseen_voltages`) | 1.36, 1.50, 1.68 V (no kit corner); settle scale of the "
                "independent runs 5, 4, 3 |");
  EXPECT_EQ(f.timed_path, "timed_path");
  expectDocSays("| timed path at the target (`timed_path`) | the first path of section 7, `timed_path`, with the "
                "SDC, derates and wire RC of section 7 |");
}

}  // namespace
