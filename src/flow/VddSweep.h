#pragma once
/// @file VddSweep.h
/// @brief The VDD sweep (spec `vdd_fit`): characterisation of the spec's cells at the sample voltages
/// of one corner family (ss, -40 degC), each on its kit Liberty's own grid and on one common grid,
/// leakage and pin capacitance measured directly at the target voltage, and direct runs of the
/// independent path at voltages that are no sample (the fit's unseen voltages).

#include <map>
#include <string>
#include <vector>

#include "flow/Measurements.h"

namespace wulk {
class Spec;
struct Kit;
}  // namespace wulk

namespace wulk::flow {

/// @brief One voltage of the sweep and how its transients are run.
struct VddVoltage {
  double voltage_V = 0.0;
  std::string corner;        ///< the kit's pattern: <family>_<V with 'v' for the point>, e.g. ss_n40C_1v50
  std::string liberty;       ///< the kit Liberty of a sample voltage (path under the kit); empty for others
  double settle_scale = 1.0; ///< multiplies the settle rule of CharSetup (and of the independent window)
  double max_step_s = 0.0;   ///< the characterisation's largest transient step there (0: CharSetup's)
};

/// @brief The spec's `vdd_fit` block, checked: samples in rising voltage with distinct voltages, the
/// grid sample among them, the target and every unseen voltage strictly inside the sample range
/// (no extrapolation) and none of them a sample. Throws wulk::Error naming the key.
struct VddFitSpec {
  std::string corner_family, model_section;
  double temperature_C = 0.0;
  std::vector<VddVoltage> samples;
  double grid_sample_V = 0.0;
  /// Sample voltages where the common grid is refined (BreakpointRefiner); the common grid holds the
  /// breakpoints every one of them added. Empty: the grid sample's kit grid alone.
  std::vector<double> refine_at_V;
  std::vector<std::string> forms;
  VddVoltage target;
  std::string library_name;
  std::vector<VddVoltage> unseen;
  std::string timed_path;    ///< the key of the timed path timed at the target

  static VddFitSpec fromSpec(const Spec &spec);
  /// @brief The sample whose voltage is grid_sample_V.
  const VddVoltage &gridSample() const;
};

/// @brief The corner name of the kit's pattern for `voltage_V`: "ss_n40C" and 1.5 give "ss_n40C_1v50".
std::string vddCornerName(const std::string &family, double voltage_V);

/// @brief The specification with its corner (and kit.liberty, when `v.liberty` is set) replaced by
/// the sweep's corner at `v`: what setupForCell, the model deck and the timed path read.
Spec specAtVoltage(const Spec &spec, const VddFitSpec &f, const VddVoltage &v);

/// @brief Everything the sweep measured, saved as vdd_measurements.json.
struct VddMeasurements {
  std::map<std::string, LayoutFacts> layout;
  /// corner -> measurements on the kit's own grid of that corner (model set, "extracted", each cell's arcs)
  std::map<std::string, Measurements> kit_grid;
  /// corner -> the same arcs on the common grid (the grid sample's kit grid with the breakpoints its
  /// refinement added), at every sample voltage
  std::map<std::string, Measurements> common;
  /// leakage per state and pg_pin and pin capacitance at the target voltage, measured directly, and
  /// the independent runs of those entries there
  Measurements target;
  /// corner -> direct runs of the independent path at unseen points of the common grid (Measurements::unseen)
  std::map<std::string, Measurements> unseen;
  long ngspice_runs = 0;
  double ngspice_cpu_s = 0.0, ngspice_load_cpu_s = 0.0, wall_s = 0.0;
  std::map<std::string, std::map<std::string, double>> ngspice_by_kind;

  void save(const std::string &path) const;
  /// @brief Throws wulk::Error naming the file when it is missing, garbled or incomplete.
  static VddMeasurements load(const std::string &path);
};

/// @brief Runs the sweep: extraction and LVS, one model deck for the family's section, then per
/// sample voltage, cell and arc the kit grid (and at the grid sample its refinement), then the common
/// grid at the other samples, leakage and pin capacitance at the target, and the independent direct
/// runs at the unseen voltages. `workers` ngspice processes at once. Throws wulk::Error listing every
/// failed job.
VddMeasurements measureVdd(const Spec &spec, const Kit &kit, const std::vector<std::string> &cells,
                           const std::string &run_dir, int workers);

}  // namespace wulk::flow
