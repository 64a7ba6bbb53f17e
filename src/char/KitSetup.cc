#include "char/KitSetup.h"

#include <cmath>

#include "check/Spec.h"
#include "util/Error.h"
#include "util/Kit.h"

namespace wulk::characterisation {

CharSetup setupForCell(const KitHeader &header, const KitCell &cell, const Kit &kit, const Spec &spec,
                       const std::string &model_set, const std::string &run_dir) {
  CharSetup s;
  s.model_lib = kit.file(spec.string("kit.models." + model_set));
  s.spinit = kit.file(spec.string("kit.spinit." + model_set));
  s.model_section = spec.string("corner.model_section");
  s.temperature_C = spec.number("corner.temperature_C");
  if (std::fabs(s.temperature_C - header.temperature_C) > 1e-9)
    throw Error("corner temperature " + std::to_string(s.temperature_C) + " degC in " + spec.path() +
                " differs from operating_conditions " + header.operating_conditions + " of " + header.library + " (" +
                std::to_string(header.temperature_C) + " degC)");
  double v = spec.number("corner.voltage_V");
  if (std::fabs(v - header.voltage_V) > 1e-9)
    throw Error("corner voltage " + std::to_string(v) + " V in " + spec.path() + " differs from operating_conditions " +
                header.operating_conditions + " (" + std::to_string(header.voltage_V) + " V)");
  s.gmin_S = spec.number("ngspice.gmin_S");
  s.abstol_A = spec.number("ngspice.abstol_A");
  s.leakage_floor_W = spec.number("limits.self_check_floor_power_W");
  for (const auto &p : cell.pg_pins) s.supply_V[p.name] = p.voltage_V;
  auto rail = [&](const std::string &pin, const char *role) {
    auto it = s.supply_V.find(pin);
    if (it == s.supply_V.end())
      throw Error("cell " + cell.name + ": output's " + role + " '" + pin + "' is not one of its pg_pins");
    return it->second;
  };
  s.logic_high_V = rail(cell.related_power_pin, "related_power_pin");
  s.logic_low_V = rail(cell.related_ground_pin, "related_ground_pin");
  s.thresholds = header.thresholds;
  s.driver = header.driver;
  s.run_dir = run_dir;
  return s;
}

CellNetlist netlistForCell(const KitCell &cell, const std::string &spice_path) {
  std::vector<std::string> pg;
  for (const auto &p : cell.pg_pins) pg.push_back(p.name);
  return CellNetlist::fromSpice(spice_path, cell.name, cell.inputs, cell.output, cell.function, pg);
}

}  // namespace wulk::characterisation
