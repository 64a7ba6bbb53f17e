#pragma once
/// @file CapacitanceCorrection.h
/// @brief Makes the capacitance of Magic's R+C extraction equal, per pair of nets, to the C-only
/// extraction of the same layout.

#include <string>
#include <vector>

#include "layout/SpiceSubckt.h"

namespace wulk::layout {

/// @brief What the correction did to the capacitance between two nets (net_a < net_b).
struct NetPairCorrection {
  std::string net_a, net_b;
  double conly_F = 0.0;     ///< the C-only extraction's capacitance between the two nets
  double magic_F = 0.0;     ///< Magic's R+C extraction's, as written (0 when it lost the pair)
  double written_F = 0.0;   ///< after the correction
  int magic_capacitors = 0;
  int written_capacitors = 0;
  bool restored = false;    ///< Magic's R+C extraction had no capacitor between the two nets
};

/// @brief The correction of one cell's R+C netlist against its C-only netlist.
///
/// Magic 8.3's extresist, as installed, puts each net's whole capacitance (its couplings included)
/// between the net's nodes and the substrate node and also keeps the coupling capacitors, so every
/// net counts its couplings twice (inverter: net Y 0.951 fF against 0.509 fF C-only); for a net
/// whose name it rewrites (a_75_212# -> a_75_212.t0) it drops the couplings. The correction works
/// per pair of nets: the capacitors between two nets are scaled together so that their sum equals
/// the C-only extraction's capacitance between those nets, which keeps how extresist spread them
/// over the nodes. A pair that Magic lost is restored, at the node named after the net where there is
/// one (where Magic puts the couplings it keeps), otherwise spread over the net's nodes in proportion
/// to the capacitance Magic gave each node. Every net's total, to the substrate and to each other
/// net, then equals the C-only extraction's.
class CapacitanceCorrection {
 public:
  /// @brief Corrects `rc` against `conly`. Throws wulk::Error naming file and line when a node
  /// belongs to no net (NodeNets), when the R+C netlist has capacitance between two nets that the
  /// C-only one has none between (nothing to scale it to), or a net of the C-only netlist has no node.
  static CapacitanceCorrection apply(const SpiceSubckt &rc, const SpiceSubckt &conly);

  SpiceSubckt corrected;                 ///< `rc` with its capacitors corrected
  std::vector<NetPairCorrection> pairs;  ///< one per pair of nets of the C-only netlist, sorted
  int restoredPairs() const;
};

}  // namespace wulk::layout
