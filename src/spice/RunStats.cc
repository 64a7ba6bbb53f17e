#include "spice/RunStats.h"

#include <cstdio>
#include <mutex>

namespace wulk::spice {

namespace {
std::mutex g_mutex;
RunStats g_totals;
}  // namespace

RunStats RunStats::current() {
  std::lock_guard<std::mutex> lock(g_mutex);
  return g_totals;
}

std::string RunStats::kindOf(const std::string &deck_name) {
  return deck_name.substr(0, deck_name.find_first_of("_."));
}

void RunStats::record(double cpu_s, double wall_s, bool failed, double load_cpu_s, const std::string &kind) {
  std::lock_guard<std::mutex> lock(g_mutex);
  ++g_totals.runs;
  RunKindStats &k = g_totals.by_kind[kind.empty() ? "(unnamed)" : kind];
  ++k.runs;
  k.cpu_s += cpu_s;
  if (load_cpu_s >= 0.0) k.load_cpu_s += load_cpu_s;
  if (load_cpu_s >= 0.0) {
    g_totals.load_cpu_s += load_cpu_s;
    ++g_totals.runs_with_load;
  }
  if (failed) ++g_totals.failed;
  g_totals.cpu_s += cpu_s;
  g_totals.wall_s += wall_s;
}

std::string RunStats::str() const {
  char buf[240];
  std::snprintf(buf, sizeof buf, "ngspice runs: %d (%d failed), CPU %.1f s (model loading %.1f s in %d runs that report it), wall %.1f s",
                runs, failed, cpu_s, load_cpu_s, runs_with_load, wall_s);
  return buf;
}

}  // namespace wulk::spice
