#include "flow/Measurements.h"

#include "util/Error.h"
#include "util/Process.h"

namespace wulk::flow {

NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE(LeakageState, when, inputs, pg_pin_power_W, pg_pin_current_A, total_W)

}  // namespace wulk::flow

// The refiner's record of an added breakpoint, as measurements.json keeps it.
namespace wulk::characterisation {
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE(AddedBreakpoint, axis, value, lower, upper, round, tables, worst_miss_ratio,
                                   worst_table, worst_other, worst_interpolated, worst_run)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE(SideStateSpread::Table, name, worst_diff_s, worst_rel, entries_above_written)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE(SideStateSpread, side, written, delay_sum_s, tables)
}  // namespace wulk::characterisation

namespace wulk::flow {

NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE(NldmArc, related_pin, pin, timing_sense, index_1_s, index_2_F, tables_s,
                                   added_breakpoints, refinement_points, refinement_rounds, refinement_count_reached,
                                   refinement_misses_not_added, side_inputs, side_states, settle_retried_points)
void to_json(nlohmann::json &j, const PinCap &c) {
  j = nlohmann::json{{"method", PinCap::kMethod}, {"rise_F", c.rise_F}, {"fall_F", c.fall_F}};
}

void from_json(const nlohmann::json &j, PinCap &c) {
  const std::string method = j.at("method").get<std::string>();
  if (method != PinCap::kMethod)
    throw Error("pin capacitance measured by method '" + method + "', not '" + PinCap::kMethod + "'");
  j.at("rise_F").get_to(c.rise_F);
  j.at("fall_F").get_to(c.fall_F);
}

NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE(CellMeasurement, cell, netlist_path, leakage, arcs, pin_caps)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE(LayoutFacts, area_um2, lvs_pass, lvs_verdict, pex_netlist, parasitic_caps,
                                   parasitic_resistors, conly_netlist, lvs_netlist)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE(DirectPoint, cell, related_pin, pin, table, transition_s, load_F, value_s)
NLOHMANN_DEFINE_TYPE_NON_INTRUSIVE(IndependentValue, cell, entry, kind, value, text, transition_s, load_F)

void to_json(nlohmann::json &j, const Measurements &m) {
  j = nlohmann::json{{"corner", m.corner},         {"model_set", m.model_set},
                     {"netlist_kinds", m.netlist_kinds},
                     {"char_results", m.char_results}, {"layout", m.layout},
                     {"unseen", m.unseen},         {"independent", m.independent},
                     {"ngspice_runs", m.ngspice_runs}, {"ngspice_cpu_s", m.ngspice_cpu_s},
                     {"ngspice_load_cpu_s", m.ngspice_load_cpu_s}, {"ngspice_runs_with_load", m.ngspice_runs_with_load},
                     {"ngspice_by_kind", m.ngspice_by_kind},
                     {"wall_s", m.wall_s}};
}

void from_json(const nlohmann::json &j, Measurements &m) {
  j.at("corner").get_to(m.corner);
  j.at("model_set").get_to(m.model_set);
  j.at("netlist_kinds").get_to(m.netlist_kinds);
  j.at("char_results").get_to(m.char_results);
  j.at("layout").get_to(m.layout);
  j.at("unseen").get_to(m.unseen);
  j.at("independent").get_to(m.independent);
  j.at("ngspice_runs").get_to(m.ngspice_runs);
  j.at("ngspice_cpu_s").get_to(m.ngspice_cpu_s);
  j.at("ngspice_load_cpu_s").get_to(m.ngspice_load_cpu_s);
  j.at("ngspice_runs_with_load").get_to(m.ngspice_runs_with_load);
  j.at("ngspice_by_kind").get_to(m.ngspice_by_kind);
  j.at("wall_s").get_to(m.wall_s);
}

void Measurements::save(const std::string &path) const {
  nlohmann::json j = *this;
  writeFile(path, j.dump(1) + "\n");
}

Measurements Measurements::load(const std::string &path) {
  std::string text = readFile(path);
  try {
    return nlohmann::json::parse(text).get<Measurements>();
  } catch (const nlohmann::json::exception &e) {
    throw Error("in " + path + ": not a complete measurements file: " + e.what());
  } catch (const Error &e) {
    throw Error("in " + path + ": " + e.what());
  }
}

}  // namespace wulk::flow
