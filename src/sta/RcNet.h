#pragma once
/// @file RcNet.h
/// @brief The RC of one net from its driver pin to its load pin: a pi or a few-segment ladder.

#include <string>
#include <vector>

namespace wulk::sta {

/// @brief A pin a net connects: an instance pin (instance, pin, cell) or a top-level port (pin is
/// empty, instance is the port name).
struct RcPin {
  std::string instance;
  std::string pin;
  std::string cell;
  char direction = 'I';   ///< SPEF direction of the pin as seen on the net: 'I', 'O' or 'B'
  bool isPort() const { return pin.empty(); }
  /// @brief The SPEF name: "inst:pin" or the port name.
  std::string spefName() const { return isPort() ? instance : instance + ":" + pin; }
};

/// @brief One net as a ladder of resistors res_ohm[i] from node i to node i+1 (node 0 is the driver
/// pin, the last node the load pin) and grounded capacitors cap_pf[j] at node j; so cap_pf has one
/// entry more than res_ohm. A pi is one resistor and two capacitors.
struct RcNet {
  std::string name;
  RcPin driver, load;
  std::vector<double> res_ohm;
  std::vector<double> cap_pf;

  /// @brief A ladder of `segments` equal resistors R/segments; each segment's capacitance
  /// C/segments is split half to each of its two nodes (segments = 1 gives the pi C/2-R-C/2).
  static RcNet ladder(const std::string &name, const RcPin &driver, const RcPin &load,
                      double total_res_ohm, double total_cap_pf, int segments);
  double totalRes() const;
  double totalCap() const;
};

}  // namespace wulk::sta
