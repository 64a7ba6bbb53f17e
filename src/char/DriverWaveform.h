#pragma once
/// @file DriverWaveform.h
/// @brief Liberty's normalized_driver_waveform in SI units: for each input_net_transition, the time
/// at which the input reaches each normalized voltage.

#include <string>
#include <utility>
#include <vector>

namespace wulk::characterisation {

/// @brief A normalized_driver_waveform table (index_1 transitions in s, index_2 normalized voltages
/// 0..1, values times in s, row-major).
struct DriverWaveform {
  std::vector<double> transitions_s;
  std::vector<double> voltages;
  std::vector<double> times_s;

  /// @brief The (time, normalized voltage) points of the ramp for `transition_s`, times starting at
  /// 0, by linear interpolation between the two neighbouring index_1 rows (linear extrapolation
  /// outside). Throws wulk::Error on a malformed table, a non-positive transition or times that do
  /// not increase.
  std::vector<std::pair<double, double>> ramp(double transition_s) const;
  /// @brief Duration of the whole ramp (last time minus first time) for `transition_s`.
  double duration(double transition_s) const;
};

}  // namespace wulk::characterisation
