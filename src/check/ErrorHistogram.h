#pragma once
/// @file ErrorHistogram.h
/// @brief A text histogram of signed errors over fixed bins, symmetric about zero.

#include <cstddef>
#include <string>
#include <vector>

namespace wulk::check {

/// @brief Counts signed errors in fixed bins. Positive edges p1 < p2 < ... < pk give the bins
/// (-inf, -pk), [-pk, -p(k-1)), ..., [-p1, 0), [0, p1], (p1, p2], ..., (pk, +inf): a value exactly on
/// an edge falls in the bin nearer zero, so the bins within a bound p are exactly those with |x| <= p.
class ErrorHistogram {
 public:
  /// @brief Throws wulk::Error unless the edges are finite, positive and strictly increasing.
  ErrorHistogram(std::vector<double> positive_edges, std::string unit);

  /// @brief Counts one value; throws wulk::Error on NaN (an infinite value goes to an outer bin).
  void add(double x);
  /// @brief Counts per bin, from the most negative bin to the most positive (2k + 2 bins).
  const std::vector<std::size_t> &counts() const { return counts_; }
  /// @brief The bin label, e.g. "[-1, -0.5)" or "> 2".
  std::string label(std::size_t bin) const;
  /// @brief One line per bin: label, unit, a bar of '#' (one per value) and the count.
  std::vector<std::string> lines() const;

 private:
  std::vector<double> edges_;
  std::string unit_;
  std::vector<std::size_t> counts_;
};

}  // namespace wulk::check
