#include "check/ErrorStats.h"

#include <algorithm>
#include <cmath>

#include "check/Format.h"
#include "util/Error.h"

namespace wulk::check {

namespace {

// First index of the greatest |v[i]|: a strict comparison keeps the first of equal magnitudes.
std::size_t indexOfGreatestMagnitude(const std::vector<double> &v) {
  std::size_t best = 0;
  for (std::size_t i = 1; i < v.size(); ++i)
    if (std::fabs(v[i]) > std::fabs(v[best])) best = i;
  return best;
}

std::vector<double> magnitudes(const std::vector<double> &v) {
  std::vector<double> m(v.size());
  std::transform(v.begin(), v.end(), m.begin(), [](double x) { return std::fabs(x); });
  return m;
}

}  // namespace

double ErrorStats::median(std::vector<double> v) {
  if (v.empty()) throw Error("median of an empty list");
  std::sort(v.begin(), v.end());
  std::size_t n = v.size();
  if (n % 2 == 1) return v[n / 2];
  return 0.5 * (v[n / 2 - 1] + v[n / 2]);
}

ErrorStats ErrorStats::compute(const std::vector<double> &ours, const std::vector<double> &reference,
                               const Options &opt) {
  const std::string &w = opt.what;
  if (ours.empty() && reference.empty()) throw Error(w + ": no entries to compare");
  if (ours.size() != reference.size())
    throw Error(w + ": " + std::to_string(ours.size()) + " values of ours but " +
                std::to_string(reference.size()) + " reference values");
  if (!std::isfinite(opt.abs_scale) || opt.abs_scale <= 0.0)
    throw Error(w + ": the absolute-error scale must be a positive finite number");
  ErrorStats s;
  s.what_ = w;
  s.abs_unit_ = opt.abs_unit;
  for (std::size_t i = 0; i < ours.size(); ++i) {
    if (!std::isfinite(ours[i]))
      throw Error(w + ", entry " + std::to_string(i) + ": our value is not a finite number");
    if (!std::isfinite(reference[i]))
      throw Error(w + ", entry " + std::to_string(i) + ": the reference value is not a finite number");
    if (opt.relative && reference[i] <= 0.0)
      throw Error(w + ", entry " + std::to_string(i) + ": reference value " +
                  general(reference[i]) + " is not positive, a relative error needs a positive reference");
    double d = ours[i] - reference[i];
    s.abs_.push_back(d * opt.abs_scale);
    if (opt.relative) s.rel_pct_.push_back(100.0 * d / reference[i]);
  }
  s.median_abs_abs_ = median(magnitudes(s.abs_));
  s.worst_abs_index_ = indexOfGreatestMagnitude(s.abs_);
  if (opt.relative) {
    s.median_abs_rel_pct_ = median(magnitudes(s.rel_pct_));
    s.worst_rel_index_ = indexOfGreatestMagnitude(s.rel_pct_);
  }
  return s;
}

void ErrorStats::requireRelative(const char *what) const {
  if (!hasRelative())
    throw Error(what_ + ": " + what + " asked for, but relative errors were not computed");
}

double ErrorStats::medianAbsRelPct() const {
  requireRelative("median relative error");
  return median_abs_rel_pct_;
}

std::size_t ErrorStats::worstRelIndex() const {
  requireRelative("worst relative error");
  return worst_rel_index_;
}

double ErrorStats::worstRelPct() const {
  requireRelative("worst relative error");
  return rel_pct_[worst_rel_index_];
}

}  // namespace wulk::check
