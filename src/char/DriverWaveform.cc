#include "char/DriverWaveform.h"

#include <cstdio>

#include "util/Error.h"

namespace wulk::characterisation {

std::vector<std::pair<double, double>> DriverWaveform::ramp(double transition_s) const {
  std::size_t n1 = transitions_s.size(), n2 = voltages.size();
  if (n1 < 2 || n2 < 2 || times_s.size() != n1 * n2)
    throw Error("normalized_driver_waveform: need at least 2 x 2 entries and index_1 x index_2 values (have " +
                std::to_string(n1) + " x " + std::to_string(n2) + ", " + std::to_string(times_s.size()) + " values)");
  if (!(transition_s > 0.0)) throw Error("driver waveform asked for a non-positive transition");
  for (std::size_t i = 1; i < n1; ++i)
    if (!(transitions_s[i] > transitions_s[i - 1]))
      throw Error("normalized_driver_waveform: index_1 does not increase");
  std::size_t lo = 0;
  while (lo + 2 < n1 && transition_s > transitions_s[lo + 1]) ++lo;
  double w = (transition_s - transitions_s[lo]) / (transitions_s[lo + 1] - transitions_s[lo]);
  std::vector<std::pair<double, double>> pts;
  for (std::size_t k = 0; k < n2; ++k) {
    double a = times_s[lo * n2 + k], b = times_s[(lo + 1) * n2 + k];
    pts.push_back({a + w * (b - a), voltages[k]});
  }
  double t0 = pts.front().first;
  for (auto &p : pts) p.first -= t0;
  for (std::size_t k = 1; k < pts.size(); ++k)
    if (!(pts[k].first > pts[k - 1].first) || !(pts[k].second > pts[k - 1].second)) {
      char b[120];
      std::snprintf(b, sizeof b, "driver waveform at transition %.6g s: times or voltages do not increase", transition_s);
      throw Error(b);
    }
  return pts;
}

double DriverWaveform::duration(double transition_s) const { return ramp(transition_s).back().first; }

}  // namespace wulk::characterisation
