#pragma once
/// @file NodeNets.h
/// @brief Which net of the C-only extraction each node of Magic's R+C extraction belongs to.

#include <map>
#include <set>
#include <string>
#include <vector>

#include "layout/SpiceSubckt.h"

namespace wulk::layout {

/// @brief The nets of a C-only netlist and, for each node of the R+C netlist of the same cell, its net.
///
/// Magic's extresist splits a net into nodes named after it: net Y becomes Y (where it keeps its
/// name) and Y.t0, Y.n1, ...; a generated name loses its '#': net a_75_212# becomes a_75_212.t0.
class NodeNets {
 public:
  /// @brief Maps every node of `rc` (ports, device terminals, resistor and capacitor nodes). A node
  /// that is a net of `conly` is that net; a node "<base>.t<k>" or "<base>.n<k>" belongs to net <base>,
  /// or to <base># when only that is a net. Throws wulk::Error "in RC_PATH, line N: node ... belongs
  /// to no net of CONLY_PATH" for any other node, and when the port lists differ.
  static NodeNets map(const SpiceSubckt &rc, const SpiceSubckt &conly);

  /// @brief The nets of a netlist: its ports and every node of its devices, resistors and capacitors.
  static std::set<std::string> netsOf(const SpiceSubckt &s);

  /// @brief The net of `node`; throws wulk::Error when the node is not in the R+C netlist.
  const std::string &net(const std::string &node) const;
  /// @brief Whether the R+C netlist has a node of exactly this name.
  bool hasNode(const std::string &node) const { return net_of.count(node) != 0; }

  std::set<std::string> nets;                              ///< nets of the C-only netlist
  std::map<std::string, std::string> net_of;               ///< R+C node -> C-only net
  std::map<std::string, std::vector<std::string>> nodes_of;  ///< C-only net -> its R+C nodes, sorted
};

}  // namespace wulk::layout
