#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <string>
#include <vector>

#include "fit/VddFit.h"
#include "util/Error.h"

namespace {

using wulk::fit::Fit;
using wulk::fit::FitError;
using wulk::fit::fitPoint;
using wulk::fit::Form;
using wulk::fit::leaveOneOut;
using wulk::fit::withinLimit;

constexpr double kPs = 1e-12;
const std::string kWhere = "cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing(A)/cell_rise[2][3]";

// The four supply voltages of the characterisation, and five for a set with more samples than needed.
const std::vector<double> kV4 = {1.28, 1.44, 1.60, 1.76};
const std::vector<double> kV5 = {1.28, 1.40, 1.52, 1.64, 1.76};

// Known coefficients of each form, in the order of Form's params.
const std::vector<double> kExponential = {1e-9, 0.5, 10 * kPs};         // A [s], beta [V], T0 [s]
const std::vector<double> kInverse = {20 * kPs, 30 * kPs, 0.9};         // c0 [s], c1 [s*V], Vt [V]
const std::vector<double> kAlphaPower = {20 * kPs, 1.3, 0.6};           // a, alpha, Vt [V]

const Form kForms[] = {Form::exponential, Form::inverse_overdrive, Form::alpha_power};

const std::vector<double> &coefficients(Form f) {
  switch (f) {
    case Form::exponential:
      return kExponential;
    case Form::inverse_overdrive:
      return kInverse;
    case Form::alpha_power:
      break;
  }
  return kAlphaPower;
}

// The form's formula, written here apart from the module's own.
double truth(Form f, const std::vector<double> &p, double v) {
  switch (f) {
    case Form::exponential:
      return p[0] * std::exp(-v / p[1]) + p[2];
    case Form::inverse_overdrive:
      return p[0] + p[1] / (v - p[2]);
    case Form::alpha_power:
      break;
  }
  return p[0] * v / std::pow(v - p[2], p[1]);
}

std::vector<double> synthetic(Form f, const std::vector<double> &v) {
  std::vector<double> t;
  for (double x : v) t.push_back(truth(f, coefficients(f), x));
  return t;
}

std::vector<double> ps(const std::vector<double> &values) {
  std::vector<double> t;
  for (double x : values) t.push_back(x * kPs);
  return t;
}

// The message of the FitError that `call` throws; fails the test when it throws nothing or another
// type, or when the error does not name kWhere.
std::string fitErrorOf(const std::function<void()> &call) {
  try {
    call();
  } catch (const FitError &e) {
    EXPECT_EQ(e.where(), kWhere);
    EXPECT_NE(std::string(e.what()).find(kWhere), std::string::npos) << e.what();
    return e.what();
  } catch (const std::exception &e) {
    ADD_FAILURE() << "not a FitError: " << e.what();
    return e.what();
  }
  ADD_FAILURE() << "no error thrown";
  return "";
}

bool contains(const std::string &s, const std::string &part) { return s.find(part) != std::string::npos; }

void expectRecovers(Form f, const std::vector<double> &v, const std::vector<double> &t) {
  const Fit fit = fitPoint(f, v, t, kWhere);
  const std::vector<double> &want = coefficients(f);
  ASSERT_EQ(fit.params.size(), 3u);
  for (int i = 0; i < 3; ++i)
    EXPECT_NEAR(fit.params[i], want[i], 1e-6 * std::fabs(want[i]))
        << toString(f) << " parameter " << i << ": fitted " << fit.params[i] << ", true " << want[i];
  const double at150 = fit.at(1.50, kWhere), want150 = truth(f, want, 1.50);
  EXPECT_NEAR(at150, want150, 1e-9 * want150) << toString(f) << " at 1.50 V";
  EXPECT_LT(fit.worst_rel, 1e-9) << toString(f);
  EXPECT_EQ(fit.vmin, 1.28);
  EXPECT_EQ(fit.vmax, 1.76);
  EXPECT_EQ(fit.samples, static_cast<int>(v.size()));
}

TEST(VddFit, FormNamesRoundTripAndUnknownNameThrows) {
  for (Form f : kForms) {
    EXPECT_EQ(wulk::fit::formFromString(toString(f)), f);
    EXPECT_EQ(wulk::fit::parameterCount(f), 3);
  }
  try {
    wulk::fit::formFromString("quadratic");
    FAIL() << "no error for an unknown form";
  } catch (const wulk::Error &e) {
    EXPECT_TRUE(contains(e.what(), "'quadratic'")) << e.what();
  }
}

TEST(VddFit, EachFormRecoversItsCoefficientsAtFourAndFiveVoltages) {
  for (Form f : kForms) {
    SCOPED_TRACE(toString(f));
    expectRecovers(f, kV4, synthetic(f, kV4));
    expectRecovers(f, kV5, synthetic(f, kV5));
  }
}

TEST(VddFit, SampleOrderDoesNotChangeTheFit) {
  for (Form f : kForms) {
    for (const std::vector<double> &v : {kV4, kV5}) {
      const std::vector<double> t = synthetic(f, v);
      const Fit rising = fitPoint(f, v, t, kWhere);
      std::vector<double> vd(v.rbegin(), v.rend()), td(t.rbegin(), t.rend());
      const Fit descending = fitPoint(f, vd, td, kWhere);
      // A fixed shuffle: 2, 0, 3, 1 (and 4 last for five samples).
      std::vector<std::size_t> order = {2, 0, 3, 1};
      if (v.size() == 5) order.push_back(4);
      std::vector<double> vs, ts;
      for (std::size_t i : order) {
        vs.push_back(v[i]);
        ts.push_back(t[i]);
      }
      const Fit shuffled = fitPoint(f, vs, ts, kWhere);
      EXPECT_EQ(descending.params, rising.params) << toString(f);
      EXPECT_EQ(shuffled.params, rising.params) << toString(f);
      expectRecovers(f, vd, td);
      expectRecovers(f, vs, ts);
    }
  }
}

TEST(VddFit, TheResidualMinimisedIsRelative) {
  // Each form's data at five voltages, perturbed by up to 1 % so that no curve of the form passes
  // through every sample. At the least-squares optimum the residual is orthogonal to each basis
  // column, and the constant column gives: exponential and inverse_overdrive, with residuals
  // r_i = (fit_i - t_i)/t_i weighted by 1/t_i, sum(r_i/t_i) = 0; alpha_power, fitted in logs,
  // sum(ln(fit_i/t_i)) = 0. An unweighted fit would instead give sum(fit_i - t_i) = 0.
  const std::vector<double> noise = {0.01, -0.01, 0.005, -0.008, 0.01};
  for (Form f : kForms) {
    std::vector<double> t = synthetic(f, kV5);
    for (std::size_t i = 0; i < t.size(); ++i) t[i] *= 1 + noise[i];
    const Fit fit = fitPoint(f, kV5, t, kWhere);
    double sum = 0, scale = 0, absolute = 0;
    for (std::size_t i = 0; i < t.size(); ++i) {
      const double got = fit.at(kV5[i], kWhere);
      const double term = f == Form::alpha_power ? std::log(got / t[i]) : (got - t[i]) / t[i] / (t[i] / kPs);
      sum += term;
      scale += std::fabs(term);
      absolute += got - t[i];
    }
    EXPECT_GT(fit.worst_rel, 1e-3) << toString(f) << ": the perturbed samples are not fitted exactly";
    EXPECT_LT(std::fabs(sum), 1e-6 * scale) << toString(f) << ": sum " << sum << ", sum of magnitudes " << scale;
    EXPECT_GT(std::fabs(absolute), 1e-4 * kPs) << toString(f) << ": the absolute residuals sum to zero";
  }
}

TEST(VddFit, TwoSamplesAreTooFew) {
  const std::string m = fitErrorOf([] { fitPoint(Form::inverse_overdrive, {1.28, 1.76}, ps({80, 50}), kWhere); });
  EXPECT_EQ(m, kWhere + ": inverse_overdrive fit: needs at least 3 samples, has 2 (samples 1.28 V: 8e-11 s, "
                        "1.76 V: 5e-11 s)");
}

TEST(VddFit, NonMonotoneSamplesNameBothVoltages) {
  for (Form f : kForms) {
    const std::string m = fitErrorOf([f] { fitPoint(f, kV4, ps({80, 60, 62, 50}), kWhere); });
    EXPECT_TRUE(contains(m, "do not fall strictly as V rises: T(1.44 V) = 6e-11 s, T(1.6 V) = 6.2e-11 s")) << m;
  }
}

TEST(VddFit, EqualNeighboursAreNotFalling) {
  const std::string m = fitErrorOf([] { fitPoint(Form::exponential, kV4, ps({80, 60, 60, 50}), kWhere); });
  EXPECT_TRUE(contains(m, "T(1.44 V) = 6e-11 s, T(1.6 V) = 6e-11 s")) << m;
}

TEST(VddFit, SamplesRisingWithVoltageAreRefused) {
  for (Form f : kForms) {
    const std::string m = fitErrorOf([f] { fitPoint(f, kV4, ps({40, 45, 52, 61}), kWhere); });
    EXPECT_TRUE(contains(m, "T(1.28 V) = 4e-11 s, T(1.44 V) = 4.5e-11 s")) << m;
  }
}

TEST(VddFit, BadInputsNameTheSampleAndTheLocation) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();
  EXPECT_TRUE(contains(fitErrorOf([] { fitPoint(Form::exponential, kV4, ps({80, 60, 50}), kWhere); }),
                       "4 voltages but 3 values"));
  EXPECT_TRUE(contains(fitErrorOf([&] { fitPoint(Form::exponential, kV4, {80e-12, nan, 55e-12, 50e-12}, kWhere); }),
                       "value 1 (nan s at 1.44 V) is not a finite number > 0"));
  EXPECT_TRUE(contains(fitErrorOf([&] { fitPoint(Form::exponential, kV4, {80e-12, 60e-12, 55e-12, -inf}, kWhere); }),
                       "value 3 (-inf s at 1.76 V) is not a finite number > 0"));
  EXPECT_TRUE(contains(fitErrorOf([] { fitPoint(Form::exponential, kV4, ps({80, 60, 55, 0}), kWhere); }),
                       "value 3 (0 s at 1.76 V) is not a finite number > 0"));
  EXPECT_TRUE(contains(fitErrorOf([] { fitPoint(Form::alpha_power, {0, 1.44, 1.60, 1.76}, ps({80, 60, 55, 50}), kWhere); }),
                       "voltage 0 (0 V) is not a finite number > 0"));
  EXPECT_TRUE(contains(fitErrorOf([] { fitPoint(Form::exponential, {1.28, 1.44, 1.44, 1.76}, ps({80, 60, 55, 50}), kWhere); }),
                       "voltages not all distinct: 1.44 V appears twice (6e-11 s and 5.5e-11 s)"));
}

TEST(VddFit, NoExtrapolationOutsideTheFittedRange) {
  for (Form f : kForms) {
    const Fit fit = fitPoint(f, kV4, synthetic(f, kV4), kWhere);
    for (double v : {1.80, 1.20}) {
      const std::string m = fitErrorOf([&] { fit.at(v, kWhere); });
      EXPECT_TRUE(contains(m, "no extrapolation")) << m;
      EXPECT_TRUE(contains(m, "1.28-1.76 V")) << m;
    }
    // The ends themselves, and a rounding step past them, are inside.
    EXPECT_NEAR(fit.at(1.28, kWhere), truth(f, coefficients(f), 1.28), 1e-9 * truth(f, coefficients(f), 1.28));
    EXPECT_NEAR(fit.at(1.76, kWhere), truth(f, coefficients(f), 1.76), 1e-9 * truth(f, coefficients(f), 1.76));
    EXPECT_NO_THROW(fit.at(1.28 - 1e-13, kWhere));
    EXPECT_NO_THROW(fit.at(1.76 + 1e-13, kWhere));
    // Just past the 1e-12 V slack on each side.
    EXPECT_THROW(fit.at(1.28 - 1e-11, kWhere), FitError);
    EXPECT_THROW(fit.at(1.76 + 1e-11, kWhere), FitError);
    EXPECT_THROW(fit.at(std::numeric_limits<double>::quiet_NaN(), kWhere), FitError);
  }
  const Fit fit = fitPoint(Form::inverse_overdrive, kV4, synthetic(Form::inverse_overdrive, kV4), kWhere);
  EXPECT_EQ(fitErrorOf([&] { fit.at(1.9, kWhere); }),
            kWhere + ": inverse_overdrive fit: no extrapolation: 1.9 V lies outside the fitted range 1.28-1.76 V");
}

// Concave falling samples: T(1.28..1.76) = 100, 95, 88, 79 ps (the drop grows with V).
const std::vector<double> kConcave = ps({100, 95, 88, 79});

TEST(VddFit, ConcaveSamplesNeedBetaBelowZeroForTheExponential) {
  const std::string m = fitErrorOf([] { fitPoint(Form::exponential, kV4, kConcave, kWhere); });
  EXPECT_TRUE(contains(m, "violate beta > 0: A = -")) << m;
  EXPECT_TRUE(contains(m, "beta = -")) << m;
}

TEST(VddFit, ConcaveSamplesNeedVtAboveTheRangeForInverseOverdrive) {
  const std::string m = fitErrorOf([] { fitPoint(Form::inverse_overdrive, kV4, kConcave, kWhere); });
  EXPECT_TRUE(contains(m, "violate Vt < lowest sample voltage 1.28 V: c0 = ")) << m;
}

TEST(VddFit, ConcaveSamplesPutTheAlphaPowerOptimumOnTheBracketEnd) {
  // Vt is searched below vmin only (alpha_power is not defined for V < Vt); the concave set drives it
  // to the far end, vmin - 20*(vmax - vmin) = -8.32 V.
  const std::string m = fitErrorOf([] { fitPoint(Form::alpha_power, kV4, kConcave, kWhere); });
  EXPECT_TRUE(contains(m, "not a converged fit: the best of 400 scan points lies on the end Vt = -8.32 V of the "
                          "bracket Vt -8.32 .. 1.27952 V")) << m;
}

TEST(VddFit, SaturatingSamplesMakeTheAlphaPowerFitRiseAtTheTop) {
  // 100, 80, 76, 75 ps: the best alpha_power fit has alpha < 1 and its minimum Vt/(1 - alpha) inside
  // the range, so it rises again before 1.76 V. The other two forms fit the set.
  const std::vector<double> t = ps({100, 80, 76, 75});
  const std::string m = fitErrorOf([&] { fitPoint(Form::alpha_power, kV4, t, kWhere); });
  EXPECT_TRUE(contains(m, "violate alpha*V > V - Vt at V = 1.76 V (T falls as V rises): a = ")) << m;
  EXPECT_NO_THROW(fitPoint(Form::exponential, kV4, t, kWhere));
  EXPECT_NO_THROW(fitPoint(Form::inverse_overdrive, kV4, t, kWhere));
}

TEST(VddFit, ConvexButLogConcaveSamplesDefeatAlphaPowerOnly) {
  // 100, 80, 62, 46 ps: convex, but ln T is concave, which alpha_power with Vt > 0 cannot follow.
  const std::vector<double> t = ps({100, 80, 62, 46});
  const std::string m = fitErrorOf([&] { fitPoint(Form::alpha_power, kV4, t, kWhere); });
  EXPECT_TRUE(contains(m, "not a converged fit")) << m;
  EXPECT_TRUE(contains(m, "Vt = -8.32 V")) << m;
  EXPECT_NO_THROW(fitPoint(Form::exponential, kV4, t, kWhere));
  EXPECT_NO_THROW(fitPoint(Form::inverse_overdrive, kV4, t, kWhere));
}

TEST(VddFit, StraightSamplesPutEveryOptimumOnABracketEnd) {
  // A straight line is the limit beta -> infinity and Vt -> -infinity of the forms: never converged.
  const std::vector<double> t = ps({100, 90, 80, 70});
  EXPECT_TRUE(contains(fitErrorOf([&] { fitPoint(Form::exponential, kV4, t, kWhere); }),
                       "lies on the end beta = -48 V of the bracket beta -48 .. -0.0048 V"));
  EXPECT_TRUE(contains(fitErrorOf([&] { fitPoint(Form::inverse_overdrive, kV4, t, kWhere); }),
                       "lies on the end Vt = 11.36 V of the bracket Vt 1.76048 .. 11.36 V"));
  EXPECT_TRUE(contains(fitErrorOf([&] { fitPoint(Form::alpha_power, kV4, t, kWhere); }),
                       "lies on the end Vt = -8.32 V of the bracket Vt -8.32 .. 1.27952 V"));
}

TEST(VddFit, ASpikeAtTheLowestVoltagePutsVtOnTheNearBracketEnd) {
  // 1000, 10, 9, 8.1 ps: the curve would need Vt closer to 1.28 V than 1e-3*(vmax - vmin).
  const std::vector<double> t = ps({1000, 10, 9, 8.1});
  for (Form f : {Form::inverse_overdrive, Form::alpha_power})
    EXPECT_TRUE(contains(fitErrorOf([&] { fitPoint(f, kV4, t, kWhere); }),
                         "lies on the end Vt = 1.27952 V of the bracket Vt -8.32 .. 1.27952 V"))
        << toString(f);
}

TEST(VddFit, LeaveOneOutOfExactDataOfTheSameFormHasNoError) {
  for (Form f : kForms) {
    const auto held = leaveOneOut(f, kV4, synthetic(f, kV4), kWhere);
    ASSERT_EQ(held.size(), 2u) << toString(f);
    EXPECT_EQ(held[0].v, 1.44);
    EXPECT_EQ(held[1].v, 1.60);
    for (const auto &h : held) {
      EXPECT_EQ(h.sample, truth(f, coefficients(f), h.v));
      EXPECT_LT(std::fabs(h.relError()), 1e-9) << toString(f) << " at " << h.v << " V";
      EXPECT_LT(std::fabs(h.absError()), 1e-9 * h.sample);
    }
  }
}

TEST(VddFit, LeaveOneOutHoldsOutOnlyInteriorSamplesInAnyOrder) {
  const std::vector<double> t = synthetic(Form::inverse_overdrive, kV5);
  std::vector<double> vd(kV5.rbegin(), kV5.rend()), td(t.rbegin(), t.rend());
  const auto held = leaveOneOut(Form::inverse_overdrive, vd, td, kWhere);
  ASSERT_EQ(held.size(), 3u);
  EXPECT_EQ(held[0].v, 1.40);
  EXPECT_EQ(held[1].v, 1.52);
  EXPECT_EQ(held[2].v, 1.64);
}

TEST(VddFit, LeaveOneOutOfAnotherFormsDataHasAnError) {
  // Each form's data fitted by each other form: the held-out predictions miss by more than rounding.
  for (Form data : kForms)
    for (Form f : kForms) {
      if (f == data) continue;
      const auto held = leaveOneOut(f, kV4, synthetic(data, kV4), kWhere);
      ASSERT_EQ(held.size(), 2u);
      double worst = 0;
      for (const auto &h : held) worst = std::max(worst, std::fabs(h.relError()));
      EXPECT_GT(worst, 1e-5) << toString(f) << " on " << toString(data) << " data";
    }
}

TEST(VddFit, LeaveOneOutOfThreeSamplesNamesTheLeftOutVoltage) {
  const std::string m =
      fitErrorOf([] { leaveOneOut(Form::exponential, {1.28, 1.44, 1.76}, ps({80, 60, 50}), kWhere); });
  EXPECT_TRUE(contains(m, kWhere + ", leaving out the sample at 1.44 V: exponential fit: needs at least 3 samples, has 2"))
      << m;
  EXPECT_TRUE(contains(fitErrorOf([] { leaveOneOut(Form::exponential, {1.28, 1.76}, ps({80, 50}), kWhere); }),
                       "no sample lies strictly inside the range of the others (2 samples)"));
}

TEST(VddFit, WithinLimitJustPastAndJustInsideEachKindAndSide) {
  const double rel = 0.05, abs = 2 * kPs;
  // Relative limit governs a 100 ps reference (5 ps > 2 ps).
  const double ref = 100 * kPs;
  EXPECT_FALSE(withinLimit(ref * 1.0501, ref, rel, abs));
  EXPECT_FALSE(withinLimit(ref * 0.9499, ref, rel, abs));
  EXPECT_TRUE(withinLimit(ref * 1.0499, ref, rel, abs));
  EXPECT_TRUE(withinLimit(ref * 0.9501, ref, rel, abs));
  // Absolute floor governs a 10 ps reference (0.5 ps < 2 ps).
  const double small = 10 * kPs;
  EXPECT_FALSE(withinLimit(small + 2.01 * kPs, small, rel, abs));
  EXPECT_FALSE(withinLimit(small - 2.01 * kPs, small, rel, abs));
  EXPECT_TRUE(withinLimit(small + 1.99 * kPs, small, rel, abs));
  EXPECT_TRUE(withinLimit(small - 1.99 * kPs, small, rel, abs));
  // A check that cannot be decided is not a pass.
  EXPECT_FALSE(withinLimit(std::numeric_limits<double>::quiet_NaN(), ref, rel, abs));
  EXPECT_FALSE(withinLimit(ref, std::numeric_limits<double>::infinity(), rel, abs));
}

TEST(VddFit, AFitWithAParameterSignFlippedMissesAtTheMidVoltage) {
  for (Form f : kForms) {
    const Fit fit = fitPoint(f, kV4, synthetic(f, kV4), kWhere);
    const double ref = truth(f, coefficients(f), 1.50);
    ASSERT_TRUE(withinLimit(fit.at(1.50, kWhere), ref, 0.05, 2 * kPs)) << toString(f);
    for (int i = 0; i < 3; ++i) {
      Fit flipped = fit;
      flipped.params[i] = -flipped.params[i];
      const double got = flipped.at(1.50, kWhere);
      EXPECT_FALSE(withinLimit(got, ref, 0.05, 2 * kPs))
          << toString(f) << " parameter " << i << " flipped: " << got << " against " << ref;
    }
  }
}

}  // namespace

// A transition (require_falling false) may level off or turn up slightly; the fit must still stay
// positive, and the same samples as a delay are refused.
TEST(VddFit, TransitionThatLevelsOffAndTurnsUpIsFittedWhenFallingIsNotRequired) {
  const std::vector<double> t{59.0e-12, 34.77e-12, 30.19e-12, 30.64e-12};
  EXPECT_THROW(wulk::fit::fitPoint(wulk::fit::Form::exponential, kV4, t, "here"), wulk::fit::FitError);
  const auto f = wulk::fit::fitPoint(wulk::fit::Form::exponential, kV4, t, "here", false);
  for (std::size_t i = 0; i < kV4.size(); ++i) EXPECT_NEAR(f.at(kV4[i], "here"), t[i], 0.05 * t[i]);
}

TEST(VddFit, ConcaveNearlyFlatTransitionIsFittedWithEitherSignWhenFallingIsNotRequired) {
  const std::vector<double> t{224.93e-12, 222.10e-12, 220.59e-12, 216.73e-12};
  // As a delay the exponential form would need beta < 0: refused.
  EXPECT_THROW(wulk::fit::fitPoint(wulk::fit::Form::exponential, kV4, t, "here"), wulk::fit::FitError);
  const auto f = wulk::fit::fitPoint(wulk::fit::Form::exponential, kV4, t, "here", false);
  for (std::size_t i = 0; i < kV4.size(); ++i) EXPECT_NEAR(f.at(kV4[i], "here"), t[i], 0.01 * t[i]);
  // Order of the samples does not matter.
  const auto g = wulk::fit::fitPoint(wulk::fit::Form::exponential, {1.76, 1.60, 1.44, 1.28},
                                     {t[3], t[2], t[1], t[0]}, "here", false);
  EXPECT_NEAR(g.at(1.5, "here"), f.at(1.5, "here"), 1e-9 * f.at(1.5, "here"));
}
