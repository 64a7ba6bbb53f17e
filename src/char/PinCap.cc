#include "char/PinCap.h"

#include "util/Error.h"

namespace wulk::characterisation {

PinCapResult pinCapFromSweep(const SweepResult &r, const std::string &pin, double swing_V) {
  if (!(swing_V > 0.0)) throw Error("pin capacitance of " + pin + ": input swing is not positive");
  PinCapResult c;
  c.pin = pin;
  c.transition_s = r.point.transition_s;
  c.load_F = r.point.load_F;
  c.rise_F = r.input_rise.input_charge_C / swing_V;
  c.fall_F = -r.input_fall.input_charge_C / swing_V;
  c.capacitance_F = 0.5 * (c.rise_F + c.fall_F);
  if (!(c.rise_F > 0.0) || !(c.fall_F > 0.0))
    throw Error("pin capacitance of " + pin + " from " + r.wave_path + ": charge of the wrong sign (rise " +
                std::to_string(c.rise_F) + " F, fall " + std::to_string(c.fall_F) + " F)");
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
