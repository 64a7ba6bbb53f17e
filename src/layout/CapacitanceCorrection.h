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
  /// The C-only extraction has no capacitance between the two nets (one is the substrate) and
  /// Magic's R+C one held the net's couplings counted again there: removed.
  bool double_count_removed = false;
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
  /// @brief Corrects `rc` against `conly`. `substrate` is the net Magic declares as the substrate
  /// (the `substrate` line of its .ext file; empty when unknown). Throws wulk::Error naming file and
  /// line when a node belongs to no net (NodeNets), when the R+C netlist has capacitance between two
  /// nets that the C-only one has none between (nothing to scale it to), or a net of the C-only
  /// netlist has no node.
  ///
  /// One such pair is not an error: a net N and the substrate where the C-only extraction has no
  /// substrate capacitance of N (a p-diffusion node inside the n-well, whose junction belongs to
  /// its devices: inputiso1p_1's a_150_297# between its series pfets) while extresist put N's whole
  /// capacitance there. Then the R+C capacitance between N and the substrate must equal the sum of
  /// N's couplings in the C-only netlist within kDoubleCountRel of that sum plus kPrintedZero_F for
  /// each of N's couplings that the C-only netlist writes as 0 (it is extresist's double count,
  /// nothing else); it is corrected to the C-only extraction's zero and recorded as a pair with
  /// conly_F 0. Any other difference stays an error.
  static CapacitanceCorrection apply(const SpiceSubckt &rc, const SpiceSubckt &conly,
                                     const std::string &substrate = "");

  /// Relative agreement that identifies extresist's double count: Magic prints capacitance with 5
  /// significant digits, and the couplings it sums are rounded one by one.
  static constexpr double kDoubleCountRel = 1e-3;
  /// Magic's ext2spice writes a capacitance below 1 aF as 0 (inputiso1p_1: `cap "a_150_297#" "X"
  /// 0.496242` aF in the .ext file is `C24 X a_150_297# 0` in the C-only netlist), so a coupling
  /// written as 0 may hide up to 1 aF of the double count.
  static constexpr double kPrintedZero_F = 1e-18;

  SpiceSubckt corrected;                 ///< `rc` with its capacitors corrected
  std::vector<NetPairCorrection> pairs;  ///< one per pair of nets of the C-only netlist, sorted
  int restoredPairs() const;
};

}  // namespace wulk::layout
