#include "sta/RcNet.h"

#include <numeric>

#include "util/Error.h"

namespace wulk::sta {

RcNet RcNet::ladder(const std::string &name, const RcPin &driver, const RcPin &load,
                    double total_res_ohm, double total_cap_pf, int segments) {
  if (segments < 1) throw Error("net " + name + ": an RC ladder needs at least one segment");
  if (!(total_res_ohm > 0.0) || !(total_cap_pf >= 0.0))
    throw Error("net " + name + ": the ladder needs R > 0 and C >= 0");
  RcNet n;
  n.name = name;
  n.driver = driver;
  n.load = load;
  double r = total_res_ohm / segments, c = total_cap_pf / segments;
  n.res_ohm.assign(segments, r);
  n.cap_pf.assign(segments + 1, c);
  n.cap_pf.front() = c / 2.0;
  n.cap_pf.back() = c / 2.0;
  return n;
}

double RcNet::totalRes() const { return std::accumulate(res_ohm.begin(), res_ohm.end(), 0.0); }
double RcNet::totalCap() const { return std::accumulate(cap_pf.begin(), cap_pf.end(), 0.0); }

}  // namespace wulk::sta
