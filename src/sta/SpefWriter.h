#pragma once
/// @file SpefWriter.h
/// @brief Writes a SPEF (IEEE 1481) of RC nets: header with units, *NAME_MAP, *PORTS, and a *D_NET
/// with *CONN, *CAP and *RES for each net.

#include <string>
#include <vector>

#include "sta/RcNet.h"

namespace wulk::sta {

/// @brief A top-level port of the design and its SPEF direction ('I', 'O' or 'B').
struct SpefPort {
  std::string name;
  char direction = 'I';
};

/// @brief Writes the SPEF text of a design's RC nets. Units: *T_UNIT 1 NS, *C_UNIT 1 PF,
/// *R_UNIT 1 OHM, *L_UNIT 1 HENRY. Net names go through *NAME_MAP (*1, *2, ...); internal ladder
/// nodes are NET:1, NET:2, ...
class SpefWriter {
 public:
  /// @brief The SPEF text; throws wulk::Error naming the net when a ladder's sizes do not fit
  /// (cap_pf.size() != res_ohm.size() + 1), a value is negative or not finite, or a net name repeats.
  static std::string write(const std::string &design, const std::vector<SpefPort> &ports,
                           const std::vector<RcNet> &nets);
};

}  // namespace wulk::sta
