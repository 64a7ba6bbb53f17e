#include "char/Points.h"

#include <algorithm>

#include "char/ArcSweep.h"
#include "util/Error.h"

namespace wulk::characterisation {

std::vector<PointResult> runPoints(const CharSetup &setup, const CellNetlist &cell, const std::string &related_pin,
                                   const std::string &pin, const std::vector<PointRequest> &requests,
                                   const std::string &label) {
  if (requests.empty()) throw Error("points " + label + ": no points asked for");
  std::vector<SweepPoint> pts;
  std::vector<std::size_t> index;
  for (const auto &r : requests) {
    std::size_t k = 0;
    while (k < pts.size() && !(pts[k].transition_s == r.transition_s && pts[k].load_F == r.load_F)) ++k;
    if (k == pts.size()) pts.push_back({r.transition_s, r.load_F});
    index.push_back(k);
  }
  double t0 = pts[0].transition_s, t1 = t0, c0 = pts[0].load_F, c1 = c0;
  for (const auto &p : pts) {
    t0 = std::min(t0, p.transition_s);
    t1 = std::max(t1, p.transition_s);
    c0 = std::min(c0, p.load_F);
    c1 = std::max(c1, p.load_F);
  }
  std::string full = "points_" + cell.subckt + "_" + related_pin + "-" + pin + "_" + label + "_n" + std::to_string(pts.size()) +
                     "_t" + deckNumber(t0) + "-" + deckNumber(t1) + "s_c" + deckNumber(c0) + "-" + deckNumber(c1) + "F";
  auto sweep = runArcSweep(setup, cell, related_pin, pin, pts, full);
  std::vector<PointResult> out;
  for (std::size_t i = 0; i < requests.size(); ++i) {
    const auto &sp = sweep.points[index[i]];
    const auto &e = requests[i].input_edge == spice::Edge::rise ? sp.input_rise.edge : sp.input_fall.edge;
    PointResult p;
    p.request = requests[i];
    p.output_edge = e.output_edge;
    p.delay_s = e.delay;
    p.transition_s = e.transition;
    out.push_back(p);
  }
  return out;
}

}  // namespace wulk::characterisation
