#include "char/PinCap.h"

#include <cmath>
#include <cstdio>

#include "util/Error.h"

namespace wulk::characterisation {

namespace {

std::string num(double x) {
  char b[40];
  std::snprintf(b, sizeof b, "%.6g", x);
  return b;
}

// The one crossing of `level` inside [t_from, t_to], which must run in direction `edge`. The input
// is a driven source with one ramp per window, so a second crossing means the window is not that of
// one edge.
double onlyCrossing(const std::vector<double> &t, const std::vector<double> &v, double level, spice::Edge edge,
                    double t_from, double t_to, const std::string &what) {
  auto cs = spice::crossings(t, v, level, t_from, t_to);
  const std::string span = " V between " + num(t_from) + " s and " + num(t_to) + " s";
  if (cs.size() != 1)
    throw Error(what + ": the input crosses " + num(level) + span + " " + std::to_string(cs.size()) +
                " times, not once");
  if (cs.front().edge != edge)
    throw Error(what + ": the input's crossing of " + num(level) + span + " is a " + spice::toString(cs.front().edge) +
                ", not a " + spice::toString(edge));
  return cs.front().time;
}

}  // namespace

double SlewWindowCharge::capacitance_F() const { return charge_C / (to_V - from_V); }

SlewWindowCharge slewWindowCharge(const std::vector<double> &t, const std::vector<double> &vin,
                                  const std::vector<double> &i_into_pin, spice::Edge edge, double t_from,
                                  double t_to, double low, double high, const spice::Thresholds &th,
                                  const std::string &what) {
  if (!(high > low)) throw Error(what + ": input high " + num(high) + " V is not above low " + num(low) + " V");
  const bool rise = edge == spice::Edge::rise;
  const double lower = low + (high - low) * (rise ? th.slew_lower_rise : th.slew_lower_fall);
  const double upper = low + (high - low) * (rise ? th.slew_upper_rise : th.slew_upper_fall);
  if (!(upper > lower)) throw Error(what + ": slew_upper threshold is not above slew_lower");
  SlewWindowCharge w;
  w.edge = edge;
  // A rising input crosses slew_lower first, a falling one slew_upper.
  const double first = rise ? lower : upper, second = rise ? upper : lower;
  w.from_s = onlyCrossing(t, vin, first, edge, t_from, t_to, what);
  w.to_s = onlyCrossing(t, vin, second, edge, t_from, t_to, what);
  if (!(w.to_s > w.from_s))
    throw Error(what + ": the input crosses " + num(second) + " V (at " + num(w.to_s) + " s) before " + num(first) +
                " V (at " + num(w.from_s) + " s)");
  // The crossing times are interpolated on the samples, so the input there is the threshold itself.
  w.from_V = spice::valueAt(t, vin, w.from_s);
  w.to_V = spice::valueAt(t, vin, w.to_s);
  w.charge_C = spice::integrate(t, i_into_pin, w.from_s, w.to_s);
  return w;
}

PinCapResult pinCapFromSweep(const SweepResult &r, const std::string &pin, double swing_V) {
  if (!(swing_V > 0.0)) throw Error("pin capacitance of " + pin + ": input swing is not positive");
  const std::string where = "pin capacitance of " + pin + " from " + r.wave_path;
  // Each window's voltage change: in its edge's direction, and no more than the whole swing.
  const double dv_rise = r.input_rise.input_window_dV, dv_fall = r.input_fall.input_window_dV;
  if (!(dv_rise > 0.0) || dv_rise > swing_V * (1.0 + 1e-9))
    throw Error(where + ": the rising slew window's voltage change " + num(dv_rise) + " V is not in (0, " +
                num(swing_V) + "] V");
  if (!(dv_fall < 0.0) || -dv_fall > swing_V * (1.0 + 1e-9))
    throw Error(where + ": the falling slew window's voltage change " + num(dv_fall) + " V is not in [-" +
                num(swing_V) + ", 0) V");
  PinCapResult c;
  c.pin = pin;
  c.transition_s = r.point.transition_s;
  c.load_F = r.point.load_F;
  // On the fall both the charge into the pin and the voltage change are negative.
  c.rise_F = r.input_rise.input_charge_C / dv_rise;
  c.fall_F = r.input_fall.input_charge_C / dv_fall;
  c.capacitance_F = 0.5 * (c.rise_F + c.fall_F);
  if (!(c.rise_F > 0.0) || !(c.fall_F > 0.0))
    throw Error(where + ": charge of the wrong sign (rise " + num(c.rise_F) + " F, fall " + num(c.fall_F) + " F)");
  return c;
}

PinCapResult characterisePinCap(const CharSetup &setup, const CellNetlist &cell, const std::string &pin,
                                const std::string &out_pin, double transition_s, double load_F) {
  std::string label = "pincap_" + cell.subckt + "_" + pin + "-" + out_pin + "_t" + deckNumber(transition_s) + "s_c" +
                      deckNumber(load_F) + "F";
  auto sweep = runArcSweep(setup, cell, pin, out_pin, {{transition_s, load_F}}, label);
  return pinCapFromSweep(sweep.points.front(), pin, setup.logic_high_V - setup.logic_low_V);
}

}  // namespace wulk::characterisation
