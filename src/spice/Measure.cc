#include "spice/Measure.h"

#include <cmath>
#include <cstdio>

#include "util/Error.h"

namespace wulk::spice {

const char *toString(Edge e) { return e == Edge::rise ? "rise" : "fall"; }

namespace {

std::string num(double x) {
  char b[40];
  std::snprintf(b, sizeof b, "%.6g", x);
  return b;
}

void checkSizes(const std::vector<double> &t, const std::vector<double> &v) {
  if (t.size() != v.size()) throw Error("waveform of " + std::to_string(v.size()) + " values on " +
                                        std::to_string(t.size()) + " time points");
}

}  // namespace

std::vector<Crossing> crossings(const std::vector<double> &t, const std::vector<double> &v, double level,
                                double t_from, double t_to) {
  checkSizes(t, v);
  std::vector<Crossing> out;
  int last_side = 0;
  std::size_t last_idx = 0;
  for (std::size_t i = 0; i < v.size(); ++i) {
    int side = v[i] > level ? 1 : (v[i] < level ? -1 : 0);
    if (side == 0) continue;
    if (last_side != 0 && side != last_side) {
      double tc;
      if (last_idx + 1 == i) {
        tc = t[last_idx] + (level - v[last_idx]) / (v[i] - v[last_idx]) * (t[i] - t[last_idx]);
      } else {
        tc = t[last_idx + 1];   // samples exactly on the level: the first of them
      }
      if (tc >= t_from && tc <= t_to) out.push_back({tc, side > 0 ? Edge::rise : Edge::fall});
    }
    last_side = side;
    last_idx = i;
  }
  return out;
}

std::vector<Crossing> detectEdges(const std::vector<double> &t, const std::vector<double> &v, double low,
                                  double high) {
  checkSizes(t, v);
  double swing = high - low, mid = 0.5 * (low + high);
  double near_low = low + 0.1 * swing, near_high = high - 0.1 * swing;
  std::vector<Crossing> out;
  enum { unknown, at_low, at_high } state = unknown;
  std::optional<double> candidate;
  for (std::size_t i = 0; i < v.size(); ++i) {
    if (i > 0) {
      bool up = v[i - 1] < mid && v[i] >= mid, down = v[i - 1] > mid && v[i] <= mid;
      if (up || down) {
        double tc = t[i - 1] + (mid - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1]);
        if ((up && state == at_low) || (down && state == at_high)) candidate = tc;
      }
    }
    if (v[i] <= near_low) {
      if (state == at_high && candidate) out.push_back({*candidate, Edge::fall});
      state = at_low;
      candidate.reset();
    } else if (v[i] >= near_high) {
      if (state == at_low && candidate) out.push_back({*candidate, Edge::rise});
      state = at_high;
      candidate.reset();
    }
  }
  return out;
}

double settlingCrossing(const std::vector<double> &t, const std::vector<double> &v, double level, Edge edge,
                        double t_from, double t_to, const std::string &what) {
  auto cs = crossings(t, v, level, t_from, t_to);
  if (cs.empty())
    throw Error(what + ": no crossing of " + num(level) + " V between " + num(t_from) + " s and " + num(t_to) + " s");
  if (cs.back().edge != edge)
    throw Error(what + ": last crossing of " + num(level) + " V (at " + num(cs.back().time) + " s) is a " +
                toString(cs.back().edge) + ", expected a " + toString(edge));
  return cs.back().time;
}

double valueAt(const std::vector<double> &t, const std::vector<double> &v, double x) {
  checkSizes(t, v);
  if (t.empty()) throw Error("value of an empty waveform");
  if (x <= t.front()) return v.front();
  if (x >= t.back()) return v.back();
  std::size_t lo = 0, hi = t.size() - 1;
  while (hi - lo > 1) {
    std::size_t m = (lo + hi) / 2;
    (t[m] <= x ? lo : hi) = m;
  }
  if (t[hi] == t[lo]) return v[hi];
  return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo]);
}

double integrate(const std::vector<double> &t, const std::vector<double> &v, double t_from, double t_to) {
  checkSizes(t, v);
  if (t_to <= t_from) return 0.0;
  double sum = 0.0, prev_t = t_from, prev_v = valueAt(t, v, t_from);
  for (std::size_t i = 0; i < t.size(); ++i) {
    if (t[i] <= t_from) continue;
    if (t[i] >= t_to) break;
    sum += 0.5 * (v[i] + prev_v) * (t[i] - prev_t);
    prev_t = t[i];
    prev_v = v[i];
  }
  sum += 0.5 * (valueAt(t, v, t_to) + prev_v) * (t_to - prev_t);
  return sum;
}

EdgeMeasurement measureEdge(const std::vector<double> &t, const std::vector<double> &vin,
                            const std::vector<double> &vout, Edge input_edge, double t_from, double t_to,
                            double low, double high, const Thresholds &th,
                            std::optional<Edge> expect_output, const std::string &what) {
  checkSizes(t, vin);
  checkSizes(t, vout);
  double swing = high - low;
  EdgeMeasurement m;
  m.input_edge = input_edge;
  double in_level = low + swing * (input_edge == Edge::rise ? th.input_rise : th.input_fall);
  bool found = false;
  for (const auto &c : crossings(t, vin, in_level, t_from, t_to))
    if (c.edge == input_edge) {
      m.input_time = c.time;
      found = true;
      break;
    }
  if (!found)
    throw Error(what + ": input has no " + std::string(toString(input_edge)) + " crossing of " + num(in_level) +
                " V between " + num(t_from) + " s and " + num(t_to) + " s");
  double mid = 0.5 * (low + high);
  double v0 = valueAt(t, vout, t_from), v1 = valueAt(t, vout, t_to);
  if (v0 < mid && v1 > mid) {
    m.output_edge = Edge::rise;
  } else if (v0 > mid && v1 < mid) {
    m.output_edge = Edge::fall;
  } else {
    throw NotSettledError(what + ": output does not switch (" + num(v0) + " V at " + num(t_from) + " s, " + num(v1) +
                " V at " + num(t_to) + " s)");
  }
  if (expect_output && *expect_output != m.output_edge)
    throw Error(what + ": wrong edge: expected output " + toString(*expect_output) + ", measured " +
                toString(m.output_edge));
  double rail = m.output_edge == Edge::rise ? high : low;
  if (std::fabs(v1 - rail) > 0.02 * swing)
    throw NotSettledError(what + ": output did not settle: " + num(v1) + " V at " + num(t_to) + " s, rail " + num(rail) + " V");
  bool rise = m.output_edge == Edge::rise;
  double out_level = low + swing * (rise ? th.output_rise : th.output_fall);
  m.output_time = settlingCrossing(t, vout, out_level, m.output_edge, t_from, t_to, what + " (output threshold)");
  m.delay = m.output_time - m.input_time;
  double lower = low + swing * (rise ? th.slew_lower_rise : th.slew_lower_fall);
  double upper = low + swing * (rise ? th.slew_upper_rise : th.slew_upper_fall);
  double first_level = rise ? lower : upper, second_level = rise ? upper : lower;
  double t2 = settlingCrossing(t, vout, second_level, m.output_edge, t_from, t_to, what + " (slew threshold)");
  double t1 = settlingCrossing(t, vout, first_level, m.output_edge, t_from, t2, what + " (slew threshold)");
  if (th.slew_derate <= 0.0) throw Error(what + ": slew_derate_from_library " + num(th.slew_derate) + " is not positive");
  m.transition = (t2 - t1) / th.slew_derate;
  return m;
}

}  // namespace wulk::spice
