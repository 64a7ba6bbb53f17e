#include "char/BreakpointRefiner.h"

#include <algorithm>
#include <cmath>

#include "util/Error.h"

namespace wulk::characterisation {

namespace {

void checkAxis(const std::vector<double> &x, const char *name) {
  if (x.empty()) throw Error(std::string("breakpoint refinement: ") + name + " is empty");
  for (std::size_t i = 0; i < x.size(); ++i) {
    if (!std::isfinite(x[i])) throw Error(std::string("breakpoint refinement: ") + name + " holds a value that is not finite");
    if (i && !(x[i] > x[i - 1]))
      throw Error(std::string("breakpoint refinement: ") + name + " does not increase at entry " + std::to_string(i) +
                  " (" + deckNumber(x[i - 1]) + ", " + deckNumber(x[i]) + ")");
  }
}

// Value of table t at (i1, i2).
double &at(BreakpointRefiner::Grid &g, std::size_t t, std::size_t i1, std::size_t i2) {
  return g.tables[t][i1 * g.index_2.size() + i2];
}

// One candidate interval's outcome in a round.
struct Outcome {
  std::size_t cand = 0;
  AddedBreakpoint bp;
};

}  // namespace

double BreakpointRefiner::missRatio(double interpolated, double run, const Limits &limits) {
  const double threshold = std::max(limits.miss_rel * std::fabs(run), limits.miss_abs);
  return std::fabs(interpolated - run) / threshold;
}

BreakpointRefiner::Result BreakpointRefiner::refine(const Grid &start, const Limits &limits, const Runner &run) {
  if (!(std::isfinite(limits.miss_rel) && limits.miss_rel > 0.0) || !(std::isfinite(limits.miss_abs) && limits.miss_abs > 0.0))
    throw Error("breakpoint refinement: the miss threshold's terms must be finite and positive (relative " +
                deckNumber(limits.miss_rel) + ", absolute " + deckNumber(limits.miss_abs) + ")");
  if (limits.max_added_per_axis < 0) throw Error("breakpoint refinement: a negative count of breakpoints to add");
  checkAxis(start.index_1, "index_1");
  checkAxis(start.index_2, "index_2");
  if (start.names.size() != start.tables.size() || start.tables.empty())
    throw Error("breakpoint refinement: " + std::to_string(start.names.size()) + " table names for " +
                std::to_string(start.tables.size()) + " tables");
  for (std::size_t t = 0; t < start.tables.size(); ++t)
    if (start.tables[t].size() != start.index_1.size() * start.index_2.size())
      throw Error("breakpoint refinement: " + start.names[t] + " has " + std::to_string(start.tables[t].size()) +
                  " values for a " + std::to_string(start.index_1.size()) + "x" + std::to_string(start.index_2.size()) +
                  " grid");

  Result res;
  res.grid = start;
  Grid &g = res.grid;
  const std::size_t nt = g.tables.size();
  for (int axis : {1, 2}) {
    std::vector<double> &ax = axis == 1 ? g.index_1 : g.index_2;
    std::vector<std::pair<double, double>> cand;
    for (std::size_t i = 0; i + 1 < ax.size(); ++i) cand.emplace_back(ax[i], ax[i + 1]);
    int added = 0;
    for (int round = 1; !cand.empty() && added < limits.max_added_per_axis; ++round) {
      const std::vector<double> other = axis == 1 ? g.index_2 : g.index_1;
      std::vector<SweepPoint> pts;
      for (const auto &[lo, hi] : cand)
        for (double o : other) {
          const double mid = 0.5 * (lo + hi);
          pts.push_back(axis == 1 ? SweepPoint{mid, o} : SweepPoint{o, mid});
        }
      const auto vals = run(pts, axis, round);
      res.points_run += static_cast<long>(pts.size());
      ++res.rounds;
      const std::string what = "breakpoint refinement, axis " + std::to_string(axis) + " round " + std::to_string(round);
      if (vals.size() != pts.size())
        throw Error(what + ": " + std::to_string(vals.size()) + " answers for " + std::to_string(pts.size()) + " points");
      for (std::size_t k = 0; k < vals.size(); ++k) {
        if (vals[k].size() != nt)
          throw Error(what + ", point " + std::to_string(k) + ": " + std::to_string(vals[k].size()) + " values for " +
                      std::to_string(nt) + " tables");
        for (double v : vals[k])
          if (!std::isfinite(v)) throw Error(what + ", point " + std::to_string(k) + ": a value that is not finite");
      }

      std::vector<Outcome> misses;
      for (std::size_t c = 0; c < cand.size(); ++c) {
        const auto [lo, hi] = cand[c];
        const std::size_t ilo = static_cast<std::size_t>(std::find(ax.begin(), ax.end(), lo) - ax.begin());
        const std::size_t ihi = ilo + 1;
        if (ihi >= ax.size() || ax[ihi] != hi) throw Error(what + ": candidate interval is not an interval of the grid");
        const double mid = 0.5 * (lo + hi);
        if (!(lo < mid && mid < hi)) continue;  // no number lies between: the interval cannot be split
        const double f = (mid - lo) / (hi - lo);
        Outcome out;
        out.cand = c;
        out.bp.axis = axis;
        out.bp.value = mid;
        out.bp.lower = lo;
        out.bp.upper = hi;
        out.bp.round = round;
        for (std::size_t t = 0; t < nt; ++t) {
          bool table_missed = false;
          for (std::size_t o = 0; o < other.size(); ++o) {
            const double vlo = axis == 1 ? at(g, t, ilo, o) : at(g, t, o, ilo);
            const double vhi = axis == 1 ? at(g, t, ihi, o) : at(g, t, o, ihi);
            const double interp = (1.0 - f) * vlo + f * vhi;
            const double r = vals[c * other.size() + o][t];
            const double ratio = missRatio(interp, r, limits);
            if (ratio > 1.0) table_missed = true;
            if (ratio > out.bp.worst_miss_ratio) {
              out.bp.worst_miss_ratio = ratio;
              out.bp.worst_table = g.names[t];
              out.bp.worst_other = other[o];
              out.bp.worst_interpolated = interp;
              out.bp.worst_run = r;
            }
          }
          if (table_missed) out.bp.tables.push_back(g.names[t]);
        }
        if (!out.bp.tables.empty()) misses.push_back(out);
      }
      // The greatest misses first, then by place, when the count allows fewer than missed.
      std::stable_sort(misses.begin(), misses.end(), [](const Outcome &a, const Outcome &b) {
        return a.bp.worst_miss_ratio > b.bp.worst_miss_ratio;
      });
      const std::size_t take = std::min<std::size_t>(misses.size(), static_cast<std::size_t>(limits.max_added_per_axis - added));
      res.misses_not_added += static_cast<int>(misses.size() - take);
      misses.resize(take);
      std::sort(misses.begin(), misses.end(), [](const Outcome &a, const Outcome &b) { return a.bp.value < b.bp.value; });
      std::vector<std::pair<double, double>> next;
      // Insert from the highest breakpoint down so that the positions of the lower ones hold.
      for (auto it = misses.rbegin(); it != misses.rend(); ++it) {
        const Outcome &m = *it;
        const std::size_t pos = static_cast<std::size_t>(std::find(ax.begin(), ax.end(), m.bp.upper) - ax.begin());
        const std::size_t n1 = g.index_1.size(), n2 = g.index_2.size();
        for (std::size_t t = 0; t < nt; ++t) {
          std::vector<double> v;
          if (axis == 1) {
            v.reserve((n1 + 1) * n2);
            for (std::size_t i = 0; i <= n1; ++i)
              for (std::size_t j = 0; j < n2; ++j)
                v.push_back(i < pos ? g.tables[t][i * n2 + j]
                                    : i == pos ? vals[m.cand * other.size() + j][t] : g.tables[t][(i - 1) * n2 + j]);
          } else {
            v.reserve(n1 * (n2 + 1));
            for (std::size_t i = 0; i < n1; ++i)
              for (std::size_t j = 0; j <= n2; ++j)
                v.push_back(j < pos ? g.tables[t][i * n2 + j]
                                    : j == pos ? vals[m.cand * other.size() + i][t] : g.tables[t][i * n2 + j - 1]);
          }
          g.tables[t] = std::move(v);
        }
        ax.insert(ax.begin() + static_cast<std::ptrdiff_t>(pos), m.bp.value);
      }
      for (const auto &m : misses) {
        res.added.push_back(m.bp);
        next.emplace_back(m.bp.lower, m.bp.value);
        next.emplace_back(m.bp.value, m.bp.upper);
      }
      added += static_cast<int>(take);
      cand = next;
    }
    if (!cand.empty()) res.count_reached.push_back(axis);
  }
  return res;
}

}  // namespace wulk::characterisation
