// The VDD sweep's specification block, corner names, and the fit over measurements (choice of form,
// leave-one-voltage-out, tables at a voltage, no extrapolation), on synthetic measurements without
// ngspice.
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include "check/Spec.h"
#include "fit/VddFit.h"
#include "flow/VddBuild.h"
#include "flow/VddSweep.h"
#include "util/Error.h"

namespace {

using namespace wulk::flow;

const std::string kSpecJson = std::string(WULK_SOURCE_DIR) + "/spec/spec.json";

wulk::Spec specWith(const std::function<void(nlohmann::json &)> &change) {
  nlohmann::json j = wulk::Spec::load(kSpecJson).json();
  change(j);
  return wulk::Spec::fromJson(j, "test spec");
}

std::string errorOf(const std::function<void()> &f) {
  try {
    f();
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "";
}

TEST(VddSweep, CornerNamesFollowTheKitsPattern) {
  EXPECT_EQ(vddCornerName("ss_n40C", 1.5), "ss_n40C_1v50");
  EXPECT_EQ(vddCornerName("ss_n40C", 1.28), "ss_n40C_1v28");
  EXPECT_EQ(vddCornerName("ss_n40C", 1.76), "ss_n40C_1v76");
  EXPECT_EQ(vddCornerName("ff_n40C", 1.95), "ff_n40C_1v95");
}

TEST(VddSweep, SpecificationBlockIsReadAndChecked) {
  const auto f = VddFitSpec::fromSpec(wulk::Spec::load(kSpecJson));
  ASSERT_EQ(f.samples.size(), 4u);
  EXPECT_EQ(f.samples.front().corner, "ss_n40C_1v28");
  EXPECT_EQ(f.samples.back().corner, "ss_n40C_1v76");
  EXPECT_EQ(f.target.corner, "ss_n40C_1v50");
  EXPECT_EQ(f.gridSample().corner, "ss_n40C_1v44");
  EXPECT_EQ(f.unseen.size(), 3u);
}

TEST(VddSweep, VoltagesOutsideTheSamplesAreRefusedNamingTheRange) {
  // The target just past each end of the range, and an unseen voltage just past each end.
  for (double v : {1.7601, 1.2799, 1.80, 1.0}) {
    auto e = errorOf([&] {
      VddFitSpec::fromSpec(specWith([&](nlohmann::json &j) { j["vdd_fit"]["target"]["voltage_V"] = v; }));
    });
    EXPECT_NE(e.find("lies outside the fitted range 1.28 V - 1.76 V"), std::string::npos) << v << ": " << e;
    e = errorOf([&] {
      VddFitSpec::fromSpec(specWith([&](nlohmann::json &j) { j["vdd_fit"]["unseen_voltages"][1]["voltage_V"] = v; }));
    });
    EXPECT_NE(e.find("lies outside the fitted range"), std::string::npos) << v << ": " << e;
  }
  // A sample voltage is no unseen one.
  auto e = errorOf([&] {
    VddFitSpec::fromSpec(specWith([&](nlohmann::json &j) { j["vdd_fit"]["unseen_voltages"][0]["voltage_V"] = 1.44; }));
  });
  EXPECT_NE(e.find("is a sample voltage"), std::string::npos) << e;
}

TEST(VddSweep, FewerSamplesThanParametersIsRefused) {
  auto e = errorOf([&] {
    VddFitSpec::fromSpec(specWith([&](nlohmann::json &j) {
      j["vdd_fit"]["samples"].erase(2);
      j["vdd_fit"]["samples"].erase(2);
      j["vdd_fit"]["target"]["voltage_V"] = 1.40;
      j["vdd_fit"]["unseen_voltages"] = nlohmann::json::array({{{"voltage_V", 1.36}, {"settle_scale", 6.0}}});
    }));
  });
  EXPECT_NE(e.find("holds 2 voltages (1.28 V - 1.44 V), fewer than the 3 parameters"), std::string::npos) << e;
}

TEST(VddSweep, SamplesOutOfOrderOrTwiceAreRefused) {
  auto e = errorOf([&] {
    VddFitSpec::fromSpec(specWith([&](nlohmann::json &j) { std::swap(j["vdd_fit"]["samples"][0], j["vdd_fit"]["samples"][1]); }));
  });
  EXPECT_NE(e.find("distinct voltages in rising order"), std::string::npos) << e;
  e = errorOf([&] {
    VddFitSpec::fromSpec(specWith([&](nlohmann::json &j) { j["vdd_fit"]["grid_sample_V"] = 1.5; }));
  });
  EXPECT_NE(e.find("none of the sample voltages"), std::string::npos) << e;
}

TEST(VddSweep, SpecAtVoltageReplacesTheCorner) {
  const auto spec = wulk::Spec::load(kSpecJson);
  const auto f = VddFitSpec::fromSpec(spec);
  const auto s = specAtVoltage(spec, f, f.samples.front());
  EXPECT_EQ(s.string("corner.name"), "ss_n40C_1v28");
  EXPECT_EQ(s.string("corner.model_section"), "ss");
  EXPECT_DOUBLE_EQ(s.number("corner.temperature_C"), -40.0);
  EXPECT_DOUBLE_EQ(s.number("corner.voltage_V"), 1.28);
  EXPECT_EQ(s.string("kit.liberty"), f.samples.front().liberty);
  const auto t = specAtVoltage(spec, f, f.target);
  EXPECT_DOUBLE_EQ(t.number("corner.voltage_V"), 1.5);
  EXPECT_EQ(t.string("kit.liberty"), spec.string("kit.liberty"));  // no kit file at the target
}

// Synthetic measurements: one cell, one arc on a 2x2 common grid, every table T(V) of a known form.
struct Synthetic {
  VddFitSpec f;
  VddMeasurements m;
};

double inverseOverdrive(double v, double scale) { return scale * (20e-12 + 30e-12 / (v - 0.9)); }
double exponential(double v, double scale) { return scale * (400e-12 * std::exp(-v / 0.3) + 15e-12); }

Synthetic synthetic(const std::function<double(double, double)> &form, std::vector<int> order = {0, 1, 2, 3}) {
  Synthetic s;
  s.f = VddFitSpec::fromSpec(wulk::Spec::load(kSpecJson));
  const double scales[] = {1.0, 1.7, 2.9, 4.3};   // every grid corner differs
  for (int k : order) {
    const auto &v = s.f.samples[k];
    Measurements mm;
    mm.corner = v.corner;
    mm.model_set = "ngspice";
    NldmArc a;
    a.related_pin = "A";
    a.pin = "Y";
    a.timing_sense = "negative_unate";
    a.index_1_s = {1e-11, 1e-10};
    a.index_2_F = {1e-15, 1e-14};
    for (const char *t : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
      for (double sc : scales) a.tables_s[t].push_back(form(v.voltage_V, sc * (t[0] == 'c' ? 1.0 : 0.8)));
    CellMeasurement cm;
    cm.cell = "cellx";
    cm.arcs.push_back(a);
    mm.char_results["ngspice"]["extracted"]["cellx"] = cm;
    s.m.common[v.corner] = mm;
  }
  return s;
}

TEST(VddBuild, TheFormOfTheDataIsChosenInEitherOrderOfForms) {
  for (auto forms : std::vector<std::vector<std::string>>{{"exponential", "inverse_overdrive", "alpha_power"},
                                                         {"alpha_power", "inverse_overdrive", "exponential"}}) {
    auto s = synthetic(inverseOverdrive);
    s.f.forms = forms;
    auto r = fitVdd(s.m, s.f, "ngspice", {}, 0.05, 2e-12);
    EXPECT_EQ(r.chosen, "inverse_overdrive");
    s = synthetic(exponential);
    s.f.forms = forms;
    r = fitVdd(s.m, s.f, "ngspice", {}, 0.05, 2e-12);
    EXPECT_EQ(r.chosen, "exponential");
  }
}

TEST(VddBuild, HeldOutErrorIsZeroForTheDataFormAndNotForTheOther) {
  auto s = synthetic(inverseOverdrive);
  auto r = fitVdd(s.m, s.f, "ngspice", {}, 0.05, 2e-12);
  const auto &own = r.holdout.at("inverse_overdrive").at("cell_rise");
  const auto &other = r.holdout.at("exponential").at("cell_rise");
  ASSERT_EQ(own.rel.size(), 8u);   // 4 points x the 2 interior voltages
  for (double x : own.rel) EXPECT_LT(std::fabs(x), 1e-6);
  double worst = 0.0;
  for (double x : other.rel) worst = std::max(worst, std::fabs(x));
  EXPECT_GT(worst, 1e-5);
  EXPECT_GT(other.worst_ratio, own.worst_ratio);
}

TEST(VddBuild, TablesAtAVoltageFollowTheFormAndRefuseExtrapolation) {
  for (auto order : std::vector<std::vector<int>>{{0, 1, 2, 3}, {3, 2, 1, 0}}) {
    auto s = synthetic(inverseOverdrive, order);
    auto r = fitVdd(s.m, s.f, "ngspice", {}, 0.05, 2e-12);
    ASSERT_EQ(r.arcs.size(), 1u);
    const auto a = arcAtVoltage(r.arcs.front(), 1.5);
    const double scales[] = {1.0, 1.7, 2.9, 4.3};
    for (int p = 0; p < 4; ++p) {
      EXPECT_NEAR(a.tables_s.at("cell_rise")[p], inverseOverdrive(1.5, scales[p]), 1e-9 * inverseOverdrive(1.5, scales[p]));
      EXPECT_NEAR(a.tables_s.at("fall_transition")[p], inverseOverdrive(1.5, 0.8 * scales[p]),
                  1e-9 * inverseOverdrive(1.5, scales[p]));
    }
    EXPECT_THROW(arcAtVoltage(r.arcs.front(), 1.80), wulk::fit::FitError);
    EXPECT_THROW(arcAtVoltage(r.arcs.front(), 1.20), wulk::fit::FitError);
  }
}

TEST(VddBuild, AVoltageLeftOutByGateCIsNotFittedAndTooFewSamplesIsListed) {
  auto s = synthetic(inverseOverdrive);
  auto r = fitVdd(s.m, s.f, "ngspice", {"ss_n40C_1v60|cellx/A/Y"}, 0.05, 2e-12);
  ASSERT_EQ(r.arcs.size(), 1u);
  EXPECT_EQ(r.arcs.front().corners, (std::vector<std::string>{"ss_n40C_1v28", "ss_n40C_1v44", "ss_n40C_1v76"}));
  r = fitVdd(s.m, s.f, "ngspice", {"ss_n40C_1v60|cellx/A/Y", "ss_n40C_1v28|cellx/A/Y"}, 0.05, 2e-12);
  EXPECT_TRUE(r.arcs.empty());
  ASSERT_EQ(r.not_fitted.count("cellx/A->Y"), 1u);
  EXPECT_NE(r.not_fitted.at("cellx/A->Y").find("fewer sample voltages (2)"), std::string::npos);
}

TEST(VddBuild, ANonMonotonePointIsReportedWithItsLocation) {
  auto s = synthetic(inverseOverdrive);
  // One point of one table rises from 1.44 to 1.60 V; the rest fall.
  auto &a = s.m.common.at("ss_n40C_1v60").char_results["ngspice"]["extracted"]["cellx"].arcs[0];
  a.tables_s["cell_fall"][3] = 1.1 * s.m.common.at("ss_n40C_1v44").char_results["ngspice"]["extracted"]["cellx"]
                                         .arcs[0].tables_s["cell_fall"][3];
  auto r = fitVdd(s.m, s.f, "ngspice", {}, 0.05, 2e-12);
  EXPECT_TRUE(r.arcs.empty());
  ASSERT_EQ(r.not_fitted.count("cellx/A->Y"), 1u);
  EXPECT_NE(r.not_fitted.at("cellx/A->Y").find("cell(cellx)/pin(Y)/timing(A)/cell_fall[1][1]"), std::string::npos)
      << r.not_fitted.at("cellx/A->Y");
}

TEST(VddBuild, CommonGridsThatDifferAreAnError) {
  auto s = synthetic(inverseOverdrive);
  s.m.common.at("ss_n40C_1v76").char_results["ngspice"]["extracted"]["cellx"].arcs[0].index_2_F[1] = 2e-14;
  EXPECT_THROW(fitVdd(s.m, s.f, "ngspice", {}, 0.05, 2e-12), wulk::Error);
}

TEST(VddBuild, PlotIsAnSvgWithTheSamplesAndTheDirectRuns) {
  auto s = synthetic(inverseOverdrive);
  auto r = fitVdd(s.m, s.f, "ngspice", {}, 0.05, 2e-12);
  const auto svg = vddPlotSvg("t", r.arcs.front().fits.at("cell_rise").front(), {{1.28, 60e-12}, {1.76, 40e-12}},
                              {{1.5, 50e-12}});
  EXPECT_EQ(svg.rfind("<svg", 0), 0u);
  EXPECT_NE(svg.find("</svg>"), std::string::npos);
  EXPECT_NE(svg.find("<polyline"), std::string::npos);
  EXPECT_NE(svg.find("<rect x="), std::string::npos);
}

}  // namespace
