#include "check/ErrorHistogram.h"

#include <cmath>

#include "check/Format.h"
#include "util/Error.h"

namespace wulk::check {

ErrorHistogram::ErrorHistogram(std::vector<double> positive_edges, std::string unit)
    : edges_(std::move(positive_edges)), unit_(std::move(unit)) {
  if (edges_.empty()) throw Error("error histogram: no bin edges");
  for (std::size_t i = 0; i < edges_.size(); ++i) {
    if (!std::isfinite(edges_[i]) || edges_[i] <= 0.0)
      throw Error("error histogram: bin edge " + std::to_string(i) + " is not a positive finite number");
    if (i > 0 && edges_[i] <= edges_[i - 1])
      throw Error("error histogram: bin edges are not strictly increasing at edge " + std::to_string(i));
  }
  counts_.assign(2 * edges_.size() + 2, 0);
}

void ErrorHistogram::add(double x) {
  if (std::isnan(x)) throw Error("error histogram: a value is not a number");
  const std::size_t k = edges_.size();
  // j = index of the first edge with |x| <= edge, k when |x| is beyond every edge.
  std::size_t j = 0;
  while (j < k && std::fabs(x) > edges_[j]) ++j;
  if (x < 0.0)
    ++counts_[k - j];
  else
    ++counts_[k + 1 + j];
}

std::string ErrorHistogram::label(std::size_t bin) const {
  const std::size_t k = edges_.size();
  if (bin == 0) return "< -" + general(edges_[k - 1]);
  if (bin == 2 * k + 1) return "> " + general(edges_[k - 1]);
  if (bin <= k) {
    std::size_t j = k - bin;  // magnitude bin: edges_[j-1] < |x| <= edges_[j]
    std::string upper = j == 0 ? "0" : "-" + general(edges_[j - 1]);
    return "[-" + general(edges_[j]) + ", " + upper + ")";
  }
  std::size_t j = bin - k - 1;
  std::string lower = j == 0 ? "[0" : "(" + general(edges_[j - 1]);
  return lower + ", " + general(edges_[j]) + "]";
}

std::vector<std::string> ErrorHistogram::lines() const {
  std::vector<std::string> out;
  std::size_t width = 0;
  for (std::size_t b = 0; b < counts_.size(); ++b) width = std::max(width, label(b).size());
  for (std::size_t b = 0; b < counts_.size(); ++b) {
    std::string l = label(b);
    l.resize(width, ' ');
    out.push_back("  " + l + " " + unit_ + " | " + std::string(counts_[b], '#') + " " + std::to_string(counts_[b]));
  }
  return out;
}

}  // namespace wulk::check
