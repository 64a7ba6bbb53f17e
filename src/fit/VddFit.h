#pragma once
/// @file VddFit.h
/// @brief Fits of a delay or transition T(V) against the supply voltage V at one NLDM grid point,
/// and the value of such a fit between the sampled voltages (never outside them).

#include <string>
#include <vector>

#include "util/Error.h"

namespace wulk::fit {

/// @brief The three-parameter forms of T(V); params of a Fit are in the order listed.
enum class Form {
  /// T = A*exp(-V/beta) + T0; params {A [s], beta [V], T0 [s]}; needs A > 0, beta > 0.
  exponential,
  /// T = c0 + c1/(V - Vt); params {c0 [s], c1 [s*V], Vt [V]}; needs c1 > 0, Vt < lowest sample V.
  inverse_overdrive,
  /// T = a*V/(V - Vt)^alpha; params {a, alpha, Vt [V]}; needs a > 0, alpha > 0, Vt < lowest sample V
  /// and alpha*V > V - Vt over the range (T falls as V rises).
  alpha_power,
};

/// @brief The form's name as written in the specification: "exponential", "inverse_overdrive",
/// "alpha_power".
std::string toString(Form f);
/// @brief The form of a name written by toString; throws wulk::Error naming the unknown name.
Form formFromString(const std::string &name);
/// @brief The number of fitted parameters of the form (3 for each).
int parameterCount(Form f);

/// @brief A fit that could not be made or used; the message names `where`, the voltages and values.
class FitError : public wulk::Error {
 public:
  /// @brief `where` is the caller's location (e.g. "cell(X)/pin(Y)/timing(A)/cell_rise[2][3]");
  /// `what` is the whole message, which already contains it.
  FitError(const std::string &where, const std::string &what) : wulk::Error(what), where_(where) {}
  /// @brief The caller's location named in the message.
  const std::string &where() const { return where_; }

 private:
  std::string where_;
};

/// @brief A fitted T(V) over the voltage range of its samples.
struct Fit {
  Form form = Form::exponential;
  std::vector<double> params;  ///< in the order given at Form
  double vmin = 0, vmax = 0;   ///< the lowest and highest sample voltage [V]
  int samples = 0;             ///< the number of samples fitted
  double worst_rel = 0;        ///< the largest |fit - sample| / sample over the fitted samples
  /// @brief The fitted T at `v`; throws FitError naming [vmin, vmax] and `where` when v lies outside
  /// that range by more than 1e-12 V (no extrapolation), or when the value is not finite.
  double at(double v, const std::string &where) const;
};

/// @brief Fits the samples (v[i] in V, t[i] in s, in any order) with the form and checks the fitted
/// parameters against the form's constraints and T > 0 over [vmin, vmax].
///
/// The residual minimised is relative, (fit - sample) / sample, as the judging rule is relative
/// (withinLimit). Throws FitError naming `where`, the voltages and the values on: lists of unequal
/// length, fewer samples than parameters ("needs at least 3 samples, has 2"), a voltage or value that
/// is not finite or not > 0, voltages not all distinct, samples not strictly falling as V rises (the
/// two voltages and values are named), a scan optimum on the end of its bracket (not a converged
/// fit), and a constraint the fitted parameters violate (the constraint and the values are named).
/// `require_falling` false drops the check that the samples fall strictly (for a transition, which
/// may level off or turn up slightly as V rises while the delay falls); the fitted parameters must
/// still meet the form's constraints, so the fit itself falls.
Fit fitPoint(Form f, const std::vector<double> &v, const std::vector<double> &t, const std::string &where,
             bool require_falling = true);

/// @brief One sample left out of a fit and the fit's value at its voltage.
struct HoldOut {
  double v = 0;          ///< the voltage left out [V]
  double sample = 0;     ///< the sample at v
  double predicted = 0;  ///< the fit of the other samples at v
  /// @brief predicted - sample.
  double absError() const { return predicted - sample; }
  /// @brief (predicted - sample) / sample.
  double relError() const { return (predicted - sample) / sample; }
};

/// @brief Leave-one-voltage-out: for each sample whose voltage lies strictly inside the range of the
/// others (an end sample would need extrapolation, which Wulk refuses), fits the other samples with
/// fitPoint and evaluates that fit at the left-out voltage. Returns one entry per interior sample, in
/// rising voltage order. The whole set is checked as fitPoint checks its input (not fitted). Throws
/// FitError naming `where` when that check fails, when no sample is interior, and when a fit of the
/// other samples fails (the message then also names the left-out voltage; where() is `where`).
std::vector<HoldOut> leaveOneOut(Form f, const std::vector<double> &v, const std::vector<double> &t,
                                 const std::string &where, bool require_falling = true);

/// @brief The judging rule used everywhere: |predicted - reference| <= max(rel*|reference|, abs).
/// `rel` is a fraction (0.05 for 5 %), `abs` is in the values' unit. False for a non-finite input.
bool withinLimit(double predicted, double reference, double rel, double abs);

}  // namespace wulk::fit
