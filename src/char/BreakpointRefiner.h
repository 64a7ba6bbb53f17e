#pragma once
/// @file BreakpointRefiner.h
/// @brief Adds breakpoints to the grid of a set of two-axis tables where linear interpolation between
/// neighbouring breakpoints misses a direct run at the interval's midpoint, in rounds that are
/// counted, never timed.

#include <functional>
#include <string>
#include <vector>

#include "char/ArcSweep.h"

namespace wulk::characterisation {

/// @brief One breakpoint the refinement added, and the miss that made it.
struct AddedBreakpoint {
  int axis = 1;                        ///< 1: index_1 (input_net_transition), 2: index_2 (load)
  double value = 0.0;                  ///< the breakpoint: the midpoint of lower and upper
  double lower = 0.0, upper = 0.0;     ///< the interval it splits
  int round = 1;                       ///< refinement round of its axis, from 1
  std::vector<std::string> tables;     ///< the tables whose interpolation missed there, in the grid's order
  double worst_miss_ratio = 0.0;       ///< greatest |interpolated - run| / threshold over tables and the other axis
  std::string worst_table;             ///< where that greatest miss was: table,
  double worst_other = 0.0;            ///< the other axis' breakpoint,
  double worst_interpolated = 0.0;     ///< the value interpolated from lower and upper,
  double worst_run = 0.0;              ///< and the run's value
};

/// @brief Refines the grid of tables that share it (one arc's cell_rise, cell_fall,
/// rise_transition, fall_transition), axis 1 first, then axis 2 against every index_1 breakpoint
/// then held (added ones included). A round of an axis runs the midpoint of each of its candidate
/// intervals at every breakpoint of the other axis (one call of the runner); a midpoint becomes a
/// breakpoint where, for any table and any breakpoint of the other axis, the linear interpolation
/// between the interval's ends misses the run by more than max(miss_rel * |run|, miss_abs). The
/// added row or column takes the run's values, so every table stays a full grid. The next round's
/// candidates are the halves of the intervals split; an axis stops when a round adds nothing or
/// max_added_per_axis breakpoints have been added (when more midpoints miss than may be added,
/// the greatest misses go first).
class BreakpointRefiner {
 public:
  /// @brief When a midpoint is added, and how many per axis.
  struct Limits {
    double miss_rel = 0.0;       ///< relative term, a fraction of |run| (0.025 for 2.5 %)
    double miss_abs = 0.0;       ///< absolute term, in the tables' unit
    int max_added_per_axis = 0;
  };

  /// @brief Breakpoints of both axes and the tables on them (row-major: index_1 rows, index_2 columns).
  struct Grid {
    std::vector<double> index_1, index_2;
    std::vector<std::string> names;                 ///< one per table
    std::vector<std::vector<double>> tables;        ///< values of each table, in the order of names
  };

  /// @brief Runs `points` (x1 as transition_s, x2 as load_F) of round `round` of axis `axis` and
  /// returns, per point, the value of every table in the order of Grid::names.
  using Runner = std::function<std::vector<std::vector<double>>(const std::vector<SweepPoint> &points, int axis,
                                                                int round)>;

  /// @brief The refined grid, the breakpoints added (in the order added) and what was run.
  struct Result {
    Grid grid;
    std::vector<AddedBreakpoint> added;
    long points_run = 0;       ///< midpoints run, added or not
    int rounds = 0;            ///< calls of the runner, both axes
    /// Axes (1, 2) where the count stopped the refinement with intervals left to run: there the
    /// halves of the last breakpoints added were not checked.
    std::vector<int> count_reached;
    int misses_not_added = 0;  ///< midpoints that missed but that the count left out
  };

  /// @brief |interpolated - run| / max(miss_rel * |run|, miss_abs): above 1 the midpoint is added.
  static double missRatio(double interpolated, double run, const Limits &limits);

  /// @brief Refines `start`. Throws wulk::Error on a table that does not fill its grid, breakpoints
  /// that do not increase, limits that are not finite and positive (a negative count), and a runner
  /// answer of the wrong size or with a value that is not finite.
  static Result refine(const Grid &start, const Limits &limits, const Runner &run);
};

}  // namespace wulk::characterisation
