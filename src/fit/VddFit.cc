#include "fit/VddFit.h"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <numeric>

namespace wulk::fit {

namespace {

// Each form is linear in two parameters once the third (beta, or Vt) is fixed: variable projection.
// The third is searched by a scan of kScanPoints points per bracket, evenly spaced on a log scale of
// its distance from its origin (the shape of 1/(V - Vt) or exp(-V/beta) over the samples depends on
// the ratio of that distance to the sampled range, so equal ratios make equal steps), then refined by
// golden-section search between the scan neighbours of the best point. Both counts are fixed, so a fit costs the same every
// time and ends by count, never by time.
//
// 400 points over a bracket ratio of 20/1e-3 = 2e4 (exponential: 100/0.01 = 1e4) put neighbours 2.5 %
// (2.3 %) apart in the parameter, so the golden-section search starts from an interval of 5 %; its
// 100 steps narrow that by 0.618^100 ~ 1e-21, below double precision, so the refinement ends limited
// by rounding, not by the count.
constexpr int kScanPoints = 400;
constexpr int kGoldenIterations = 100;

// Brackets in units of the sampled range R = vmax - vmin. A threshold voltage Vt lies at a gap of
// 1e-3*R .. 20*R from the samples (for R = 0.48 V: 0.48 mV .. 9.6 V below 1.28 V, i.e. Vt from
// -8.32 V to 1.27952 V). 20*R reaches far past any physical Vt, where 1/(V - Vt) is already nearly
// straight over the range; 1e-3*R keeps V - Vt > 0 with margin at the lowest sample. The exponential's
// beta spans 0.01*R .. 100*R (4.8 mV .. 48 V: at 100*R, exp(-V/beta) changes by 1 % over the range,
// nearly a straight line). The same gaps and magnitudes bound the searches on the unphysical side
// (brackets() says why there is one).
constexpr double kGapLow = 1e-3;
constexpr double kGapHigh = 20.0;
constexpr double kBetaLow = 0.01;
constexpr double kBetaHigh = 100.0;

// A voltage this close outside [vmin, vmax] is rounding, not extrapolation.
constexpr double kRangeSlackV = 1e-12;

std::string num(double x) {
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.9g", x);
  return buf;
}

const char *const kParamNames[3][3] = {{"A", "beta", "T0"}, {"c0", "c1", "Vt"}, {"a", "alpha", "Vt"}};

std::string paramsText(Form f, const std::vector<double> &p) {
  std::string s;
  for (std::size_t i = 0; i < p.size() && i < 3; ++i)
    s += std::string(i ? ", " : "") + kParamNames[static_cast<int>(f)][i] + " = " + num(p[i]);
  return s;
}

std::string samplesText(const std::vector<double> &v, const std::vector<double> &t) {
  std::string s = "samples";
  for (std::size_t i = 0; i < v.size() || i < t.size(); ++i) {
    s += i ? ", " : " ";
    s += (i < v.size() ? num(v[i]) : std::string("(none)")) + " V: " +
         (i < t.size() ? num(t[i]) : std::string("(none)")) + " s";
  }
  return s;
}

[[noreturn]] void fail(const std::string &where, Form f, const std::string &what, const std::vector<double> &v,
                       const std::vector<double> &t) {
  throw FitError(where, where + ": " + toString(f) + " fit: " + what + " (" + samplesText(v, t) + ")");
}

// The samples in rising voltage order, values divided by the largest: delays in seconds are ~1e-10,
// and scaled values near 1 keep the least-squares columns of similar size. The scale is undone on the
// fitted parameters.
struct Samples {
  std::vector<double> v, y;
  std::vector<double> t;  // the values in s, in the same order, for messages
  double scale = 1;
  double vmin = 0, vmax = 0;
};

// Checks what every fit needs and sorts; the count against the form's parameters is left to fitPoint.
Samples prepare(Form f, const std::vector<double> &v, const std::vector<double> &t, const std::string &where,
                bool require_falling) {
  if (v.size() != t.size())
    fail(where, f, std::to_string(v.size()) + " voltages but " + std::to_string(t.size()) + " values", v, t);
  for (std::size_t i = 0; i < v.size(); ++i) {
    if (!std::isfinite(v[i]) || v[i] <= 0)
      fail(where, f, "voltage " + std::to_string(i) + " (" + num(v[i]) + " V) is not a finite number > 0", v, t);
    if (!std::isfinite(t[i]) || t[i] <= 0)
      fail(where, f, "value " + std::to_string(i) + " (" + num(t[i]) + " s at " + num(v[i]) +
                         " V) is not a finite number > 0", v, t);
  }
  std::vector<std::size_t> order(v.size());
  std::iota(order.begin(), order.end(), 0);
  std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return v[a] < v[b]; });
  Samples s;
  for (std::size_t i : order) {
    s.v.push_back(v[i]);
    s.t.push_back(t[i]);
  }
  for (std::size_t i = 1; i < s.v.size(); ++i) {
    if (s.v[i] == s.v[i - 1])
      fail(where, f, "voltages not all distinct: " + num(s.v[i]) + " V appears twice (" + num(s.t[i - 1]) +
                         " s and " + num(s.t[i]) + " s)", s.v, s.t);
    if (require_falling && !(s.t[i] < s.t[i - 1]))
      fail(where, f, "the samples do not fall strictly as V rises: T(" + num(s.v[i - 1]) + " V) = " +
                         num(s.t[i - 1]) + " s, T(" + num(s.v[i]) + " V) = " + num(s.t[i]) + " s", s.v, s.t);
  }
  if (!s.v.empty()) {
    s.vmin = s.v.front();
    s.vmax = s.v.back();
    s.scale = *std::max_element(s.t.begin(), s.t.end());
    for (double x : s.t) s.y.push_back(x / s.scale);
  }
  return s;
}

// One side of the search for the nonlinear parameter p = origin + sign*exp(x), x evenly spaced in
// [ln(low), ln(high)]: p is beta (origin 0) or Vt (origin vmin, below it; or vmax, above it).
struct Bracket {
  double origin, sign, low, high;
  const char *name;
  double at(double x) const { return origin + sign * std::exp(x); }
};

// The brackets of a form. The exponential and inverse_overdrive are searched on both sides of their
// origin: a concave falling series is best fitted by beta < 0 (exponential) or Vt > vmax
// (inverse_overdrive), and searching there lets the error name the violated constraint and the
// parameters instead of reporting only an optimum on the end of the physical bracket. alpha_power is
// not defined for V < Vt, so its Vt is searched below vmin only.
std::vector<Bracket> brackets(Form f, const Samples &s) {
  const double r = s.vmax - s.vmin;
  switch (f) {
    case Form::exponential:
      return {{0, +1, kBetaLow * r, kBetaHigh * r, "beta"}, {0, -1, kBetaLow * r, kBetaHigh * r, "beta"}};
    case Form::inverse_overdrive:
      return {{s.vmin, -1, kGapLow * r, kGapHigh * r, "Vt"}, {s.vmax, +1, kGapLow * r, kGapHigh * r, "Vt"}};
    case Form::alpha_power:
      return {{s.vmin, -1, kGapLow * r, kGapHigh * r, "Vt"}};
  }
  return {};
}

constexpr double kInf = std::numeric_limits<double>::infinity();

// The least-squares matrices and the QR of one fit, sized once, so the ~1000 solves of a fit do not
// allocate.
struct Workspace {
  explicit Workspace(int n) : m(n, 2), b(n), qr(n, 2) {}
  Eigen::MatrixXd m;
  Eigen::VectorXd b;
  Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr;
};

// The two linear parameters for a fixed p, by least squares; returns the cost, +inf when the basis
// is rank-deficient or a number is not finite.
//
// Solved by Eigen's ColPivHouseholderQR on the weighted design matrix rather than by the normal
// equations: towards the far end of a bracket the p-dependent column becomes nearly constant and so
// nearly parallel to the constant column, and the normal equations would square that condition
// number; with 2 columns and a handful of rows the QR costs nothing extra. Its rank() catches an
// exactly degenerate basis.
//
// exponential and inverse_overdrive: rows weighted by 1/y_i, so the cost is sum((fit_i - y_i)/y_i)^2,
// the relative error the gate judges. The basis column is scaled to (0, 1] in magnitude:
// exp(-(V - vref)/beta) with vref the end where it is largest, and gap/(V - Vt) with gap the distance
// of Vt from the nearest sample; the scaling is undone in params().
// alpha_power: ln(T/V) = ln a - alpha*ln(V - Vt) is fitted unweighted in logs, and a log residual
// ln(fit_i/y_i) equals the relative error (fit_i - y_i)/y_i to first order, so this cost too is
// relative. ln(V - Vt) is taken as ln((V - Vt)/gap) >= 0, undone in params().
double solveLinear(Form f, const Samples &s, double p, Workspace &w, Eigen::Vector2d &c) {
  const int n = static_cast<int>(s.v.size());
  Eigen::MatrixXd &m = w.m;
  Eigen::VectorXd &b = w.b;
  for (int i = 0; i < n; ++i) {
    const double v = s.v[i], y = s.y[i];
    switch (f) {
      case Form::exponential: {
        const double vref = p > 0 ? s.vmin : s.vmax;
        m(i, 0) = std::exp(-(v - vref) / p) / y;
        m(i, 1) = 1 / y;
        b(i) = 1;
        break;
      }
      case Form::inverse_overdrive: {
        const double gap = p < s.vmin ? s.vmin - p : p - s.vmax;
        m(i, 0) = gap / (v - p) / y;
        m(i, 1) = 1 / y;
        b(i) = 1;
        break;
      }
      case Form::alpha_power: {
        const double gap = s.vmin - p;
        m(i, 0) = 1;
        m(i, 1) = -std::log((v - p) / gap);
        b(i) = std::log(y / v);
        break;
      }
    }
  }
  if (!m.allFinite() || !b.allFinite()) return kInf;
  w.qr.compute(m);
  if (w.qr.rank() < 2) return kInf;
  c = w.qr.solve(b);
  const double cost = (m * c - b).squaredNorm();
  return std::isfinite(cost) ? cost : kInf;
}

// The form's parameters in s and V from p and the linear solution in scaled units.
std::vector<double> params(Form f, const Samples &s, double p, const Eigen::Vector2d &c) {
  switch (f) {
    case Form::exponential: {
      const double vref = p > 0 ? s.vmin : s.vmax;
      return {c(0) * std::exp(vref / p) * s.scale, p, c(1) * s.scale};
    }
    case Form::inverse_overdrive: {
      const double gap = p < s.vmin ? s.vmin - p : p - s.vmax;
      return {c(1) * s.scale, c(0) * gap * s.scale, p};
    }
    case Form::alpha_power: {
      const double gap = s.vmin - p;
      return {std::exp(c(0) + c(1) * std::log(gap)) * s.scale, c(1), p};
    }
  }
  return {};
}

// The form's formula, without the range check of Fit::at.
double evaluate(Form f, const std::vector<double> &p, double v) {
  switch (f) {
    case Form::exponential:
      // A*exp(-V/beta) as exp(ln|A| - V/beta): a small beta gives a large A and a small exponential,
      // each of which alone could overflow or underflow.
      if (p[0] == 0) return p[2];
      return std::copysign(std::exp(std::log(std::fabs(p[0])) - v / p[1]), p[0]) + p[2];
    case Form::inverse_overdrive:
      return p[0] + p[1] / (v - p[2]);
    case Form::alpha_power:
      return p[0] * v * std::exp(-p[1] * std::log(v - p[2]));
  }
  return std::numeric_limits<double>::quiet_NaN();
}

struct Optimum {
  double p = 0;
  Eigen::Vector2d c = Eigen::Vector2d::Zero();
};

// Scans every bracket of the form, refuses an optimum on a bracket end, and refines the best point
// by golden-section search between its two scan neighbours.
Optimum minimise(Form f, const Samples &s, const std::string &where) {
  const std::vector<Bracket> all = brackets(f, s);
  const Bracket *best_bracket = nullptr;
  int best_k = -1;
  double best_cost = kInf, best_x = 0;
  Workspace w(static_cast<int>(s.v.size()));
  Eigen::Vector2d c;
  for (const Bracket &br : all) {
    const double x0 = std::log(br.low), x1 = std::log(br.high);
    for (int k = 0; k < kScanPoints; ++k) {
      const double x = x0 + (x1 - x0) * k / (kScanPoints - 1);
      const double cost = solveLinear(f, s, br.at(x), w, c);
      // Strictly less: of equal costs the first point scanned is kept, so the result is deterministic.
      if (cost < best_cost) {
        best_cost = cost;
        best_x = x;
        best_k = k;
        best_bracket = &br;
      }
    }
  }
  if (!best_bracket)
    fail(where, f, "no point of the scan of " + std::string(all.front().name) + " gave a usable least-squares fit",
         s.v, s.t);
  const Bracket &br = *best_bracket;
  const double x0 = std::log(br.low), x1 = std::log(br.high);
  if (best_k == 0 || best_k == kScanPoints - 1) {
    const double pa = br.at(x0), pb = br.at(x1);
    fail(where, f, "not a converged fit: the best of " + std::to_string(kScanPoints) + " scan points lies on the end " +
                       br.name + " = " + num(br.at(best_x)) + " V of the bracket " + br.name + " " +
                       num(std::min(pa, pb)) + " .. " + num(std::max(pa, pb)) + " V",
         s.v, s.t);
  }
  const double step = (x1 - x0) / (kScanPoints - 1);
  auto cost = [&](double x) {
    Eigen::Vector2d unused;
    return solveLinear(f, s, br.at(x), w, unused);
  };
  const double inv_phi = (std::sqrt(5.0) - 1) / 2;
  double a = best_x - step, b = best_x + step;
  double xc = b - inv_phi * (b - a), xd = a + inv_phi * (b - a);
  double fc = cost(xc), fd = cost(xd);
  for (int i = 0; i < kGoldenIterations; ++i) {
    if (fc < fd) {
      b = xd;
      xd = xc;
      fd = fc;
      xc = b - inv_phi * (b - a);
      fc = cost(xc);
    } else {
      a = xc;
      xc = xd;
      fc = fd;
      xd = a + inv_phi * (b - a);
      fd = cost(xd);
    }
    if (fc < best_cost) {
      best_cost = fc;
      best_x = xc;
    }
    if (fd < best_cost) {
      best_cost = fd;
      best_x = xd;
    }
  }
  Optimum o;
  o.p = br.at(best_x);
  solveLinear(f, s, o.p, w, o.c);
  return o;
}

// Checks the fitted parameters against the form's constraints and T > 0 over the range. With the
// constraints met T falls monotonically over [vmin, vmax] (the falling condition of alpha_power,
// (alpha - 1)*V + Vt > 0, is linear in V and so holds inside when it holds at both ends), hence its
// smallest value over the range is at vmax, and checking both ends checks the whole range.
// With `falling` false (a transition, whose samples need not fall) only what keeps the form defined
// and positive over the range is required: the exponential may take either sign of A and beta (it is
// monotone either way), inverse_overdrive's pole Vt must lie outside the range (below or above it),
// alpha_power needs Vt below the range and a > 0; T > 0 at both ends as before, and the caller judges
// the fit against its own samples.
void checkConstraints(const Fit &fit, const Samples &s, const std::string &where, bool falling) {
  const std::vector<double> &p = fit.params;
  auto violates = [&](const std::string &constraint) {
    fail(where, fit.form, "the fitted parameters violate " + constraint + ": " + paramsText(fit.form, p), s.v, s.t);
  };
  for (std::size_t i = 0; i < p.size(); ++i)
    if (!std::isfinite(p[i]))
      violates(std::string("finite parameters (") + kParamNames[static_cast<int>(fit.form)][i] + " is not finite)");
  const std::string below = "Vt < lowest sample voltage " + num(s.vmin) + " V";
  if (!falling) {
    if (fit.form == Form::inverse_overdrive && !(p[2] < s.vmin || p[2] > s.vmax))
      violates("Vt outside " + num(s.vmin) + " .. " + num(s.vmax) + " V (no pole inside the range)");
    if (fit.form == Form::alpha_power && !(p[2] < s.vmin)) violates(below);
    if (fit.form == Form::alpha_power && !(p[0] > 0)) violates("a > 0");
  } else switch (fit.form) {
    case Form::exponential:
      if (!(p[1] > 0)) violates("beta > 0");
      if (!(p[0] > 0)) violates("A > 0");
      break;
    case Form::inverse_overdrive:
      if (!(p[2] < s.vmin)) violates(below);
      if (!(p[1] > 0)) violates("c1 > 0");
      break;
    case Form::alpha_power:
      if (!(p[2] < s.vmin)) violates(below);
      if (!(p[0] > 0)) violates("a > 0");
      if (!(p[1] > 0)) violates("alpha > 0");
      for (double v : {s.vmin, s.vmax})
        if (!(p[1] * v > v - p[2]))
          violates("alpha*V > V - Vt at V = " + num(v) + " V (T falls as V rises)");
      break;
  }
  for (double v : {s.vmin, s.vmax}) {
    const double t = evaluate(fit.form, p, v);
    if (!(t > 0)) violates("T > 0 over " + num(s.vmin) + " .. " + num(s.vmax) + " V (T(" + num(v) + " V) = " + num(t) + " s)");
  }
}

}  // namespace

std::string toString(Form f) {
  switch (f) {
    case Form::exponential:
      return "exponential";
    case Form::inverse_overdrive:
      return "inverse_overdrive";
    case Form::alpha_power:
      return "alpha_power";
  }
  return "?";
}

Form formFromString(const std::string &name) {
  for (Form f : {Form::exponential, Form::inverse_overdrive, Form::alpha_power})
    if (toString(f) == name) return f;
  throw Error("unknown VDD fit form '" + name + "' (known: exponential, inverse_overdrive, alpha_power)");
}

int parameterCount(Form) { return 3; }

double Fit::at(double v, const std::string &where) const {
  auto refuse = [&](const std::string &what) {
    throw FitError(where, where + ": " + toString(form) + " fit: " + what);
  };
  if (static_cast<int>(params.size()) != parameterCount(form))
    refuse("has " + std::to_string(params.size()) + " parameters, the form needs " +
           std::to_string(parameterCount(form)));
  if (!std::isfinite(v) || v < vmin - kRangeSlackV || v > vmax + kRangeSlackV)
    refuse("no extrapolation: " + num(v) + " V lies outside the fitted range " + num(vmin) + "-" + num(vmax) + " V");
  const double t = evaluate(form, params, v);
  if (!std::isfinite(t)) refuse("the value at " + num(v) + " V is not finite (" + paramsText(form, params) + ")");
  return t;
}

// The exponential form is the one used for the propagation delay against V_DD in "A Comparative
// Analysis of Gate Leakage and Performance of High-K Nanoscale CMOS Logic Gates", Section 6 (Logic
// Level Analytical Modeling), Table 1: T_pd = A*exp(-x/beta) + T_pd0, which that section reports as
// an exponential decrease of delay with rising supply. inverse_overdrive is the delay of a current
// that grows linearly with the overdrive V - Vt; alpha_power is the delay of the alpha-power law of
// Sakurai and Newton, C*V/I_D with I_D proportional to (V - Vt)^alpha.
Fit fitPoint(Form f, const std::vector<double> &v, const std::vector<double> &t, const std::string &where,
             bool require_falling) {
  if (v.size() == t.size() && static_cast<int>(v.size()) < parameterCount(f))
    fail(where, f, "needs at least " + std::to_string(parameterCount(f)) + " samples, has " +
                       std::to_string(v.size()), v, t);
  const Samples s = prepare(f, v, t, where, require_falling);
  const Optimum o = minimise(f, s, where);
  Fit fit;
  fit.form = f;
  fit.params = params(f, s, o.p, o.c);
  fit.vmin = s.vmin;
  fit.vmax = s.vmax;
  fit.samples = static_cast<int>(s.v.size());
  checkConstraints(fit, s, where, require_falling);
  for (std::size_t i = 0; i < s.v.size(); ++i)
    fit.worst_rel = std::max(fit.worst_rel, std::fabs(evaluate(f, fit.params, s.v[i]) - s.t[i]) / s.t[i]);
  return fit;
}

std::vector<HoldOut> leaveOneOut(Form f, const std::vector<double> &v, const std::vector<double> &t,
                                 const std::string &where, bool require_falling) {
  const Samples s = prepare(f, v, t, where, require_falling);
  // Voltages are distinct and sorted, so a sample lies strictly inside the range of the others
  // exactly when it is neither the first nor the last.
  if (s.v.size() < 3)
    fail(where, f, "no sample lies strictly inside the range of the others (" + std::to_string(s.v.size()) +
                       " samples)", s.v, s.t);
  std::vector<HoldOut> out;
  for (std::size_t k = 1; k + 1 < s.v.size(); ++k) {
    std::vector<double> v_rest, t_rest;
    for (std::size_t i = 0; i < s.v.size(); ++i)
      if (i != k) {
        v_rest.push_back(s.v[i]);
        t_rest.push_back(s.t[i]);
      }
    // The message names the left-out voltage; where() stays the caller's location.
    const std::string w = where + ", leaving out the sample at " + num(s.v[k]) + " V";
    try {
      const Fit fit = fitPoint(f, v_rest, t_rest, w, require_falling);
      out.push_back({s.v[k], s.t[k], fit.at(s.v[k], w)});
    } catch (const FitError &e) {
      throw FitError(where, e.what());
    }
  }
  return out;
}

bool withinLimit(double predicted, double reference, double rel, double abs) {
  if (!std::isfinite(predicted) || !std::isfinite(reference) || !std::isfinite(rel) || !std::isfinite(abs))
    return false;
  return std::fabs(predicted - reference) <= std::max(rel * std::fabs(reference), abs);
}

}  // namespace wulk::fit
